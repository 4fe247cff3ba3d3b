import math

import numpy as np
import pytest

from model import qmod, spectrum

F_LO = qmod.F_LO
F_BB = qmod.F_BB
START = 300e-9


def tone(time, frequency, peak, phase=0.0):
    return peak * np.cos(2 * np.pi * frequency * time + phase)


def record(tones, step=2e-12, start=START):
    time = np.arange(start - 1e-9, start + 1 / F_BB + 1e-9, step)
    value = sum(tone(time, f, a) for f, a in tones)
    return time, value


def peak_for_dbm(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def test_known_tones():
    wanted = peak_for_dbm(-6)
    time, value = record([(F_LO + F_BB, wanted), (F_LO - F_BB, wanted / 100),
                          (F_LO, wanted / 1000), (F_LO - 3 * F_BB, wanted / 300)])
    result = spectrum.chain_figures(spectrum.tone_amplitudes(time, value, START))
    assert result["wanted_dbm"] == pytest.approx(-6, abs=0.01)
    assert result["irr_dbc"] == pytest.approx(40, abs=0.05)
    assert result["lo_leak_dbc"] == pytest.approx(-60, abs=0.1)
    assert result["cim3_dbc"] == pytest.approx(-20 * math.log10(300), abs=0.1)
    assert result["sideband_dbc"] == pytest.approx(40, abs=0.05)


def test_half_amplitude_is_six_db_down():
    time, value = record([(F_LO + F_BB, peak_for_dbm(-6) / 2)])
    result = spectrum.chain_figures(spectrum.tone_amplitudes(time, value, START))
    assert result["wanted_dbm"] == pytest.approx(-12.02, abs=0.02)


def test_swapped_sideband_gives_negative_rejection():
    wanted = peak_for_dbm(-6)
    time, value = record([(F_LO - F_BB, wanted), (F_LO + F_BB, wanted / 100)])
    result = spectrum.chain_figures(spectrum.tone_amplitudes(time, value, START))
    assert result["irr_dbc"] == pytest.approx(-40, abs=0.05)
    assert result["sideband_dbc"] < 0


@pytest.mark.parametrize("image_ratio,spur_ratio,strongest", [(10, 100, -1), (100, 10, 5)])
def test_sideband_takes_strongest_other_tone_in_either_order(image_ratio, spur_ratio, strongest):
    wanted = peak_for_dbm(-6)
    time, value = record([(F_LO + F_BB, wanted), (F_LO - F_BB, wanted / image_ratio),
                          (F_LO + 5 * F_BB, wanted / spur_ratio)])
    result = spectrum.chain_figures(spectrum.tone_amplitudes(time, value, START))
    assert result["sideband_dbc"] == pytest.approx(20, abs=0.05)
    assert result["strongest_other_bin"] == strongest


def test_tone_outside_span_is_ignored():
    wanted = peak_for_dbm(-6)
    time, value = record([(F_LO + F_BB, wanted), (F_LO + 20 * F_BB, wanted)])
    result = spectrum.chain_figures(spectrum.tone_amplitudes(time, value, START))
    assert result["sideband_dbc"] > 60


def test_short_record_fails():
    time, value = record([(F_LO + F_BB, 0.1)])
    keep = time < START + 100e-9
    with pytest.raises(spectrum.WaveformError):
        spectrum.tone_amplitudes(time[keep], value[keep], START)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.WaveformError):
        spectrum.read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "rfout.txt"
    path.write_text("0.0 0.1\n1e-12 0.2\n2e-12 nan-ish\n")
    with pytest.raises(spectrum.WaveformError):
        spectrum.read_wrdata(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "lo.txt"
    path.write_text("0.0 0.1 0.2 0.3 0.4\n1e-12 0.2\n")
    with pytest.raises(spectrum.WaveformError):
        spectrum.read_wrdata(path, columns=5)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "rfout.txt"
    path.write_text("")
    with pytest.raises(spectrum.WaveformError):
        spectrum.read_wrdata(path)


def path_nodes(filter_peak=0.06, gain_i=0.92, gain_q=0.9, rf_peak=0.045, lo_ripple=0.01, common=0.35):
    """Ten node records: filter, follower and RF nodes with their tones and some LO-rate ripple."""
    time, _ = record([])
    ripple = lo_ripple * np.cos(2 * np.pi * 4 * F_LO * time)
    i_tone = tone(time, F_BB, filter_peak / 2)
    q_tone = tone(time, F_BB, filter_peak / 2, -np.pi / 2)
    rf = tone(time, F_LO + F_BB, rf_peak / 2) + tone(time, F_LO - F_BB, rf_peak / 200)
    nodes = [common + i_tone, common - i_tone, common + q_tone, common - q_tone,
             common + gain_i * i_tone + ripple, common - gain_i * i_tone + ripple,
             common + gain_q * q_tone + ripple, common - gain_q * q_tone + ripple,
             common + rf + ripple, common - rf + ripple]
    return time, nodes


def test_path_ratios_read_the_follower_gains():
    time, nodes = path_nodes()
    ratios = spectrum.path_ratios(time, nodes, START)
    assert ratios["follower_gain_i"] == pytest.approx(0.92, rel=1e-4)
    assert ratios["follower_gain_q"] == pytest.approx(0.90, rel=1e-4)
    assert ratios["filter_i_mv"] == pytest.approx(60, rel=1e-4)


def test_rf_node_ratio_takes_the_wanted_sideband_alone():
    time, nodes = path_nodes(rf_peak=0.045)
    ratios = spectrum.path_ratios(time, nodes, START)
    assert ratios["rf_node_ratio"] == pytest.approx(0.045 / 0.06, rel=1e-4)
    assert ratios["rf_wanted_mv"] == pytest.approx(45, rel=1e-4)


def test_common_mode_and_ripple_do_not_reach_the_ratios():
    time, nodes = path_nodes(lo_ripple=0.1, common=0.5)
    assert spectrum.path_ratios(time, nodes, START)["follower_gain_i"] == pytest.approx(0.92, rel=1e-4)


def test_path_ratios_need_ten_nodes():
    time, nodes = path_nodes()
    with pytest.raises(spectrum.WaveformError):
        spectrum.path_ratios(time, nodes[:8], START)


def test_path_ratios_need_a_tone_at_the_filter():
    time, nodes = path_nodes(filter_peak=0.0)
    with pytest.raises(spectrum.WaveformError):
        spectrum.path_ratios(time, nodes, START)
