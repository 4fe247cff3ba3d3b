import contextlib
import io
from pathlib import Path
from types import SimpleNamespace

import pytest

import harness
import model_bench
import noise_bench
import noise_cases
import pathgain
from model import qmod

CASES = harness.ROOT / "tests" / "cases"


class Stop(Exception):
    pass


class FakeCorner:
    header = Path("/HEADER")
    netlist = Path("/NETLIST")
    folder = Path("/FOLDER")
    name = "tt"
    vdd = 1.8
    temp = 27.0


def captured(monkeypatch, call):
    """The deck that call hands to ngspice first, with the project's root as $ROOT."""
    decks = []

    def capture(corner, name, text, names, timeout=3000):
        decks.append(text)
        raise Stop

    monkeypatch.setattr(harness, "run_ngspice", capture)
    with pytest.raises(Stop):
        call()
    return decks[0].replace(str(harness.ROOT), "$ROOT")


def landed(name):
    return (CASES / "low_decks" / name).read_text()


# LOW BAND DECKS AS LANDED
def test_low_band_path_gain_decks_are_unchanged(monkeypatch):
    corner = FakeCorner()
    assert captured(monkeypatch, lambda: pathgain.measure(corner, {})) == landed("pathgain_low_deck.sp")
    assert captured(monkeypatch, lambda: pathgain.measure(corner, {"SIGNOFF_REFERENCE": "1"})) == \
        landed("pathgain_low_reference_deck.sp")


def test_low_band_model_decks_are_unchanged(monkeypatch):
    corner = FakeCorner()
    assert captured(monkeypatch, lambda: model_bench.rf_gain(corner)) == landed("rfgain_low_deck.sp")
    assert captured(monkeypatch, lambda: harness.measure_blocks(corner, harness.FIT_SWEEPS)) == \
        landed("tables_fit_deck.sp")
    assert captured(monkeypatch, lambda: harness.measure_blocks(corner, harness.FULL_SWEEPS)) == \
        landed("tables_full_deck.sp")
    for reference in (0, 1):
        text = harness.deck(corner, "Recqmod path curves", pathgain.body(corner),
                            model_bench.path_curve_control(bool(reference)))
        assert text.replace(str(harness.ROOT), "$ROOT") == landed(f"pathcurve_low_{reference}_deck.sp")


def signoff_environment(monkeypatch, folder):
    header = folder / "header.sp"
    header.write_text("* header\n")
    for name, value in (("HEADER", header), ("NETLIST", header), ("DIR", folder), ("CORNER", "tt"),
                        ("VDD", "1.8"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return header


def test_low_band_noise_deck_is_unchanged(monkeypatch, tmp_path):
    header = signoff_environment(monkeypatch, tmp_path)
    text = captured(monkeypatch, noise_bench.main)
    assert text.replace(str(header), "/HEADER") == landed("noise_low_deck.sp")


def test_low_band_noise_figures_are_unchanged(monkeypatch, tmp_path):
    bench = SimpleNamespace(OFFSET=qmod.NOISE_OFFSET, F_LO_BAND=qmod.F_LO, bands=noise_bench.fold_bands)
    noise_cases.write_run(tmp_path, bench, noise_cases.LOW_DEVICES)
    monkeypatch.setattr(harness, "Corner", lambda: SimpleNamespace(folder=tmp_path, vdd=1.8,
                                                                   header=Path("/h"), netlist=Path("/n")))
    monkeypatch.setattr(harness, "run_ngspice", lambda *args, **kwargs: dict(noise_cases.VALUES))
    monkeypatch.setattr(pathgain, "measure", lambda corner: noise_cases.WINDOWS)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        noise_bench.main()
    assert printed.getvalue() == (CASES / "noise_low_figures.txt").read_text()


# CLOCK
def test_clock_takes_the_mid_band_frequency():
    text = harness.clock("3e-09", "3.85e9", "20p")
    assert "Vclkp clkp_src 0 pulse(0 {vdd} 3e-09 20p 20p {0.5/3.85e9 - 20p} {1/3.85e9})" in text
    assert "Vclkn clkn_src 0 pulse({vdd} 0 3e-09 20p 20p {0.5/3.85e9 - 20p} {1/3.85e9})" in text
    assert float(pathgain.MID.clock) == pytest.approx(qmod.F_CLOCK_MID, rel=1e-12)
    assert float(pathgain.LOW.clock) == pytest.approx(qmod.F_CLOCK, rel=1e-12)


@pytest.mark.parametrize("frequency", ["0", "-3.85e9", "3.85 GHz", ""])
def test_clock_without_a_positive_frequency_fails(frequency):
    with pytest.raises(harness.BenchError):
        harness.clock("3e-09", frequency)


def test_held_mid_body_holds_lom0_with_the_mid_band_selected():
    text = harness.held_mid_body()
    assert "Vhold xdut.lom0 0 {vdd}" in text
    assert "Vband band_src 0 {1 * vdd}" in text
    assert "Vloen loen_src 0 {0 * vdd}" in text
    assert "Vclkp clkp_src 0 0" in text


# MID-BAND PATH-GAIN DECK
def test_mid_band_deck_reads_the_mid_nodes():
    corner = FakeCorner()
    text = pathgain.body(corner, pathgain.MID) + "\n" + pathgain.control(corner, False, pathgain.MID)
    assert "Vband band_src 0 {1 * vdd}" in text
    assert "{1/3.85e9}" in text
    assert "let lo0_v = v(xdut.lom0)" in text and "let lo270_v = v(xdut.lom270)" in text
    assert text.count("wrdata rf") == 4 and text.count("v(xdut.rfmp) v(xdut.rfmn)") == 4
    assert "wrdata lo.txt v(xdut.lom0) v(xdut.lom90) v(xdut.lom180) v(xdut.lom270)" in text
    assert "xdut.rfp" not in text and "xdut.lo0)" not in text
    cap = pathgain.MID.step_cap
    stop = pathgain.MID.window_start + pathgain.MID.window_periods / qmod.F_LO_MID + 0.2e-9
    assert text.count(f"tran {cap} {stop} 0 {cap}") == 4


def test_mid_band_reference_setting_takes_its_own_cap():
    text = pathgain.control(FakeCorner(), True, pathgain.MID)
    assert f"tran {pathgain.MID.reference_step_cap} " in text and "option klu" not in text


def test_every_band_window_holds_whole_lo_periods_after_the_clock():
    for band in (pathgain.LOW, pathgain.MID):
        assert band.window_start > band.clock_start
        assert (band.window_end - band.window_start) * band.f_lo == pytest.approx(band.window_periods)



def test_mid_band_rf_nodes_start_at_the_follower_level():
    text = pathgain.body(FakeCorner(), pathgain.MID)
    assert "Bfollow follow 0 V = (v(xdut.oip) + v(xdut.oin) + v(xdut.oqp) + v(xdut.oqn)) / 4" in text
    assert "Bstart0 xdut.rfmp follow I = (v(xdut.rfmp) - v(follow)) * u(3e-10 - time)" in text
    assert "Bstart1 xdut.rfmn follow I = (v(xdut.rfmn) - v(follow)) * u(3e-10 - time)" in text
    # released at 0.3 ns, before LOEN rises at 0.5 ns and the clock starts
    assert "Vloen loen_src 0 pwl(0 0 0.5n 0 0.6n {vdd})" in text
    assert "Vrstb rstb_src 0 pwl(0 0 0.5n 0 0.6n {vdd})" in text
    assert pathgain.MID.clock_start >= 0.6e-9
    assert "Bfollow" not in pathgain.body(FakeCorner(), pathgain.LOW)
