"""Shared plumbing of the command benches: decks around the top level, ngspice runs, printed values."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import qmod, spectrum

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eEinfINFna]+)\s*$")


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner and run folder that signoff hands a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise BenchError(f"signoff did not set {error.args[0]}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")


def reference_setting(environ=None):
    """True when signoff asks for the reference step control (SIGNOFF_REFERENCE=1), False for CI's (0)."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_REFERENCE", "0")
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_REFERENCE is {text!r}, not 0 or 1") from error
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_REFERENCE is {text!r}, not 0 or 1")
    return value == 1.0


# The kit's pw2dn card leaves almost no series resistance at the um scale, and the transient
# stalls at LO edges, so every deck gives the wells the 900 ohm um2 that the card means.
WELL_DIODES = [f"altermod xdut.{path}:diodeint rs=900" for path in
               ("xdip", "xdin", "xdqp", "xdqn", "xbias.xdcm")]


def deck(corner, title, body, control):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'recqmod.spice'}",
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *WELL_DIODES,
        control,
        ".endc",
        ".end",
        "",
    ])


def read_values(text, names):
    """Values printed as 'name = number'; each wanted name exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unparsed value in: {line.strip()}") from error
            if value != value or value in (float("inf"), float("-inf")):
                raise BenchError(f"non-finite value in: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


class Run:
    """One ngspice process on a deck in the corner's folder, started at once and read by finish."""

    def __init__(self, corner, name, text, timeout=3000, folder=None):
        folder = corner.folder if folder is None else folder
        folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.timeout = timeout
        self.log = folder / f"{name}.log"
        path = folder / f"{name}.sp"
        path.write_text(text)
        self.stdout = folder / f"{name}.stdout"
        with open(self.stdout, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                                            stdout=handle, stderr=subprocess.STDOUT, text=True)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def finish(self, names):
        """Wait for the run and return the named values it printed."""
        before = children_cpu_s()
        try:
            code = self.process.wait(timeout=self.timeout)
        except subprocess.TimeoutExpired as error:
            self.stop()
            raise BenchError(f"{self.name}: ngspice did not finish in {self.timeout} s") from error
        # Only this wait reaps a child, so the children's CPU grows by this run's alone.
        self.cpu_s = children_cpu_s() - before
        print(f"{self.name}: ngspice took {self.cpu_s:.1f} CPU-s", file=sys.stderr)
        output = self.stdout.read_text()
        self.log.write_text(output)
        self.stdout.unlink()
        if code != 0:
            raise BenchError(f"{self.name}: ngspice exit {code}, see {self.log}")
        check_output(self.name, output, self.log)
        return read_values(output, names)


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_output(name, output, log):
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error:" in lowered or "no such vector" in lowered \
                or "measure" in lowered and "failed" in lowered:
            raise BenchError(f"{name}: {line.strip()} (see {log})")


def run_ngspice(corner, name, text, names, timeout=3000):
    """Run one deck in the corner's folder and return the named values it printed."""
    return Run(corner, name, text, timeout).finish(names)


# STIMULUS
def top_instance(band=0):
    """The whole circuit, with BAND from a CMOS-level source through 1 kohm and RFOUTM on 50 ohm."""
    return "\n".join([
        f"Vband band_src 0 {{{band} * vdd}}",
        "Rband band_src band 1k",
        "Rloadm rfoutm 0 50",
        "Xdut vdd vss bbip bbin bbqp bbqn vcmbb iref clkp clkn rfout vdet test step rstb loen "
        "atbp atbn band rfoutm recqmod",
    ])


def supply():
    return "\n".join(["Vground vss 0 0", "Cdecouple vdd 0 2n", "Vsupply vsup 0 {vdd}",
                      "Iref vdd iref 10u", "Rsupply vsup vdd 0.2"])


def controls(test, step, rstb, loen):
    """Test controls from CMOS-level sources through 1 kohm, each alterable by name."""
    lines = []
    for name, level in (("test", test), ("step", step), ("rstb", rstb), ("loen", loen)):
        lines.append(f"V{name} {name}_src 0 {{{level} * vdd}}")
        lines.append(f"R{name} {name}_src {name} 1k")
    return "\n".join(lines)


def released_controls(release="2n", released="2.1n"):
    """Test mode off at 1 ns, reset and LOEN held low for the op and released (2 ns unless given,
    as deck text, with the edge's end)."""
    return "\n".join([
        "Vtest test_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
        "Vstep step_src 0 0",
        f"Vrstb rstb_src 0 pwl(0 0 {release} 0 {released} {{vdd}})",
        f"Vloen loen_src 0 pwl(0 0 {release} 0 {released} {{vdd}})",
        "Rtest test_src test 1k", "Rstep step_src step 1k", "Rrstb rstb_src rstb 1k",
        "Rloen loen_src loen 1k",
    ])


def clock(start=None, frequency="1.4e9", edge="40p"):
    """Clock through 50 ohm (1.4 GHz unless a frequency is given, as deck text), or held with CLKP
    low when start is None."""
    if start is None:
        return "\n".join(["Vclkp clkp_src 0 0", "Vclkn clkn_src 0 {vdd}",
                          "Rclkp clkp_src clkp 50", "Rclkn clkn_src clkn 50"])
    try:
        positive = float(frequency) > 0
    except ValueError:
        positive = False
    if not positive:
        raise BenchError(f"clock frequency {frequency!r} is not a positive number")
    pulse = f"{edge} {edge} {{0.5/{frequency} - {edge}}} {{1/{frequency}}}"
    return "\n".join([f"Vclkp clkp_src 0 pulse(0 {{vdd}} {start} {pulse})",
                      f"Vclkn clkn_src 0 pulse({{vdd}} 0 {start} {pulse})",
                      "Rclkp clkp_src clkp 50", "Rclkn clkn_src clkn 50"])


def baseband(amplitude="0", ac=False):
    """Each side through 3 kohm on VCMBB; Q lags I by 90 deg.

    The series sources Vacip to Vacqn carry an AC drive of 1 V differential on both paths when ac is
    set, and a DC that the control block can alter for a differential DC on either path.
    """
    lines = [".param abb={0.1*sqrt(2)/2} fbb={1.4e9/256}"]
    phase = "2 * pi * fbb * time"
    sources = (("ip", f"+{amplitude} * sin({phase})", " ac 0.5"),
               ("in", f"-{amplitude} * sin({phase})", " ac 0.5 180"),
               ("qp", f"-{amplitude} * cos({phase})", " ac 0.5"),
               ("qn", f"+{amplitude} * cos({phase})", " ac 0.5 180"))
    for side, expression, drive in sources:
        lines.append(f"B{side} s{side}_mid 0 V = v(vcmbb) {expression}")
        lines.append(f"Vac{side} s{side} s{side}_mid dc 0{drive if ac else ''}")
        lines.append(f"R{side} s{side} bb{side} 3k")
    return "\n".join(lines)


def read_raw(path):
    """Vectors of an ASCII raw file of one real plot, as {name: list of floats}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = [field for line in lines[lines.index("Values:") + 1:] for field in line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path} is not an ASCII raw file") from error
    if len(values) != points * (count + 1):
        raise BenchError(f"{path}: {len(values)} fields for {points} points of {count} vectors")
    table = {name: [] for name in names}
    for point in range(points):
        row = values[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, field in zip(names, row):
            table[name].append(float(field.split(",")[0]))
    return table


def loads():
    return "\n".join(["Rload rfout 0 50", "Cmeter vdet 0 10p", "Ratbp atbp vss 1meg",
                      "Ratbn atbn vss 1meg"])


# BLOCK TABLES WITH LO0 HELD
# One deck holds LO0 on through the test controls and takes the operating point, the gate and
# tank ratios at the wanted tone, the drain common-mode impedance, the follower's DC transfer
# with its sink Vds, and the transconductor's drain currents and cascode sources against a
# differential gate voltage, at the cascode gate's own level and 20 mV either side.
class Sweeps:
    """Span and step of the follower's and the transconductor's DC sweeps, in volts."""

    def __init__(self, follower_span, follower_step, gate_span, gate_step):
        self.follower_span = follower_span
        self.follower_step = follower_step
        self.gate_span = gate_span
        self.gate_step = gate_step


# The LTE record looks the whole curves up. Each DC point of the whole circuit costs about 60
# Newton iterations in signoff's compatibility mode, so the model's own fits, which reach about
# 0.2 V on the RF node and 0.13 V a side at the followers, take a narrower and coarser set on
# the same grid.
FULL_SWEEPS = Sweeps(0.35, 0.002, 0.8, 0.004)
FIT_SWEEPS = Sweeps(0.18, 0.006, 0.3, 0.012)
CASCODE_SHIFT = 0.02
LOW_FREQUENCY = 1e3
SINK = "XSIP"

OP_NAMES = ["lo0_v", "lo90_v", "vgm_v", "vcmbb_v", "tank_dc_v", "bias_p_ma", "bias_n_ma",
            "sink_vds_dc_mv", "sink_vdsat_mv"]
AC_NAMES = ["gate_re", "gate_im", "tank_re", "tank_im"]
CM_NAMES = ["cm_dc_re", "cm_dc_im", "cm_beat_re", "cm_beat_im", "cm_double_re", "cm_double_im"]


def held_body():
    return "\n".join([
        supply(),
        controls(test=1, step=0, rstb=0, loen=1),
        clock(None),
        baseband(ac=True),
        loads(),
        top_instance(),
    ])


MID_PHASES = ("lom0", "lom90", "lom180", "lom270")


def check_mid_hold(values, vdd):
    """LOM0 at VDD and every other phase under 50 mV, or the held pair is not the one meant."""
    if values["lom0_v"] < 0.9 * vdd:
        raise BenchError(f"LOM0 is not held at VDD: {values['lom0_v']} V")
    high = {phase: values[f"{phase}_v"] for phase in MID_PHASES[1:] if not values[f"{phase}_v"] < 0.05}
    if high:
        raise BenchError(f"LO phases above 50 mV beside the held LOM0: {high}")


# The mid band's LO generator has no test mode. With LOEN low it holds every phase low, and a
# bench source then forces LOM0 to VDD over the driver's pull-down, so the LOM0 switch pair is on.
def held_mid_body():
    return "\n".join([
        supply(),
        controls(test=0, step=0, rstb=0, loen=0),
        clock(None),
        baseband(ac=True),
        loads(),
        "Vhold xdut.lom0 0 {vdd}",
        top_instance(band=1),
    ])


def sink_geometry():
    """The sink's w, l and nf from the follower_quad schematic, for its replica."""
    text = (ROOT / "spice" / "follower_quad.spice").read_text()
    for line in text.splitlines():
        if line.split() and line.split()[0] == SINK:
            fields = dict(re.findall(r"(\w+)=([\d.]+)", line))
            try:
                return {key: float(fields[key]) for key in ("w", "l", "nf", "ad", "as", "pd", "ps")}
            except KeyError as error:
                raise BenchError(f"{SINK} has no {error.args[0]}") from error
    raise BenchError(f"no {SINK} in spice/follower_quad.spice")


def tables_body():
    size = sink_geometry()
    replica = " ".join(f"{key}={value:g}" for key, value in size.items())
    return "\n".join([
        held_body(),

        # Gate forcing for the transconductor sweep, open (1 Tohm) until the sweep
        "Vgmdiff gmdiff 0 dc 0",
        "Bforcep forcep 0 V = v(xdut.vgm) + v(gmdiff) / 2",
        "Bforcen forcen 0 V = v(xdut.vgm) - v(gmdiff) / 2",
        "Rforcep forcep xdut.xgm.gp 1e12",
        "Rforcen forcen xdut.xgm.gn 1e12",

        # Common-mode current into the pair's drains, off until its own ac run
        "Icmp xdut.xgm.dp 0 dc 0 ac 0",
        "Icmn xdut.xgm.dn 0 dc 0 ac 0",

        # Cascode gate forcing for the sweeps at a shifted drain level, open until then
        "Vcasforce casforce 0 dc 0",
        "Rcasforce casforce xdut.vcas 1e12",

        # Replica of one sink at the sink's own bias, for its Vdsat
        "Bsinkg sinkg 0 V = v(xdut.nbias) - v(xdut.xfollow.tip)",
        "Bsinkd sinkd 0 V = v(xdut.oip) - v(xdut.xfollow.tip)",
        "Bsinkb sinkb 0 V = -v(xdut.xfollow.tip)",
        f"Xsinkrep sinkd sinkg 0 sinkb sky130_fd_pr__nfet_01v8 {replica}",
    ])


def tables_control(sweeps=FULL_SWEEPS):
    def echo(names):
        return [f'echo "{name} = $&{name}"' for name in names]

    return "\n".join([
        "op",
        "let lo0_v = v(xdut.lo0)",
        "let lo90_v = v(xdut.lo90)",
        "let vgm_v = v(xdut.vgm)",
        "let vcmbb_v = v(vcmbb)",
        "let tank_dc_v = v(xdut.outp)",
        "let bias_p_ma = -1e3 * i(l.xdut.xtank.lp)",
        "let bias_n_ma = 1e3 * i(l.xdut.xtank.ln)",
        "let sink_vds_dc_mv = 1e3 * (v(xdut.oip) - v(xdut.xfollow.tip))",
        "let sink_vdsat_mv = 1e3 * @m.xsinkrep.msky130_fd_pr__nfet_01v8[vdsat]",
        "let vcas_v = v(xdut.vcas)",
        *echo(OP_NAMES),
        f"let vcas_high = vcas_v + {CASCODE_SHIFT}",
        f"let vcas_low = vcas_v - {CASCODE_SHIFT}",
        "set vcas_high = $&vcas_high",
        "set vcas_low = $&vcas_low",
        f"ac lin 1 {qmod.F_LO + qmod.F_BB} {qmod.F_LO + qmod.F_BB}",
        "let rf = v(xdut.rfp) - v(xdut.rfn)",
        "let gate = (v(xdut.xgm.gp) - v(xdut.xgm.gn)) / rf",
        "let tank = (v(xdut.outp) - v(xdut.outn)) / rf",
        "let gate_re = real(gate)", "let gate_im = imag(gate)",
        "let tank_re = real(tank)", "let tank_im = imag(tank)",
        *echo(AC_NAMES),

        # Drain common-mode impedance: volts at DP and DN per ampere drawn from each
        *[f"alter vac{side} ac = 0" for side in ("ip", "in", "qp", "qn")],
        "alter icmp ac = 1",
        "alter icmn ac = 1",
        f"ac lin 1 {LOW_FREQUENCY} {LOW_FREQUENCY}",
        "let common = (v(xdut.xgm.dp) + v(xdut.xgm.dn)) / 2",
        "let cm_dc_re = real(common)", "let cm_dc_im = imag(common)",
        *echo(CM_NAMES[:2]),
        f"ac lin 1 {qmod.F_IMAGE_BEAT} {qmod.F_IMAGE_BEAT}",
        "let common = (v(xdut.xgm.dp) + v(xdut.xgm.dn)) / 2",
        "let cm_beat_re = real(common)", "let cm_beat_im = imag(common)",
        *echo(CM_NAMES[2:4]),
        f"ac lin 1 {qmod.F_WANTED_DOUBLE} {qmod.F_WANTED_DOUBLE}",
        "let common = (v(xdut.xgm.dp) + v(xdut.xgm.dn)) / 2",
        "let cm_double_re = real(common)", "let cm_double_im = imag(common)",
        *echo(CM_NAMES[4:]),
        "alter icmp ac = 0",
        "alter icmn ac = 0",

        f"dc vacip {-sweeps.follower_span} {sweeps.follower_span} {sweeps.follower_step}",
        "let fol_out = v(xdut.oip)",
        "let fol_sink = v(xdut.oip) - v(xdut.xfollow.tip)",
        "wrdata follower.txt fol_out fol_sink",
        "alter rforcep = 1e-3",
        "alter rforcen = 1e-3",
        f"dc vgmdiff {-sweeps.gate_span} {sweeps.gate_span} {sweeps.gate_step}",
        "let drain_p = -i(l.xdut.xtank.lp)",
        "let drain_n = i(l.xdut.xtank.ln)",
        "let source_p = v(xdut.xgm.dp)",
        "let source_n = v(xdut.xgm.dn)",
        "let gate_p = v(xdut.xgm.gp) - v(xdut.vgm)",
        "wrdata gm.txt drain_p drain_n source_p source_n gate_p",
        "alter rcasforce = 1e-3",
        "alter vcasforce dc = $vcas_high",
        *shifted_sweep("high", sweeps),
        "alter vcasforce dc = $vcas_low",
        *shifted_sweep("low", sweeps),
    ])


def shifted_sweep(level, sweeps):
    return [
        f"dc vgmdiff {-sweeps.gate_span} {sweeps.gate_span} {sweeps.gate_step}",
        "let drain_p = -i(l.xdut.xtank.lp)",
        "let drain_n = i(l.xdut.xtank.ln)",
        "let source_p = v(xdut.xgm.dp)",
        "let source_n = v(xdut.xgm.dn)",
        f"wrdata gm_{level}.txt drain_p drain_n source_p source_n",
    ]


def check_sweep(axis, span, step, name):
    expected = int(round(2 * span / step)) + 1
    if len(axis) != expected or abs(axis[0] + span) > step / 10 or abs(axis[-1] - span) > step / 10:
        raise BenchError(f"{name} sweep holds {len(axis)} points from {axis[0]} to {axis[-1]}")


def measure_blocks(corner, sweeps=FULL_SWEEPS):
    """Operating point, ratios and impedances, the follower table and the three gate sweeps."""
    text = deck(corner, "Recqmod block tables, LO0 held", tables_body(), tables_control(sweeps))
    values = run_ngspice(corner, "block_tables", text, OP_NAMES + AC_NAMES + CM_NAMES)
    return read_blocks(corner.folder, values, corner.vdd, sweeps)


def read_blocks(folder, values, vdd, sweeps=FULL_SWEEPS):
    """The block tables from the values that block_tables printed and the sweeps it wrote."""
    if values["lo0_v"] < 0.9 * vdd or values["lo90_v"] > 0.05:
        raise BenchError(f"LO0 is not held alone: lo0 {values['lo0_v']}, lo90 {values['lo90_v']}")

    follower = spectrum.read_wrdata(folder / "follower.txt", columns=3)
    check_sweep(follower[:, 0], sweeps.follower_span, sweeps.follower_step, "follower")
    gm = spectrum.read_wrdata(folder / "gm.txt", columns=6)
    check_sweep(gm[:, 0], sweeps.gate_span, sweeps.gate_step, "transconductor")
    forced = gm[:, 5] - gm[:, 0] / 2
    if np.abs(forced).max() > 1e-3:
        raise BenchError(f"gate forcing missed by {1e3 * np.abs(forced).max():.3f} mV")

    shifted = []
    for name in ("gm_high", "gm_low"):
        table = spectrum.read_wrdata(folder / f"{name}.txt", columns=5)
        check_sweep(table[:, 0], sweeps.gate_span, sweeps.gate_step, name)
        shifted.append(table)

    return {
        "values": values,
        "cm_impedance": [complex(values[f"cm_{name}_re"], values[f"cm_{name}_im"])
                         for name in ("dc", "beat", "double")],
        "gm_high": shifted[0], "gm_low": shifted[1],
        "follower_in": follower[:, 0], "follower_out": follower[:, 1], "sink_vds": follower[:, 2],
        "gm_vd": gm[:, 0], "gm_ip": gm[:, 1], "gm_in": gm[:, 2], "gm_dp": gm[:, 3], "gm_dn": gm[:, 4],
        "gate": complex(values["gate_re"], values["gate_im"]),
        "tank": complex(values["tank_re"], values["tank_im"]),
    }
