import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "fold_schematic.spice"

spec = importlib.util.spec_from_file_location("fold", ROOT / "layout" / "fold.py")
fold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold)


def run(layout, tmp_path, schematic=SCHEMATIC):
    output = tmp_path / "folded.spice"
    code = fold.main([str(layout), str(schematic), str(output)])
    return code, output


def instances(path):
    lines = {}
    for line in path.read_text().splitlines():
        if line[:1] in "XC":
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            lines[words[0]] = ([word for word in words[1:] if "=" not in word], params)
    return lines


# KNOWN FOLD
def test_four_fingers_become_one_device(tmp_path):
    code, output = run(CASES / "fold_layout.spice", tmp_path)
    assert code == 0
    devices = instances(output)
    nodes, params = devices["XM1"]
    assert nodes == ["VDD", "IN", "OUT", "OUT", "sky130_fd_pr__nfet_01v8"]
    assert float(params["w"]) == 40
    assert int(params["nf"]) == 4
    assert float(params["l"]) == 0.5


def test_swapped_fingers_book_their_areas_to_the_right_side(tmp_path):
    code, output = run(CASES / "fold_layout.spice", tmp_path)
    assert code == 0
    params = instances(output)["XM1"][1]
    assert float(params["ad"]) == pytest.approx(16)
    assert float(params["as"]) == pytest.approx(14)
    assert float(params["pd"]) == pytest.approx(120)
    assert float(params["ps"]) == pytest.approx(100)


def test_dummy_dropped_strips_and_capacitors_kept(tmp_path):
    code, output = run(CASES / "fold_layout.spice", tmp_path)
    assert code == 0
    devices = instances(output)
    assert sorted(devices) == ["C0", "C1", "XM1", "XR1", "XR2"]
    assert devices["XR1"][0] == ["OUT", "VSS", "VSS", "sky130_fd_pr__res_high_po_5p73"]
    assert devices["C0"][0] == ["OUT", "VSS", "12.5f"]


def test_capacitors_in_one_order_whatever_magic_wrote(tmp_path):
    text = (CASES / "fold_layout.spice").read_text()
    one = tmp_path / "one.spice"
    one.write_text(text.replace("C1 IN OUT 0.8f\n", "C1 IN OUT 0.8f\nC2 VDD IN 0.8f\n"))
    other = tmp_path / "other.spice"
    other.write_text(text.replace("C0 OUT VSS 12.5f\nC1 IN OUT 0.8f\n",
                                  "C0 IN VDD 0.8f\nC1 OUT IN 0.8f\nC2 VSS OUT 12.5f\n"))
    written = []
    for layout in (one, other):
        output = tmp_path / f"folded_{layout.stem}.spice"
        assert fold.main([str(layout), str(SCHEMATIC), str(output)]) == 0
        written.append(output.read_text())
    assert written[0] == written[1]
    capacitors = [line for line in written[0].splitlines() if line.startswith("C")]
    assert capacitors == ["C0 OUT VSS 12.5f", "C1 IN OUT 0.8f", "C2 IN VDD 0.8f"]


def test_ports_in_schematic_order(tmp_path):
    code, output = run(CASES / "fold_layout.spice", tmp_path)
    assert code == 0
    assert ".subckt pair IN OUT VDD VSS" in output.read_text().splitlines()


# REJECTED LAYOUTS
@pytest.mark.parametrize("case, message", [
    ("fold_layout_m.spice", "carries m"),
    ("fold_layout_double.spice", "w 80 in the layout"),
    ("fold_layout_wide.spice", "w 40.8 in the layout"),
    ("fold_layout_long.spice", "l 0.6 in the layout"),
    ("fold_layout_extra.spice", "no schematic counterpart"),
    ("fold_layout_strip.spice", "1 strips in the layout, 2 instances"),
    ("fold_layout_garbled.spice", "'1o' is not a number"),
    ("fold_layout_cut.spice", "no .ends"),
])
def test_rejected(case, message, tmp_path, capsys):
    code, output = run(CASES / case, tmp_path)
    assert code != 0
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_missing_file_fails(tmp_path, capsys):
    code, output = run(tmp_path / "absent.spice", tmp_path)
    assert code != 0
    assert "cannot read" in capsys.readouterr().err
    assert not output.exists()


def test_schematic_with_m_fails(tmp_path, capsys):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("nf=4 ad=6", "nf=4 m=1 ad=6"))
    code, _ = run(CASES / "fold_layout.spice", tmp_path, schematic)
    assert code != 0
    assert "carries m" in capsys.readouterr().err
