import math
from pathlib import Path

import numpy as np
import pytest

from model import qmod


def test_filter_corner_includes_the_source():
    corner = qmod.rc_filter_corner(3e3, 500, 6.9e-12)
    assert corner == pytest.approx(6.59e6, rel=0.01)
    assert qmod.rc_filter_corner(0, 500, 6.9e-12) > 6 * corner


def test_filter_gain_at_tone():
    assert qmod.rc_filter_gain(qmod.F_BB, 3e3, 500, 6.9e-12) == pytest.approx(0.769, abs=0.005)


def test_quarter_duty_fundamental():
    assert qmod.path_fundamental(90, 90) == pytest.approx(0.9003, abs=1e-4)
    assert qmod.pulse_fundamental(180) == pytest.approx(2 / math.pi)


def test_skew_is_a_gain_error_not_a_phase_error():
    widths = (91.5, 88.5, 91.5, 88.5)
    skew = qmod.quadrature_skew_deg(widths)
    assert skew == pytest.approx(1.5)
    ratio = qmod.path_fundamental(91.5, 91.5) / qmod.path_fundamental(88.5, 88.5)
    assert ratio == pytest.approx(qmod.skew_gain_error(1.5))
    assert ratio - 1 == pytest.approx(0.0265, abs=0.0005)
    assert qmod.image_rejection_dbc(ratio, 0.0) == pytest.approx(37.6, abs=0.2)


def test_skew_sign_follows_the_q_edges():
    assert qmod.quadrature_skew_deg((88.5, 91.5, 88.5, 91.5)) == pytest.approx(-1.5)


def test_image_rejection_known_points():
    assert qmod.image_rejection_dbc(1.0, 2.0) == pytest.approx(35.2, abs=0.1)
    assert qmod.image_rejection_dbc(1.04, 0.0) == pytest.approx(34.15, abs=0.1)
    assert qmod.image_rejection_dbc(1 / 1.04, 0.0) == pytest.approx(34.15, abs=0.1)
    assert qmod.image_rejection_dbc(1.0, 0.0) == math.inf


def test_lo_leakage_from_offsets():
    assert qmod.lo_leakage_dbc(1.2e-3, 1.2e-3, 0.096) == pytest.approx(-35.05, abs=0.05)
    assert qmod.lo_leakage_dbc(2.4e-3, 0, 0.096) == pytest.approx(-32.04, abs=0.05)
    with pytest.raises(ValueError):
        qmod.lo_leakage_dbc(1e-3, 1e-3, 0)


def test_counter_im3_third_order():
    # (1/4) (g3/g1) A^2 with g3/g1 = -4 and A = 0.05 gives 2.5e-3, -52 dBc
    assert qmod.counter_im3_dbc(0.05, -0.2, 0.05) == pytest.approx(-52.04, abs=0.05)
    assert qmod.counter_im3_dbc(0.05, -0.2, 0.1) == pytest.approx(-40.0, abs=0.05)
    assert qmod.counter_im3_dbc(0.05, 0.0, 0.1, follower_hd3=0.01) == pytest.approx(-40.0)


def test_counter_im3_adds_the_path_at_its_phase():
    # the transconductor's term is (3/4)(-4)(0.1^2)(1/3) = -0.01; a path HD3 of the other sign
    # takes half of it away, one of the same sign adds half again
    assert qmod.counter_im3_dbc(0.05, -0.2, 0.1, follower_hd3=0.005) == pytest.approx(-46.02, abs=0.01)
    assert qmod.counter_im3_dbc(0.05, -0.2, 0.1, follower_hd3=-0.005) == pytest.approx(-36.48, abs=0.01)
    # in quadrature the two add as powers: |-0.01 + 0.005j| = 0.01118
    assert qmod.counter_im3_dbc(0.05, -0.2, 0.1, follower_hd3=0.005j) == pytest.approx(-39.03, abs=0.01)


def test_counter_im3_turns_with_the_image():
    # the image 90 deg late turns the transconductor's term to -0.01j
    turned = 1j / 3
    assert qmod.counter_im3_dbc(0.05, -0.2, 0.1, follower_hd3=-0.01j, third_ratio=turned) == \
        pytest.approx(-33.98, abs=0.01)
    assert qmod.counter_im3_dbc(0.05, -0.2, 0.1, follower_hd3=0.01j, third_ratio=turned) < -200
    # a complex g3 turns it the same way
    assert qmod.counter_im3_dbc(0.05, -0.2j, 0.1, follower_hd3=-0.01j) == pytest.approx(-33.98, abs=0.01)


def test_third_image_ratio_holds_the_shape_not_the_delay():
    assert qmod.third_image_ratio(2.0, 0.6) == pytest.approx(0.3)
    late = np.exp(-1j * np.radians(15))
    ratio = qmod.third_image_ratio(2.0 * late, 0.6 * np.exp(1j * np.radians(20)) * late ** 3)
    assert abs(ratio) == pytest.approx(0.3)
    assert np.degrees(np.angle(ratio)) == pytest.approx(20)
    with pytest.raises(ValueError):
        qmod.third_image_ratio(0.0, 0.6)


def test_baseband_noise_budget_line():
    density = qmod.thermal_density(7e3, 27) * qmod.rc_filter_gain(31e6, 3e3, 500, 6.9e-12) ** 2
    amplitude = qmod.SOURCE_PEAK_DIFF * qmod.rc_filter_gain(qmod.F_BB, 3e3, 500, 6.9e-12)
    assert qmod.baseband_noise_dbc_hz(density, amplitude) == pytest.approx(-153.7, abs=0.3)


def test_noise_takes_the_worse_side_in_either_order():
    assert qmod.worse_side(-150.2, -151.0) == -150.2
    assert qmod.worse_side(-151.0, -150.2) == -150.2


def test_noise_sides_of_an_asymmetric_spectrum():
    # a noise floor that rises towards the lower side, read 31 MHz either side of f_LO
    floor = {qmod.F_LO - 31e6: 4e-18, qmod.F_LO + 31e6: 1e-18}
    sides = [qmod.output_noise_dbc_hz(floor[f], 0.1) for f in sorted(floor)]
    assert qmod.worse_side(*sides) == pytest.approx(10 * math.log10(4e-18 / 0.005))
    assert sides[0] - sides[1] == pytest.approx(6.02, abs=0.01)


def test_combine_adds_powers():
    assert qmod.combine_dbc(-153, -153) == pytest.approx(-149.99, abs=0.01)


def test_wanted_amplitude_counts_the_filter():
    nominal = qmod.wanted_amplitude(0.1414, 0.75, (90, 90), (90, 90), 1.0)
    assert nominal == pytest.approx(0.1414 * 0.75 * 0.9003, rel=1e-3)
    slow = qmod.wanted_amplitude(0.1414, 0.75 * 0.8, (90, 90), (90, 90), 1.0)
    assert qmod.power_dbm(nominal) - qmod.power_dbm(slow) == pytest.approx(1.94, abs=0.01)


def test_power_dbm_into_fifty_ohm():
    assert qmod.power_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0)
    assert qmod.power_dbm(0.2) - qmod.power_dbm(0.1) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ValueError):
        qmod.power_dbm(0)


def test_odd_fit_known_coefficients():
    x = np.linspace(-0.3, 0.3, 151)
    c1, c3 = qmod.odd_coefficients(x, 2 * x - 0.5 * x ** 3 + 0.1 * x ** 5, 0.3)
    assert c1 == pytest.approx(2.0, rel=1e-9)
    assert c3 == pytest.approx(-0.5, rel=1e-6)
    c1, c3 = qmod.odd_coefficients(x, -(2 * x - 0.5 * x ** 3), 0.2)
    assert (c1, c3) == (pytest.approx(-2.0), pytest.approx(0.5))


def test_odd_fit_refuses_bad_input():
    with pytest.raises(ValueError):
        qmod.odd_coefficients(np.arange(5.0), np.arange(4.0), 1.0)
    with pytest.raises(ValueError):
        qmod.odd_coefficients(np.linspace(-1, 1, 101), np.linspace(-1, 1, 101), 0.01)


def test_third_harmonic_ratio_against_a_transform():
    amplitude = 0.2
    theta = 2 * np.pi * np.arange(256) / 256
    wave = 2 * amplitude * np.cos(theta) - 0.5 * (amplitude * np.cos(theta)) ** 3
    spectrum = np.fft.rfft(wave) / 128
    # HD3 is taken against c1 A, as the counter-IM3 equation takes it
    assert qmod.third_harmonic_ratio(2, -0.5, amplitude) == pytest.approx(-0.0025)
    assert abs(spectrum[3]) / (2 * amplitude) == pytest.approx(0.0025, rel=1e-6)
    with pytest.raises(ValueError):
        qmod.third_harmonic_ratio(0, 1, amplitude)


def sweep_tables(g1, g3, follower_c3=0.0, g2=0.0, remix=0.0, impedance=(0j, 0j, 0j)):
    vd = np.linspace(-0.8, 0.8, 401)
    side = np.linspace(-0.35, 0.35, 351)
    common = 3e-3 + g2 * vd ** 2

    def table(level):
        current = (g1 + remix * (level - 0.4)) * vd + g3 * vd ** 3
        return np.column_stack([vd, common + current / 2, common - current / 2,
                                np.full_like(vd, level), np.full_like(vd, level)])

    current = g1 * vd + g3 * vd ** 3
    return {
        "gate": 1.0 + 0j, "gm_vd": vd, "gm_ip": common + current / 2, "gm_in": common - current / 2,
        "gm_high": table(0.42), "gm_low": table(0.38), "cm_impedance": list(impedance),
        "follower_in": side, "follower_out": 0.35 + 0.98 * side + follower_c3 * side ** 3,
    }


def test_model_counter_im3_from_sweeps():
    import model_bench

    # g3/g1 = -4 at a 0.1 V RF amplitude is -40 dBc, with a linear follower
    result = model_bench.counter_im3(sweep_tables(0.05, -0.2), 0.1, 0.12)
    assert result["g1"] == pytest.approx(0.05, rel=1e-6)
    assert result["g3"] == pytest.approx(-0.2, rel=1e-4)
    assert abs(result["hd3"]) < 1e-9
    assert result["cim3_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert result["static_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_model_counter_im3_adds_the_follower():
    import model_bench

    # per-side c3 of -0.4 is -0.1 on the differential input, HD3 (1/4)(0.1/0.98)(0.12^2) = -68.7 dBc
    result = model_bench.counter_im3(sweep_tables(0.05, 0.0, follower_c3=-0.4), 0.1, 0.12)
    assert 20 * math.log10(abs(result["hd3"])) == pytest.approx(-68.70, abs=0.02)
    assert result["cim3_dbc"] == pytest.approx(-68.70, abs=0.02)


def test_model_counter_im3_adds_the_remix():
    import model_bench

    # g2 0.1 A/V2, remix 0.2 A/V2, 30 ohm at both beats and none at DC: g3 of 0.6 A/V3 from the
    # remix alone, (3/4) 0.6 (0.1^2) (0.1/3) / 0.05 = -30.46 dBc
    tables = sweep_tables(0.05, 0.0, g2=0.1, remix=0.2, impedance=(0j, 30 + 0j, 30 + 0j))
    result = model_bench.counter_im3(tables, 0.1, 0.12)
    assert result["g2"] == pytest.approx(0.1, rel=1e-6)
    assert result["remix"] == pytest.approx(0.2, rel=1e-6)
    assert result["g3_remix"] == pytest.approx(0.6, rel=1e-6)
    assert result["cim3_dbc"] == pytest.approx(-30.46, abs=0.01)
    assert result["static_dbc"] < -200


def test_model_lo_feed_after_the_settling(tmp_path):
    import model_bench

    time = np.linspace(0, model_bench.FEED_SETTLE + 9 / qmod.F_LO, 60000)
    carrier = np.cos(2 * np.pi * qmod.F_LO * time)
    # a decaying start-up tone ahead of the window must not count
    wave = (1.5e-3 + 0.05 * np.exp(-time / 2e-9)) * carrier
    np.savetxt(tmp_path / "feed.txt", np.column_stack([time, 0.4 + wave / 2, 0.4 - wave / 2]))
    assert model_bench.lo_feed(tmp_path) == pytest.approx(1.5e-3, rel=1e-3)
    (tmp_path / "feed.txt").write_text("0 0.4\n")
    with pytest.raises(Exception):
        model_bench.lo_feed(tmp_path)


# COMMON-MODE REMIX
def test_remix_matches_a_time_domain_product():
    # One period of 4096 points, wanted tone on bin 129 and image on bin 383, so that the beat
    # lands on bin 254, the double on 258 and the counter tone on 125.
    points = 4096
    t = np.arange(points) / points
    a, b = 0.1, 0.04
    v = a * np.cos(2 * np.pi * 129 * t) + b * np.cos(2 * np.pi * 383 * t + 0.7)
    g1, g2, remix = 0.05, 0.08, 0.3
    impedance = {0: -4.0, 254: 20 + 10j, 258: 5 - 30j}

    lines = np.fft.rfft(g2 * v ** 2)
    shaped = np.zeros_like(lines)
    for line, value in impedance.items():
        shaped[line] = lines[line] * value
    drain = np.fft.irfft(shaped, points)
    current = g1 * v + remix * drain * v
    product = 2 * abs(np.fft.rfft(current)[125]) / points

    g3_sweep = remix * g2 * impedance[0]
    g3 = g3_sweep + qmod.remix_g3(g2, remix, impedance[0], impedance[254], impedance[258])
    assert product == pytest.approx(0.75 * abs(g3) * a * a * b, rel=1e-9)

    # swapping the two beats or dropping the conjugate changes the answer
    swapped = g3_sweep + qmod.remix_g3(g2, remix, impedance[0], impedance[258], impedance[254])
    assert abs(abs(swapped) - abs(g3)) > 0.1 * abs(g3)


def test_remix_is_nothing_with_a_flat_impedance():
    assert qmod.remix_g3(0.1, 0.2, 25 + 5j, 25 + 5j, 25 - 5j) == pytest.approx(0.0, abs=1e-15)


def test_remix_slope_known_answer_and_refusal():
    assert qmod.remix_slope(0.052, 0.048, 0.42, 0.38) == pytest.approx(0.1)
    assert qmod.remix_slope(0.048, 0.052, 0.38, 0.42) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        qmod.remix_slope(0.05, 0.05, 0.4, 0.4)


def test_even_fit_known_answer():
    x = np.linspace(-0.5, 0.5, 201)
    c0, c2 = qmod.even_coefficients(x, 3e-3 + 0.07 * x ** 2 + 0.5 * x ** 4 + 0.02 * x, 0.5)
    assert c0 == pytest.approx(3e-3, rel=1e-9)
    assert c2 == pytest.approx(0.07, rel=1e-9)
    with pytest.raises(ValueError):
        qmod.even_coefficients(x, x, 0.001)


# PATH CURVES AND THE CHAIN DECK
def write_curves(folder, c1, c3, quadrature=0.0, third=0.3, third_deg=20.0, c3_q=None, delay=0.0):
    """RF-node records of the path curves: LO feed, c1 x + c3 x^3 at f_LO and a third harmonic.

    The fundamental leads time zero by 0.4 rad (less the delay), and the third harmonic sits
    third_deg from three times the fundamental's phase.
    """
    import model_bench
    import pathgain

    time = np.linspace(0, pathgain.WINDOW_START + 9 / qmod.F_LO, 12000)
    phase = 2 * np.pi * qmod.F_LO * (time - delay) + 0.4
    carrier = np.cos(phase)
    shifted = np.sin(phase)
    harmonic = np.cos(3 * phase + np.radians(third_deg))
    for path, cubic in (("ip", c3), ("qp", c3 if c3_q is None else c3_q)):
        for index, level in enumerate(model_bench.curve_levels()):
            tone = c1 * level + cubic * level ** 3
            wave = 1e-3 * carrier + tone * carrier + quadrature * level ** 3 * shifted
            wave += third * c1 * level * harmonic
            np.savetxt(folder / f"curve_{path}{index}.txt", np.column_stack([time, 0.4 + wave / 2, 0.4 - wave / 2]))


def test_path_hd3_known_answer(tmp_path):
    import model_bench

    # c3/c1 = -2 at 0.12 V is (1/4)(-2)(0.0144) = -0.0072, -42.85 dBc at 180 deg, whatever the feed
    write_curves(tmp_path, 0.75, -1.5)
    hd3 = model_bench.path_curves(tmp_path, 0.12)["hd3"]
    assert 20 * math.log10(abs(hd3)) == pytest.approx(-42.85, abs=0.01)
    assert abs(np.degrees(np.angle(hd3))) == pytest.approx(180, abs=0.2)

    # the same c3 lagging the fundamental by 90 deg gives the same size at -90 deg
    write_curves(tmp_path, 0.75, 0.0, quadrature=1.5)
    hd3 = model_bench.path_curves(tmp_path, 0.12)["hd3"]
    assert 20 * math.log10(abs(hd3)) == pytest.approx(-42.85, abs=0.01)
    assert np.degrees(np.angle(hd3)) == pytest.approx(-90, abs=0.2)


def test_path_hd3_is_the_mean_of_both_paths_in_either_order(tmp_path):
    import model_bench

    write_curves(tmp_path, 0.75, -1.5, c3_q=-0.5)
    first = model_bench.path_curves(tmp_path, 0.12)
    write_curves(tmp_path, 0.75, -0.5, c3_q=-1.5)
    second = model_bench.path_curves(tmp_path, 0.12)
    for result in (first, second):
        assert result["hd3"].real == pytest.approx(-0.0048, rel=1e-3)
        assert abs(result["hd3"].imag) < 1e-6
    assert first["hd3_paths"][0].real == pytest.approx(-0.0072, rel=1e-3)
    assert second["hd3_paths"][0].real == pytest.approx(-0.0024, rel=1e-3)


def test_path_third_image_ratio_known_answer(tmp_path):
    import model_bench

    write_curves(tmp_path, 0.75, -1.5, third=0.3, third_deg=20)
    ratio = model_bench.path_curves(tmp_path, 0.12)["third_ratio"]
    assert abs(ratio) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(ratio)) == pytest.approx(20, abs=0.1)

    # a late LO turns the third harmonic three times as far, which the ratio takes out
    write_curves(tmp_path, 0.75, -1.5, third=0.3, third_deg=-35, delay=80e-12)
    ratio = model_bench.path_curves(tmp_path, 0.12)["third_ratio"]
    assert np.degrees(np.angle(ratio)) == pytest.approx(-35, abs=0.1)


def test_path_hd3_refuses_a_missing_run(tmp_path):
    import model_bench

    write_curves(tmp_path, 0.75, -1.5)
    (tmp_path / "curve_qp3.txt").unlink()
    with pytest.raises(Exception):
        model_bench.path_curves(tmp_path, 0.12)


def test_model_counter_im3_takes_the_path_hd3_in_place_of_the_follower():
    import model_bench

    tables = sweep_tables(0.05, 0.0, follower_c3=-0.4)
    result = model_bench.counter_im3(tables, 0.1, 0.12, {"hd3": 1e-3 + 0j, "third_ratio": 1 / 3})
    assert result["cim3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert result["static_dbc"] == pytest.approx(-68.70, abs=0.02)


def test_model_counter_im3_adds_the_path_at_its_phase():
    import model_bench

    # g3/g1 = -4 at 0.1 V on quarter pulses is -0.01; a path HD3 of +0.004 leaves 0.006 (-44.44
    # dBc), -0.004 makes 0.014 (-37.08 dBc), and the bound takes 0.014 for either sign
    tables = sweep_tables(0.05, -0.2)
    against = model_bench.counter_im3(tables, 0.1, 0.12, {"hd3": 0.004 + 0j, "third_ratio": 1 / 3})
    along = model_bench.counter_im3(tables, 0.1, 0.12, {"hd3": -0.004 + 0j, "third_ratio": 1 / 3})
    assert against["cim3_dbc"] == pytest.approx(-44.44, abs=0.01)
    assert along["cim3_dbc"] == pytest.approx(-37.08, abs=0.01)
    assert against["bound_dbc"] == pytest.approx(-37.08, abs=0.01)
    assert along["bound_dbc"] == pytest.approx(-37.08, abs=0.01)

    # the image turned by 90 deg turns the transconductor's term with it
    turned = model_bench.counter_im3(tables, 0.1, 0.12, {"hd3": 0.01j, "third_ratio": 1j / 3})
    assert turned["cim3_dbc"] == -math.inf or turned["cim3_dbc"] < -150


def test_chain_deck_keeps_added_lines(tmp_path, monkeypatch):
    import harness
    import model_bench

    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "chain.sp").write_text(
        "Chain title\n.include spice/recqmod.spice\n.param duty=0.5\n.save v(vdet)\n"
        ".control\nmeas tran lo_edge when v(lo0)=0.9 rise=1\necho \"lo_edge = $&lo_edge\"\n.endc\n.end\n\n")
    monkeypatch.setattr(harness, "ROOT", root)

    class Corner:
        header = Path("/corner/header.spice")
        netlist = Path("/corner/netlist.spice")

    lines = model_bench.chain_deck(Corner()).splitlines()
    assert lines[0] == "Chain title"
    assert lines[1:4] == [".include /corner/header.spice", ".include /corner/netlist.spice",
                          f".include {root / 'spice' / 'recqmod.spice'}"]
    assert ".param duty=0.5" in lines and ".save v(vdet)" in lines
    assert "meas tran lo_edge when v(lo0)=0.9 rise=1" in lines
    assert ".include spice/recqmod.spice" not in lines

    # the schedule goes last, ahead of the one .end
    assert lines[-2:] == [f".param ton={model_bench.REFERENCE_TONE_START} twin={model_bench.REFERENCE_WINDOW_START}",
                          ".end"]
    assert model_bench.chain_deck(Corner(), reference=True).splitlines()[-2:] == [".param reference=1", ".end"]
    assert lines.count(".end") == 1

    (root / "benches" / "chain.sp").write_text("Chain title\n.include other.spice\n.end\n")
    with pytest.raises(harness.BenchError):
        model_bench.chain_deck(Corner())
    (root / "benches" / "chain.sp").write_text("Chain title\n.include spice/recqmod.spice\n.param duty=0.5\n")
    with pytest.raises(harness.BenchError):
        model_bench.chain_deck(Corner())


def test_reference_setting_reads_zero_or_one():
    import harness
    import model_bench

    assert model_bench.reference_setting({}) is False
    assert model_bench.reference_setting({"SIGNOFF_REFERENCE": "0.0"}) is False
    assert model_bench.reference_setting({"SIGNOFF_REFERENCE": "1.0"}) is True
    for text in ("2", "yes", ""):
        with pytest.raises(harness.BenchError):
            model_bench.reference_setting({"SIGNOFF_REFERENCE": text})


def test_block_transients_take_the_step_control_of_the_setting():
    import model_bench

    reference = model_bench.path_curve_control(reference=True)
    new = model_bench.path_curve_control(reference=False)
    assert reference.count(" 0 4p") == 13 and "option klu" not in reference
    assert new.count(" 0 20p") == 13 and "option klu" in new and "option trtol=20" in new


def test_chain_figures_take_the_last_baseband_period(tmp_path):
    import model_bench

    time = np.arange(0, 482.86e-9, 2e-12)
    wanted = 0.3 * np.cos(2 * np.pi * (qmod.F_LO + qmod.F_BB) * time)
    counter = 0.003 * np.cos(2 * np.pi * (qmod.F_LO - 3 * qmod.F_BB) * time)
    # a start-up burst ahead of the last period must not count
    burst = np.where(time < 250e-9, 0.1 * np.cos(2 * np.pi * qmod.F_LO * time), 0.0)
    np.savetxt(tmp_path / "rfout.txt", np.column_stack([time, wanted + counter + burst]))
    figures = model_bench.chain_figures(tmp_path)
    assert figures["cim3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["wanted_dbm"] == pytest.approx(qmod.power_dbm(0.3), abs=0.01)
    assert figures["lo_leak_dbc"] < -80


def test_transconductor_counter_ratio_keeps_its_sign_and_scales_with_amplitude_squared():
    assert qmod.transconductor_counter_ratio(0.05, -0.01, 0.1) == pytest.approx(-5e-4)
    assert qmod.transconductor_counter_ratio(0.05, 0.01, 0.2) == pytest.approx(2e-3)
    turned = qmod.transconductor_counter_ratio(0.05, 0.01, 0.1, third_ratio=1j / 3)
    assert turned == pytest.approx(5e-4j)
