"""LO load spread and worst on-resistance from the switch block bench (run after benches/switch_block.sp)."""

import math
import os
import re
import sys
from pathlib import Path

PHASES = ("0", "90", "180", "270")


def read_figure(text, name):
    values = re.findall(rf"^{name} = (.*)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{name}: expected one value in the log, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: {values[0]} is not a positive number")
    return value


def spread(values):
    if len(values) < 2:
        raise ValueError("a spread needs at least two values")
    return max(values) / min(values) - 1


def figures(text):
    loads_on = [read_figure(text, f"c_lo{phase}_on_ff") for phase in PHASES]
    loads_off = [read_figure(text, f"c_lo{phase}_off_ff") for phase in PHASES]
    resistances = [read_figure(text, f"ron_{side}{phase}_ohm") for side in "pn" for phase in PHASES]
    return {
        "lo_load_spread": max(spread(loads_on), spread(loads_off)),
        "switch_ron_ohm": max(resistances),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures((folder / "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"switch_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
