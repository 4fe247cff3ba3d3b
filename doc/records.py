"""Tables for the records in doc/ from the runs that made them.

    python3 doc/records.py mismatch build/mismatch_long/spec/values.csv
    python3 doc/records.py lte RUN/spec/lte/tt/command.log RUN/spec/lte/ff_hot/command.log
    python3 doc/records.py duty build/duty/spec/values.csv
    python3 doc/records.py legs build/legs/spec/values.csv
    python3 doc/records.py band build/mid_sweep/spec/values.csv
    python3 doc/records.py accuracy build/accuracy/spec build/accuracy_mismatch/spec
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "recqmod.limits.toml"
MISMATCH_ROWS = ("lo_quadrature_skew", "iq_gain_mismatch", "follower_offset", "mismatch_image_rejection",
                 "mismatch_lo_leakage")
LTE_FIGURES = ("aclr_dbc", "model_aclr_dbc", "channel_dbm", "rf_peak_mv", "model_rf_peak_mv", "rf_rms_mv",
               "gate_peak_mv", "gm_peak_ma", "model_gm_peak_ma", "gm_least_ma", "gm_bias_ma", "cutoff_pct",
               "cascode_vds_max_v", "model_cascode_vds_max_v", "sink_vds_min_mv", "model_sink_vds_min_mv",
               "sink_vdsat_mv", "filter_corner_mhz", "crest_db", "tones", "record_seed", "transient_s")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    pass


def limits(path=LIMITS):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"]: row for row in rows}


def read_values(path):
    """Sample values of each row from signoff's values.csv; every value must parse."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values.csv")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise RecordError(f"{path}:{number}: {line['value']!r}") from error
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: non-finite value")
            values.setdefault(line["row"], []).append((value, line["where"], line["unit"]))
    return values


def worst(samples, row):
    """Worst value against the row's bound: the largest under a max, the least over a min."""
    if "max" in row:
        return max(samples, key=lambda sample: sample[0])
    if "min" in row:
        return min(samples, key=lambda sample: sample[0])
    raise RecordError(f"{row['name']} has no bound")


def summary(values, rows, names=MISMATCH_ROWS):
    lines = []
    for name in names:
        if name not in values:
            raise RecordError(f"no values for {name}")
        row = rows[name]
        samples = values[name]
        data = [sample[0] for sample in samples]
        mean = sum(data) / len(data)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in data) / (len(data) - 1)) if len(data) > 1 else 0.0
        value, where, unit = worst(samples, row)
        bound = row.get("max", row.get("min"))
        margin = bound - value if "max" in row else value - bound
        distance = (bound - mean if "max" in row else mean - bound) / sigma if sigma else math.inf
        kind = "at most" if "max" in row else "at least"
        lines.append({"name": name, "about": row.get("about", name), "count": len(data), "mean": mean,
                      "sigma": sigma, "worst": value, "where": where, "unit": unit,
                      "limit": f"{kind} {bound:g}", "margin": margin, "sigmas": distance})
    return lines


def mismatch_table(path):
    lines = summary(read_values(path), limits())
    out = ["| Row | Values | Mean | Sigma | Worst | Worst sample | Limit | Margin | Sigmas to limit |",
           "|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        out.append(f"| {line['about']} ({line['unit']}) | {line['count']} | {line['mean']:.3f} | "
                   f"{line['sigma']:.3f} | {line['worst']:.3f} | {line['where']} | {line['limit']} | "
                   f"{line['margin']:.3f} | {line['sigmas']:.1f} |")
    return "\n".join(out)


def read_figures(path, names=LTE_FIGURES):
    """Figures a command bench printed as 'name = number', each once."""
    found = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RecordError(f"{path}: {match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise RecordError(f"{path}: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: not printed: {', '.join(missing)}")
    return found


def lte_table(paths):
    runs = [(Path(path).parent.name, read_figures(path)) for path in paths]
    out = ["| Figure | " + " | ".join(corner for corner, _ in runs) + " |",
           "|---|" + "---|" * len(runs)]
    for name in LTE_FIGURES:
        out.append(f"| {name} | " + " | ".join(f"{figures[name]:.4g}" for _, figures in runs) + " |")
    return "\n".join(out)


def duty_table(path, row="image_rejection"):
    """One line a clock duty, one column a corner, from runs made with --at duty=..."""
    table = {}
    for value, where, _ in read_values(path).get(row, []):
        match = re.fullmatch(r"(\S+) duty=([0-9.]+)", where)
        if match is None:
            raise RecordError(f"{path}: {row} at {where!r} has no duty")
        table.setdefault(float(match.group(2)), {})[match.group(1)] = value
    if not table:
        raise RecordError(f"{path}: no values for {row}")
    corners = sorted({corner for line in table.values() for corner in line})
    out = ["| Clock duty (%) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for duty in sorted(table):
        missing = [corner for corner in corners if corner not in table[duty]]
        if missing:
            raise RecordError(f"{path}: duty {duty} has no value at {', '.join(missing)}")
        out.append(f"| {100 * duty:g} | " + " | ".join(f"{table[duty][corner]:.1f}" for corner in corners) + " |")
    return "\n".join(out)


def parameter_table(path, parameter, first, heading):
    """One line a row and corner, one column a value of the parameter, from runs made with --at."""
    table = {}
    units = {}
    pattern = re.compile(rf"(\S+) {parameter}=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
    for name, samples in read_values(path).items():
        for value, where, unit in samples:
            match = pattern.fullmatch(where)
            if match is None:
                raise RecordError(f"{path}: {name} at {where!r} has no {parameter}")
            setting = float(match.group(2))
            line = table.setdefault(name, {}).setdefault(match.group(1), {})
            if setting in line:
                raise RecordError(f"{path}: {name} at {where!r} twice")
            line[setting] = value
            units[name] = unit
    if first not in table:
        raise RecordError(f"{path}: no values for {first}")
    settings = sorted({setting for row in table.values() for line in row.values() for setting in line})
    out = ["| Row | Corner | " + " | ".join(heading(setting) for setting in settings) + " |",
           "|---|---|" + "---|" * len(settings)]
    for name in [first] + sorted(set(table) - {first}):
        for corner in sorted(table[name]):
            line = table[name][corner]
            missing = [heading(setting) for setting in settings if setting not in line]
            if missing:
                raise RecordError(f"{path}: {name} at {corner} has no value at {', '.join(missing)}")
            label = f"{name} ({units[name]})" if units[name] else name
            out.append(f"| {label} | {corner} | " + " | ".join(f"{line[setting]:.4g}" for setting in settings) + " |")
    return "\n".join(out)


def legs_table(path, first="image_rejection"):
    """The clock-leg record, from runs made with --at skew=..."""
    return parameter_table(path, "skew", first, lambda skew: f"{1e12 * skew:g} ps")


# The mid band's clock is a whole number of baseband tones of 5.46875 MHz.
TONE_HZ = 1.4e9 / 256


def band_table(path, first="wanted_power_mid"):
    """The mid band across its f_LO, from runs made with --at clock_ratio=..."""
    return parameter_table(path, "clock_ratio", first, lambda ratio: f"{ratio / 2 * TONE_HZ / 1e6:.1f} MHz")


# STEP CONTROL ACCURACY
# Each bench runs once with reference=1 (the step control and length before the
# verification budget) and once with reference=0 (the ones that CI uses). A
# figure named here must move by no more than its tolerance. The model's counter-IM3 changed its
# equations with the step control (terms added by phase), so it is printed without one.
TOLERANCES = {
    "chain": {"irr_dbc": 1.0, "wanted_dbm": 0.05, "cim3_dbc": 1.5, "det_step_mv": 2.0,
              "lo_gap_on_deg": 1.0, "power_mw": 0.1},
    "model": {"chain_wanted_dbm": 0.05, "model_wanted_dbm": 0.05, "chain_cim3_dbc": 1.5},
    "mismatch": {"skew_deg": 0.02, "gain_mismatch_pct": 0.02, "irr_dbc": 0.3},
    "lo_block": {"lo_gap_on_deg": 1.0},
}
RUN_FOLDER = re.compile(r"(?P<corner>[a-z_]+?)_reference_(?P<reference>[01])\.0(?:_sample_(?P<sample>\d+))?")


def run_figures(path):
    """Every 'name = number' a run printed; a name printed twice is numbered (offset_mv, offset_mv.2)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise RecordError(f"{path}: non-finite value in {line.strip()}")
        name = match.group(1)
        count = sum(1 for key in found if key == name or key.startswith(name + "."))
        found[name if count == 0 else f"{name}.{count + 1}"] = value
    if not found:
        raise RecordError(f"{path}: no figures")
    return found


def accuracy_runs(folders):
    """{(bench, corner, sample): {reference: figures}} from signoff sim's run folders."""
    runs = {}
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise RecordError(f"no folder {folder}")
        for run in sorted(path for path in folder.glob("*/*") if path.is_dir()):
            match = RUN_FOLDER.fullmatch(run.name)
            if match is None:
                continue
            # A command bench prints into command.log, a deck into run.log and its post script
            # into post.log.
            if (run / "command.log").is_file():
                figures = run_figures(run / "command.log")
            else:
                figures = run_figures(run / "run.log")
                if (run / "post.log").is_file():
                    figures.update(run_figures(run / "post.log"))
            key = (run.parent.name, match.group("corner"), match.group("sample"))
            runs.setdefault(key, {})[int(match.group("reference"))] = figures
    if not runs:
        raise RecordError("no runs with reference=0 and reference=1")
    for key, pair in runs.items():
        if set(pair) != {0, 1}:
            raise RecordError(f"{key[0]} at {key[1]} has only reference={next(iter(pair))}")
    return runs


def accuracy_table(folders):
    """Figures of both settings side by side, and how many named ones moved past their tolerance."""
    out = ["| Bench | Corner | Figure | Reference step control | CI step control | Change | Tolerance |",
           "|---|---|---|---|---|---|---|"]
    outside = []
    for (bench, corner, sample), pair in sorted(accuracy_runs(folders).items(),
                                                key=lambda item: (item[0][0], item[0][1], int(item[0][2] or 0))):
        where = corner if sample is None else f"{corner} sample {sample}"
        tolerances = TOLERANCES.get(bench, {})
        missing = [name for name in tolerances if name in pair[1] and name not in pair[0]]
        if missing:
            raise RecordError(f"{bench} at {where}: reference=0 did not print {', '.join(missing)}")
        for name in sorted(set(pair[0]) & set(pair[1])):
            old, new = pair[1][name], pair[0][name]
            change = new - old
            limit = tolerances.get(name)
            if limit is None:
                mark = ""
            elif abs(change) <= limit:
                mark = f"{limit:g}"
            else:
                mark = f"{limit:g}, outside"
                outside.append(f"{bench} {where} {name}")
            out.append(f"| {bench} | {where} | {name} | {old:.4g} | {new:.4g} | {change:+.3g} | {mark} |")
    return "\n".join(out), outside


def main(argv):
    if len(argv) >= 3 and argv[1] == "mismatch" and len(argv) == 3:
        print(mismatch_table(argv[2]))
    elif len(argv) >= 3 and argv[1] == "lte":
        print(lte_table(argv[2:]))
    elif len(argv) == 3 and argv[1] == "duty":
        print(duty_table(argv[2]))
    elif len(argv) == 3 and argv[1] == "legs":
        print(legs_table(argv[2]))
    elif len(argv) == 3 and argv[1] == "band":
        print(band_table(argv[2]))
    elif len(argv) >= 3 and argv[1] == "accuracy":
        table, outside = accuracy_table(argv[2:])
        print(table)
        if outside:
            raise SystemExit(f"outside their tolerance: {'; '.join(outside)}")
    else:
        raise SystemExit("usage: records.py mismatch VALUES.csv | records.py lte COMMAND.log ... | "
                         "records.py duty VALUES.csv | records.py legs VALUES.csv | records.py band VALUES.csv | "
                         "records.py accuracy SPEC_FOLDER ...")


if __name__ == "__main__":
    main(sys.argv)
