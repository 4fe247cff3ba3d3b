"""Shared plumbing of the command benches: decks around the top level, ngspice runs, printed values."""

import os
import re
import subprocess
from pathlib import Path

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


def run_ngspice(corner, name, text, names, timeout=3000):
    """Run one deck in the corner's folder and return the named values it printed."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    log = corner.folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice did not finish in {timeout} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error:" in lowered or "no such vector" in lowered \
                or "measure" in lowered and "failed" in lowered:
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return read_values(result.stdout, names)


# STIMULUS
def top_instance():
    return ("Xdut vdd vss bbip bbin bbqp bbqn vcmbb iref clkp clkn rfout vdet test step rstb loen "
            "atbp atbn recqmod")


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


def clock(start=None):
    """1.4 GHz clock through 50 ohm, or held with CLKP low when start is None."""
    if start is None:
        return "\n".join(["Vclkp clkp_src 0 0", "Vclkn clkn_src 0 {vdd}",
                          "Rclkp clkp_src clkp 50", "Rclkn clkn_src clkn 50"])
    pulse = "40p 40p {0.5/1.4e9 - 40p} {1/1.4e9}"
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
