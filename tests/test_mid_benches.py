import math
from types import SimpleNamespace

import numpy as np
import pytest

import harness
import mismatch_mid_bench
import model_mid_bench
import noise_bench
import noise_cases
import noise_mid_bench
import pathgain
from model import lo, qmod, spectrum

MID = pathgain.MID
STEP = 2e-12


# WRITTEN PATH-GAIN RUNS
def lo_waves(time, widths_deg, centres_deg=(0, 90, 180, 270), vdd=1.8):
    """Four LO phases of the mid band with the given widths (at half VDD) and centres, with edges
    of 10 deg, which a linear interpolation crosses exactly."""
    phase = (time * MID.f_lo * 360) % 360
    waves = []
    for width, centre in zip(widths_deg, centres_deg):
        distance = (phase - centre + 180) % 360 - 180
        waves.append(np.clip(vdd / 2 + (width / 2 - np.abs(distance)) * vdd / 10, 0, vdd))
    return waves


def write_path_runs(folder, response_i, response_q, widths=(90, 90, 90, 90), offset=0.0, inverted=(),
                    step_dc=0.12):
    """rf0..rf3 for +DC and -DC on I, then on Q, each with its LOM0, and lo.txt.

    Each RF fundamental is step_dc times the path's complex response, with a common f_LO feed of the
    given amplitude. The runs listed in inverted start their LO half a period later, as the mid
    divider may.
    """
    time = np.arange(MID.window_start - 0.5e-9, MID.window_end + 0.3e-9, STEP)
    runs = ((response_i, 1), (response_i, -1), (response_q, 1), (response_q, -1))
    for index, (response, sign) in enumerate(runs):
        shift = 0.5 / MID.f_lo if index in inverted else 0.0
        carrier = np.exp(2j * np.pi * MID.f_lo * (time - shift))
        rf = np.real((sign * step_dc * response + offset) * carrier)
        lom0 = lo_waves(time - shift, widths)[0]
        np.savetxt(folder / f"rf{index}.txt", np.column_stack([time, 0.35 + rf / 2, 0.35 - rf / 2, lom0]))
    np.savetxt(folder / "lo.txt", np.column_stack([time, *lo_waves(time, widths)]))


VALUES = {"step_dc": 0.12, "lo0_v": 1e-3, "lo90_v": 1e-3, "lo180_v": 1e-3, "lo270_v": 1e-3,
          "offset_i_v": 1.2e-3, "offset_q_v": -0.5e-3, "gain_i_mag": 0.78, "gain_q_mag": 0.78,
          "gain_i_deg": -30.0, "gain_q_deg": -30.0, "baseband_i_mag": 0.75}


def measured(monkeypatch, folder, values=VALUES):
    monkeypatch.setattr(harness, "run_ngspice", lambda *args, **kwargs: dict(values))
    corner = SimpleNamespace(folder=folder, vdd=1.8, header=folder, netlist=folder)
    return pathgain.measure(corner, {}, band=MID)


def test_mid_fundamental_known_answer():
    time = np.arange(0, MID.window_end + 0.3e-9, STEP)
    wave = 0.054 * np.cos(2 * np.pi * MID.f_lo * time + math.radians(30))
    result = pathgain.fundamental(time, wave, MID.window_start, MID.window_periods, MID.f_lo)
    assert abs(result) == pytest.approx(0.054, rel=1e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(30, abs=0.2)

    # the low band's f_LO is not a harmonic of the mid window
    low = 0.054 * np.cos(2 * np.pi * qmod.F_LO * time)
    assert abs(pathgain.fundamental(time, low, MID.window_start, MID.window_periods, MID.f_lo)) < 0.01


def test_mid_path_response_and_errors(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.40, 0.38j * np.exp(1j * math.radians(1.5)), offset=2e-3)
    result = measured(monkeypatch, tmp_path)
    assert result["k_i"] == pytest.approx(0.40, rel=2e-3)
    assert result["k_q"] == pytest.approx(0.38, rel=2e-3)
    assert result["gain_ratio"] == pytest.approx(0.40 / 0.38, rel=2e-3)
    assert result["phase_error_deg"] == pytest.approx(1.5, abs=0.1)


def test_runs_with_the_lo_half_a_period_late_read_the_same(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.40, 0.38j * np.exp(1j * math.radians(1.5)), offset=2e-3, inverted=(1, 2))
    result = measured(monkeypatch, tmp_path)
    assert result["k_i"] == pytest.approx(0.40, rel=2e-3)
    assert result["k_q"] == pytest.approx(0.38, rel=2e-3)
    assert result["phase_error_deg"] == pytest.approx(1.5, abs=0.1)


def test_run_without_an_lo_fails(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.40, 0.38j)
    data = np.loadtxt(tmp_path / "rf3.txt")
    data[:, 3] = 0.0
    np.savetxt(tmp_path / "rf3.txt", data)
    with pytest.raises(spectrum.WaveformError):
        measured(monkeypatch, tmp_path)


def test_mid_path_errors_in_both_orders(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.38, 0.40j * np.exp(-1j * math.radians(1.5)))
    result = measured(monkeypatch, tmp_path)
    assert result["gain_ratio"] == pytest.approx(0.38 / 0.40, rel=2e-3)
    assert result["phase_error_deg"] == pytest.approx(-1.5, abs=0.1)


def test_mid_pulse_widths_at_the_mid_period(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.4, 0.4j, widths=(92, 88, 92, 88))
    result = measured(monkeypatch, tmp_path)
    assert result["widths_deg"] == pytest.approx([92, 88, 92, 88], abs=0.1)
    assert qmod.quadrature_skew_deg(result["widths_deg"]) == pytest.approx(2.0, abs=0.05)

    write_path_runs(tmp_path, 0.4, 0.4j, widths=(88, 92, 88, 92))
    result = measured(monkeypatch, tmp_path)
    assert qmod.quadrature_skew_deg(result["widths_deg"]) == pytest.approx(-2.0, abs=0.05)


def test_missing_or_garbled_mid_runs_fail(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.4, 0.4j)
    (tmp_path / "rf2.txt").unlink()
    with pytest.raises(spectrum.WaveformError):
        measured(monkeypatch, tmp_path)

    write_path_runs(tmp_path, 0.4, 0.4j)
    with open(tmp_path / "rf1.txt", "a") as handle:
        handle.write("1e-8 0.3 nan-ish\n")
    with pytest.raises(spectrum.WaveformError):
        measured(monkeypatch, tmp_path)


def test_short_mid_run_fails(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.4, 0.4j)
    data = np.loadtxt(tmp_path / "rf0.txt")
    np.savetxt(tmp_path / "rf0.txt", data[data[:, 0] < MID.window_end - 1e-9])
    with pytest.raises(spectrum.WaveformError):
        measured(monkeypatch, tmp_path)


def test_lo_still_starting_in_the_window_fails(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.4, 0.4j)
    data = np.loadtxt(tmp_path / "lo.txt")
    late = data[:, 0] < MID.window_start + 2 / MID.f_lo
    data[late, 2] = 0.0
    np.savetxt(tmp_path / "lo.txt", data)
    with pytest.raises(spectrum.WaveformError):
        measured(monkeypatch, tmp_path)

    # a phase pulsing at twice f_LO, as the divider does before it starts
    write_path_runs(tmp_path, 0.4, 0.4j)
    data = np.loadtxt(tmp_path / "lo.txt")
    data[:, 4] = np.maximum(data[:, 4], lo_waves(data[:, 0] + 0.5 / MID.f_lo, (90, 90, 90, 90))[3])
    np.savetxt(tmp_path / "lo.txt", data)
    with pytest.raises(spectrum.WaveformError):
        measured(monkeypatch, tmp_path)


def test_lo_node_high_in_the_op_fails(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.4, 0.4j)
    with pytest.raises(lo.WaveformError):
        measured(monkeypatch, tmp_path, dict(VALUES, lo90_v=0.9))


# MISMATCH FIGURES
def test_mismatch_figures_known_answer(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.412, 0.40j, widths=(91, 89, 91, 89))
    printed = mismatch_mid_bench.figures(measured(monkeypatch, tmp_path))
    names = [name for name, _ in printed]
    assert names == ["skew_deg", "gain_mismatch_pct", "phase_error_deg", "offset_mv", "offset_mv",
                     "irr_dbc", "lo_leak_dbc"]
    value = dict(printed)
    assert value["skew_deg"] == pytest.approx(1.0, abs=0.05)
    assert value["gain_mismatch_pct"] == pytest.approx(3.0, abs=0.1)
    assert [v for n, v in printed if n == "offset_mv"] == pytest.approx([1.2, 0.5])
    assert value["irr_dbc"] == pytest.approx(qmod.image_rejection_dbc(1.03, 0.0), abs=0.2)
    amplitude = qmod.SOURCE_PEAK_DIFF * 0.75
    assert value["lo_leak_dbc"] == pytest.approx(20 * math.log10(math.hypot(1.2e-3, 0.5e-3) / amplitude))


def test_mismatch_figures_take_either_path_as_larger(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.40, 0.412j, widths=(89, 91, 89, 91))
    value = dict(mismatch_mid_bench.figures(measured(monkeypatch, tmp_path)))
    assert value["skew_deg"] == pytest.approx(1.0, abs=0.05)
    assert value["gain_mismatch_pct"] == pytest.approx(100 * (1 - 0.40 / 0.412), abs=0.1)


# NOISE
MID_DEVICES = {
    f"onoise.m.xdut.xgmm.xm1.{noise_cases.NFET}": 4e-9,
    f"onoise.m.xdut.xgm.xm1a.{noise_cases.NFET}": 0.3e-9,
    "onoise_rloadm": 0.9e-9,
    "onoise_rload": 0.1e-9,
    f"onoise.m.xdut.xmixm.xp0.{noise_cases.NFET}": 1e-9,
    f"onoise.m.xdut.xfollow.xfip.{noise_cases.NFET}": 5e-9,
}


def test_mid_groups_book_each_band_apart():
    table = {"frequency": [1.0], **{name: [1.0] for name in MID_DEVICES}}
    groups = noise_bench.group_densities(table, 0, noise_mid_bench.GROUPS)
    assert groups["transconductor"] == 1 and groups["balun"] == 1 and groups["switches"] == 1
    assert groups["low_band"] == 2 and groups["other"] == 0


def wanted():
    windows = noise_cases.WINDOWS
    rolloff = (windows["values"]["gain_i_mag"] + windows["values"]["gain_q_mag"]) / 2
    path = (windows["k_i"] + windows["k_q"]) / 2
    return qmod.SOURCE_PEAK_DIFF * rolloff * path * noise_cases.VALUES["gain_rf"]


@pytest.mark.parametrize("upper_scale", [1.3, 0.7])
def test_mid_noise_known_answer_on_the_worse_side(tmp_path, upper_scale):
    noise_cases.write_run(tmp_path, noise_mid_bench, MID_DEVICES, upper_scale)
    value = dict(noise_bench.estimate(tmp_path, noise_cases.VALUES, noise_cases.WINDOWS,
                                      noise_mid_bench.GROUPS, noise_mid_bench.OFFSET, noise_mid_bench.F_LO_BAND))
    scale = max(upper_scale, 1.0)
    expected = 10 * math.log10((scale * 4e-9) ** 2 / (wanted() ** 2 / 2))
    assert value["noise_transconductor_dbc_hz"] == pytest.approx(expected, abs=1e-9)
    expected_balun = 10 * math.log10((scale * 0.9e-9) ** 2 / (wanted() ** 2 / 2))
    assert value["noise_balun_dbc_hz"] == pytest.approx(expected_balun, abs=1e-9)
    assert value["noise_dbc_hz"] == max(value["noise_lower_dbc_hz"], value["noise_upper_dbc_hz"])
    assert value["noise_wanted_dbm"] == pytest.approx(qmod.power_dbm(wanted()))
    amplitude = qmod.SOURCE_PEAK_DIFF * noise_cases.VALUES["gain_bb"]
    assert value["noise_sources_filter_dbc_hz"] == pytest.approx(
        10 * math.log10((2e-9 ** 2 + 1e-9 ** 2) / amplitude ** 2))
    assert "noise_follower_80mhz_over_held_db" in value


def test_mid_noise_at_the_low_band_offsets_fails(tmp_path):
    low = SimpleNamespace(OFFSET=qmod.NOISE_OFFSET, F_LO_BAND=noise_mid_bench.F_LO_BAND,
                          bands=noise_mid_bench.bands)
    noise_cases.write_run(tmp_path, low, MID_DEVICES)
    with pytest.raises(harness.BenchError):
        noise_bench.estimate(tmp_path, noise_cases.VALUES, noise_cases.WINDOWS, noise_mid_bench.GROUPS,
                             noise_mid_bench.OFFSET, noise_mid_bench.F_LO_BAND)


def test_mid_noise_missing_or_garbled_raw_fails(tmp_path):
    noise_cases.write_run(tmp_path, noise_mid_bench, MID_DEVICES)
    (tmp_path / "noise_fold3.raw").unlink()
    with pytest.raises(harness.BenchError):
        noise_bench.estimate(tmp_path, noise_cases.VALUES, noise_cases.WINDOWS, noise_mid_bench.GROUPS,
                             noise_mid_bench.OFFSET, noise_mid_bench.F_LO_BAND)

    noise_cases.write_run(tmp_path, noise_mid_bench, MID_DEVICES)
    text = (tmp_path / "noise_held.raw").read_text()
    (tmp_path / "noise_held.raw").write_text(text[:len(text) // 2])
    with pytest.raises(harness.BenchError):
        noise_bench.estimate(tmp_path, noise_cases.VALUES, noise_cases.WINDOWS, noise_mid_bench.GROUPS,
                             noise_mid_bench.OFFSET, noise_mid_bench.F_LO_BAND)


HOLD = {"lom0_v": 1.8, "lom90_v": 1e-3, "lom180_v": 2e-3, "lom270_v": 0.0}


def test_hold_check_passes_lom0_alone():
    harness.check_mid_hold(HOLD, 1.8)


@pytest.mark.parametrize("name, level", [("lom0_v", 0.9), ("lom90_v", 0.06), ("lom270_v", 1.7)])
def test_hold_check_fails_on_a_wrong_phase(name, level):
    with pytest.raises(harness.BenchError):
        harness.check_mid_hold(dict(HOLD, **{name: level}), 1.8)


def test_mid_noise_deck_reads_rfoutm_at_80_mhz():
    text = noise_mid_bench.held_control()
    lower, upper = qmod.F_LO_MID - 80e6, qmod.F_LO_MID + 80e6
    assert f"noise v(rfoutm) vacip lin 2 {lower} {upper} 1" in text
    assert "noise v(xdut.oip, xdut.oin) vacip lin 1 80000000.0 80000000.0 1" in text
    assert "mag(v(rfoutm)) / mag(v(xdut.rfmp) - v(xdut.rfmn))" in text
    assert "option klu" not in text


# MODEL REFERENCE
def test_sideband_amplitudes_known_answer():
    response = 0.8 * np.exp(1j * 0.3)
    assert model_mid_bench.sideband_amplitudes(response, 1j * response) == pytest.approx((0.8, 0.0))
    # Q on the other side of I puts the tone in the lower sideband
    assert model_mid_bench.sideband_amplitudes(response, -1j * response) == pytest.approx((0.0, 0.8))
    upper, lower = model_mid_bench.sideband_amplitudes(1.0, 1j * 1.03 * np.exp(1j * math.radians(1)))
    assert 20 * math.log10(upper / lower) == pytest.approx(qmod.image_rejection_dbc(1.03, 1.0), abs=1e-6)


def write_reference(folder, output, node, step_dc=0.12, inverted=False, growth=None):
    """reference.txt: RFOUTM and the RF node carrying step_dc times the given responses, with LOM0."""
    begin = model_mid_bench.REFERENCE_WINDOW_START - model_mid_bench.REFERENCE_EARLIER - 0.5e-9
    end = model_mid_bench.REFERENCE_WINDOW_START + MID.window_periods / MID.f_lo + 0.3e-9
    time = np.arange(begin, end, STEP)
    growth = np.ones_like(time) if growth is None else growth(time)
    shift = 0.5 / MID.f_lo if inverted else 0.0
    carrier = np.exp(2j * np.pi * MID.f_lo * (time - shift))
    rfout = np.real(step_dc * output * growth * carrier)
    rf = np.real(step_dc * node * carrier)
    lom0 = lo_waves(time - shift, (90, 90, 90, 90))[0]
    np.savetxt(folder / "reference.txt", np.column_stack([time, rfout, 0.35 + rf / 2, 0.35 - rf / 2, lom0]))


def test_reference_tones_known_answer(tmp_path):
    write_reference(tmp_path, 0.88 * np.exp(1j * 0.4), 0.40, inverted=True)
    output, node = model_mid_bench.reference_tones(tmp_path)
    assert output == pytest.approx(0.12 * 0.88 * np.exp(1j * 0.4), rel=2e-3)
    assert node == pytest.approx(0.12 * 0.40, rel=2e-3)


def test_reference_wanted_takes_q_through_the_rf_node_ratio():
    responses = {"i": 0.40, "q": 0.40j}
    assert model_mid_bench.reference_wanted(0.12 * 0.88, 0.12, responses) == pytest.approx(0.88)
    # Q on the wrong side of I leaves no wanted sideband
    assert model_mid_bench.reference_wanted(0.12 * 0.88, 0.12, {"i": 0.40, "q": -0.40j}) == pytest.approx(0.0)
    # with Q 3% larger the wanted sideband is the mean of the two paths
    wanted = model_mid_bench.reference_wanted(0.12 * 0.88, 0.12, {"i": 0.40, "q": 0.412j})
    assert wanted == pytest.approx(0.88 * 2.03 / 2)


def test_step_read_at_another_level_scales_every_response(monkeypatch, tmp_path):
    write_path_runs(tmp_path, 0.40, 0.40j, step_dc=0.06)
    blocks = measured(monkeypatch, tmp_path)
    assert blocks["k_i"] == pytest.approx(0.20, rel=2e-3)
    with pytest.raises(harness.BenchError):
        measured(monkeypatch, tmp_path, dict(VALUES, step_dc=0.0))


GAINS = {"gain_rf": 2.2, "gain_rf_lo": 2.2, "hold_ma": 6.0}


def figures(monkeypatch, folder, output_gain):
    write_path_runs(folder, 0.40, 0.40j)
    blocks = measured(monkeypatch, folder)
    write_reference(folder, 0.40 * output_gain, 0.40)
    output, node = model_mid_bench.reference_tones(folder)
    return dict(model_mid_bench.figures(blocks, GAINS, output, node, 0.01))


def test_model_against_reference_known_answer(monkeypatch, tmp_path):
    agreed = figures(monkeypatch, tmp_path, 2.2)
    assert agreed["wanted_error_db"] == pytest.approx(0.0, abs=2e-3)
    tone = qmod.SOURCE_PEAK_DIFF * 0.78
    assert agreed["model_wanted_dbm"] == pytest.approx(qmod.power_dbm(tone * 0.40 * 2.2), abs=0.02)
    assert agreed["reference_rf_gain"] == pytest.approx(2.2, rel=2e-3)
    assert agreed["reference_dc_mv"] == pytest.approx(120)

    # a reference of half or twice the model's amplitude is 6.02 dB off either way
    assert figures(monkeypatch, tmp_path, 1.1)["wanted_error_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures(monkeypatch, tmp_path, 4.4)["wanted_error_db"] == pytest.approx(6.0206, abs=0.01)


def test_missing_or_short_reference_fails(tmp_path):
    with pytest.raises(spectrum.WaveformError):
        model_mid_bench.reference_tones(tmp_path)
    write_reference(tmp_path, 0.88, 0.40)
    data = np.loadtxt(tmp_path / "reference.txt")
    np.savetxt(tmp_path / "reference.txt", data[data[:, 0] < model_mid_bench.REFERENCE_WINDOW_START + 1e-9])
    with pytest.raises(spectrum.WaveformError):
        model_mid_bench.reference_tones(tmp_path)


@pytest.mark.parametrize("early, late", [(1.0, 1.1), (1.1, 1.0)])
def test_reference_drift_in_either_direction(tmp_path, early, late):
    middle = model_mid_bench.REFERENCE_WINDOW_START - 1e-9
    write_reference(tmp_path, 0.88, 0.40, growth=lambda time: np.where(time < middle, early, late))
    drift = model_mid_bench.drift_db(tmp_path, 0.12, {"i": 0.40, "q": 0.40j})
    assert drift == pytest.approx(20 * math.log10(1.1), abs=0.01)


def test_reference_deck_drives_the_i_path_at_the_tone_level():
    text = model_mid_bench.reference_control(0.122)
    assert "alter vacip dc = 0.061" in text and "alter vacin dc = -0.061" in text
    assert "alter vacqp dc" not in text and text.count("tran ") == 1
    assert f"tran {model_mid_bench.REFERENCE_CAP} " in text and "option klu" in text


def test_mid_deck_drives_each_path_at_the_tone_level():
    text = pathgain.control(None, False, MID)
    assert "let step_dc = 0.141421356 * (gain_i_mag + gain_q_mag) / 2" in text
    assert text.count("alter vacip dc = $plus_dc") == 1 and text.count("alter vacin dc = $minus_dc") == 1
    assert text.count("alter vacip dc = $minus_dc") == 1 and text.count("alter vacin dc = $plus_dc") == 1
    assert text.count("alter vacqp dc = $plus_dc") == 1 and text.count("alter vacqn dc = $minus_dc") == 1
    assert text.count("wrdata rf") == 4
    assert text.count("v(xdut.rfmp) v(xdut.rfmn) v(xdut.lom0)") == 4
