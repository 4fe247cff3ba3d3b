#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
RESISTOR_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
WIDTH_TOLERANCE = 0.01
LENGTH_TOLERANCE = 1e-3


class FoldError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?",
                         text.strip().lower())
    if not match:
        raise FoldError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FoldError(f"cannot read {path}: {error.strerror}")
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip() if "$" in raw and not raw.lstrip().startswith("*") else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise FoldError(f"{path}:{number_}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number_, line.strip()))
    return lines


class Device:
    def __init__(self, name, nodes, model, params, where):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.where = where

    @property
    def kind(self):
        if "fet" in self.model.lower():
            return "mos"
        if "__res_" in self.model.lower():
            return "res"
        raise FoldError(f"{self.where}: {self.name} has a model that is neither a MOSFET nor a resistor ({self.model})")

    def param(self, key, default=None):
        if key in self.params:
            return number(self.params[key], f"{self.where}: {self.name} {key}")
        if default is None:
            raise FoldError(f"{self.where}: {self.name} has no {key}")
        return default

    def resistor_width(self):
        if "w" in self.params:
            return self.param("w")
        suffix = self.model.lower().rsplit("_", 1)[-1]
        if suffix in RESISTOR_WIDTHS:
            return RESISTOR_WIDTHS[suffix]
        raise FoldError(f"{self.where}: {self.name} gives no width")

    def key(self):
        nodes = [node.upper() for node in self.nodes]
        if self.kind == "mos":
            if len(nodes) != 4:
                raise FoldError(f"{self.where}: {self.name} has {len(nodes)} terminals, not 4")
            drain, gate, source, body = nodes
            return ("mos", self.model.lower(), gate, body, frozenset((drain, source)))
        if len(nodes) != 3:
            raise FoldError(f"{self.where}: {self.name} has {len(nodes)} terminals, not 3")
        base = re.sub(r"_\d+p\d+$", "", self.model.lower())
        return ("res", base, nodes[2], frozenset(nodes[:2]))


class Netlist:
    def __init__(self, path):
        self.path = path
        self.name = None
        self.ports = []
        self.devices = []
        self.capacitors = []
        ended = False
        for line_number, line in logical_lines(path):
            where = f"{path}:{line_number}"
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if self.name is not None:
                    raise FoldError(f"{where}: a second .subckt")
                if len(words) < 2:
                    raise FoldError(f"{where}: .subckt without a name")
                self.name = words[1]
                self.ports = [word for word in words[2:] if "=" not in word]
            elif head == ".ends":
                ended = True
            elif head == ".end":
                continue
            elif self.name is None or ended:
                raise FoldError(f"{where}: '{words[0]}' outside the subcircuit")
            elif head.startswith("x"):
                self.devices.append(self.parse_device(words, where))
            elif head.startswith("c"):
                if len(words) != 4:
                    raise FoldError(f"{where}: capacitor line is not 'name node node value'")
                number(words[3], where)
                self.capacitors.append(line)
            else:
                raise FoldError(f"{where}: element '{words[0]}' is neither a subcircuit device nor a capacitor")
        if self.name is None:
            raise FoldError(f"{path}: no .subckt")
        if not ended:
            raise FoldError(f"{path}: no .ends")

    @staticmethod
    def parse_device(words, where):
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise FoldError(f"{where}: parameter '{word}' is garbled")
                params[key.lower()] = value
            elif params:
                raise FoldError(f"{where}: '{word}' follows the parameters")
            else:
                positional.append(word)
        if len(positional) < 2:
            raise FoldError(f"{where}: {words[0]} has no model")
        if "m" in params or "mult" in params:
            raise FoldError(f"{where}: {words[0]} carries m, and copies made with m share one mismatch draw")
        return Device(words[0], positional[:-1], positional[-1], params, where)


# FOLDING
def shorted(device):
    return device.kind == "mos" and len({node.upper() for node in device.nodes}) == 1


def close(value, target, tolerance):
    return abs(value - target) <= tolerance * abs(target)


def fold_transistor(reference, fingers):
    drain, gate, source, body = reference.nodes
    lengths = {finger.param("l") for finger in fingers}
    if len(lengths) != 1:
        raise FoldError(f"{reference.name}: fingers of different l {sorted(lengths)}")
    length = lengths.pop()
    if not close(length, reference.param("l"), LENGTH_TOLERANCE):
        raise FoldError(f"{reference.name}: l {length:g} in the layout, {reference.param('l'):g} in the schematic")

    width = 0.0
    count = 0
    area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for finger in fingers:
        width += finger.param("w")
        count += int(finger.param("nf", 1))
        swapped = finger.nodes[0].upper() != drain.upper()
        for key in area:
            source_key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            area[key] += finger.param(source_key, 0.0)

    target_width = reference.param("w")
    target_count = int(reference.param("nf", 1))
    if not close(width, target_width, WIDTH_TOLERANCE):
        raise FoldError(f"{reference.name}: w {width:g} in the layout, {target_width:g} in the schematic")
    if count != target_count:
        raise FoldError(f"{reference.name}: nf {count} in the layout, {target_count} in the schematic")

    return (f"{reference.name} {drain} {gate} {source} {body} {fingers[0].model} "
            f"w={width:g} l={length:g} nf={count} ad={area['ad']:.6g} as={area['as']:.6g} "
            f"pd={area['pd']:.6g} ps={area['ps']:.6g}")


def fold_resistors(references, strips):
    if len(strips) != len(references):
        raise FoldError(f"{references[0].name}: {len(strips)} strips in the layout, "
                        f"{len(references)} instances in the schematic")
    lines = []
    for reference, strip in zip(references, strips):
        for key, value, target in (("w", strip.resistor_width(), reference.resistor_width()),
                                   ("l", strip.param("l"), reference.param("l"))):
            tolerance = WIDTH_TOLERANCE if key == "w" else LENGTH_TOLERANCE
            if not close(value, target, tolerance):
                raise FoldError(f"{reference.name}: {key} {value:g} in the layout, {target:g} in the schematic")
        params = " ".join(f"{key}={value}" for key, value in strip.params.items())
        lines.append(f"{reference.name} {' '.join(reference.nodes)} {strip.model} {params}".rstrip())
    return lines


def canonical_capacitors(capacitors):
    """Capacitors largest first, then by node pair, with sorted nodes and names given in that order.

    Magic writes the same capacitors in a different order from one extraction to the next. ngspice
    loads its matrix in netlist order, so each order rounds differently and steps a long transient
    differently, and the mid chain's figures moved from one extraction of the same layout to the
    next.
    """
    entries = []
    for line in capacitors:
        _, first, second, value = line.split()
        low, high = sorted((first, second))
        entries.append((-number(value, line), low, high, value))
    return [f"C{index} {low} {high} {value}"
            for index, (_, low, high, value) in enumerate(sorted(entries))]


def fold(layout, schematic):
    layout_ports = [port.upper() for port in layout.ports]
    schematic_ports = [port.upper() for port in schematic.ports]
    if sorted(layout_ports) != sorted(schematic_ports):
        raise FoldError(f"ports differ: layout {layout.ports}, schematic {schematic.ports}")

    dummies = [device for device in layout.devices if shorted(device)]
    groups = defaultdict(list)
    for device in layout.devices:
        if not shorted(device):
            groups[device.key()].append(device)

    references = defaultdict(list)
    for device in schematic.devices:
        references[device.key()].append(device)

    extra = [key for key in groups if key not in references]
    if extra:
        names = ", ".join(f"{groups[key][0].name} ({' '.join(groups[key][0].nodes)} {groups[key][0].model})"
                          for key in extra)
        raise FoldError(f"layout devices with no schematic counterpart: {names}")
    missing = [key for key in references if key not in groups]
    if missing:
        names = ", ".join(references[key][0].name for key in missing)
        raise FoldError(f"schematic devices with nothing in the layout: {names}")

    lines = []
    for key, owners in references.items():
        if key[0] == "mos":
            if len(owners) > 1:
                raise FoldError(f"{', '.join(device.name for device in owners)} share their terminals, "
                                "so their fingers cannot be told apart")
            lines.append(fold_transistor(owners[0], groups[key]))
        else:
            lines.extend(fold_resistors(owners, groups[key]))

    capacitors = canonical_capacitors(layout.capacitors)
    summary = (f"{len(layout.devices)} devices in, {len(dummies)} shorted dummies dropped, "
               f"{len(lines)} out, {len(capacitors)} capacitors kept")
    text = [f"* {schematic.name}, extracted by Magic, fingers folded",
            f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    text += lines + capacitors + [f".ends {schematic.name}", ""]
    return "\n".join(text), summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fold Magic's per-finger netlist into the schematic's devices.")
    parser.add_argument("layout", help="Magic's extracted netlist")
    parser.add_argument("schematic", help="the cell's schematic")
    parser.add_argument("output", help="the folded netlist")
    args = parser.parse_args(argv)
    try:
        layout = Netlist(args.layout)
        schematic = Netlist(args.schematic)
        text, summary = fold(layout, schematic)
    except FoldError as error:
        print(f"fold: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"fold: {schematic.name}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
