import re
from pathlib import Path

import pytest

import switch_post

CASE = Path(__file__).parent / "cases" / "switch_block_run.log"
PHASES = ("0", "90", "180", "270")


def log(on, off, resistance=10.0):
    lines = []
    for phase, load in zip(PHASES, on):
        lines += [f"ron_p{phase}_ohm = {resistance}", f"ron_n{phase}_ohm = {resistance}",
                  f"c_lo{phase}_on_ff = {load}"]
    lines += [f"c_lo{phase}_off_ff = {load}" for phase, load in zip(PHASES, off)]
    return "\n".join(lines) + "\n"


def test_recorded_run():
    result = switch_post.figures(CASE.read_text())
    assert result["lo_load_spread"] == pytest.approx(203.08 / 202.9 - 1, rel=1e-9)
    assert result["switch_ron_ohm"] == pytest.approx(10.5)


def test_one_percent_heavier_phase():
    result = switch_post.figures(log([300, 303, 300, 300], [200] * 4))
    assert result["lo_load_spread"] == pytest.approx(0.01)


def test_doubled_load_reads_one():
    result = switch_post.figures(log([300, 300, 600, 300], [200] * 4))
    assert result["lo_load_spread"] == pytest.approx(1.0)


@pytest.mark.parametrize("on", [[300, 303, 297, 300], [297, 300, 300, 303], [303, 297, 300, 300]])
def test_spread_ignores_phase_order(on):
    result = switch_post.figures(log(on, [200] * 4))
    assert result["lo_load_spread"] == pytest.approx(303 / 297 - 1)


@pytest.mark.parametrize("on, off", [([300, 301, 300, 300], [200, 204, 200, 200]),
                                     ([300, 312, 300, 300], [200, 204, 200, 200])])
def test_worse_state_wins(on, off):
    expected = max(max(on) / min(on), max(off) / min(off)) - 1
    assert switch_post.figures(log(on, off))["lo_load_spread"] == pytest.approx(expected)


@pytest.mark.parametrize("phase", PHASES)
def test_worst_resistance_any_switch(phase):
    text = re.sub(rf"^ron_n{phase}_ohm = .*$", f"ron_n{phase}_ohm = 14.5", log([300] * 4, [200] * 4),
                  flags=re.MULTILINE)
    assert switch_post.figures(text)["switch_ron_ohm"] == pytest.approx(14.5)


@pytest.mark.parametrize("value", ["", "nan", "-3.1", "0", "1.2.3"])
def test_garbled_value_fails(value):
    text = log([300] * 4, [200] * 4).replace("c_lo90_on_ff = 300", f"c_lo90_on_ff = {value}")
    with pytest.raises(ValueError):
        switch_post.figures(text)


def test_missing_value_fails():
    text = log([300] * 4, [200] * 4).replace("c_lo270_off_ff = 200\n", "")
    with pytest.raises(ValueError):
        switch_post.figures(text)


def test_repeated_value_fails():
    text = log([300] * 4, [200] * 4) + "c_lo0_on_ff = 300\n"
    with pytest.raises(ValueError):
        switch_post.figures(text)


def test_main_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switch_post.main() == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(CASE.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switch_post.main() == 0
    printed = capsys.readouterr().out
    assert "lo_load_spread = 0.000887" in printed
    assert "switch_ron_ohm = 10.5" in printed
