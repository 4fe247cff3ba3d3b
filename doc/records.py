"""Tables for doc/mismatch_long.md and doc/lte_record.md from the runs that made them.

    python3 doc/records.py mismatch build/mismatch_long/spec/values.csv
    python3 doc/records.py lte RUN/spec/lte/tt/command.log RUN/spec/lte/ff_hot/command.log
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


def main(argv):
    if len(argv) >= 3 and argv[1] == "mismatch" and len(argv) == 3:
        print(mismatch_table(argv[2]))
    elif len(argv) >= 3 and argv[1] == "lte":
        print(lte_table(argv[2:]))
    elif len(argv) == 3 and argv[1] == "duty":
        print(duty_table(argv[2]))
    else:
        raise SystemExit("usage: records.py mismatch VALUES.csv | records.py lte COMMAND.log ... | "
                         "records.py duty VALUES.csv")


if __name__ == "__main__":
    main(sys.argv)
