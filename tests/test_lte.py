import math

import numpy as np
import pytest

from model import lte

import harness
import lte_bench


# RECORD
def test_record_has_the_tones_and_an_empty_centre():
    record = lte.multitone(3)
    power = np.abs(np.fft.fft(record)) ** 2
    occupied = np.flatnonzero(power > 1e-6 * power.max())
    bins = np.where(occupied > lte.POINTS // 2, occupied - lte.POINTS, occupied)
    assert len(bins) == lte.SUBCARRIERS == 300
    assert sorted(bins) == list(range(-150, 0)) + list(range(1, 151))
    assert np.allclose(power[occupied], power[occupied][0])
    assert lte.SPACING * 150 == pytest.approx(lte.CHANNEL / 2)
    assert lte.tone_count(record) == 300


def test_tone_count_known_answer():
    assert lte.tone_count(tones({5: 1.0, -7: 1.0, 40: 1e-3})) == 3
    assert lte.tone_count(tones({5: 1.0, -7: 1.0, 40: 1e-7})) == 2
    with pytest.raises(lte.RecordError):
        lte.tone_count(np.zeros(16))


def test_record_lands_in_the_crest_window():
    seed, record = lte.find_record()
    assert 9.0 <= lte.crest_db(record) <= 10.0
    assert 0 <= seed < lte.SEEDS


def test_record_repeats_for_its_seed():
    assert np.array_equal(lte.multitone(11), lte.multitone(11))
    assert not np.allclose(lte.multitone(11), lte.multitone(12))
    first = lte.find_record()
    second = lte.find_record()
    assert first[0] == second[0]
    assert np.array_equal(first[1], second[1])


def test_search_fails_outside_its_seeds():
    with pytest.raises(lte.RecordError):
        lte.find_record(window_db=(20.0, 21.0), seeds=5)


def test_crest_known_answers():
    assert lte.crest_db(np.exp(2j * np.pi * np.arange(64) / 64)) == pytest.approx(0.0, abs=1e-9)
    assert lte.crest_db(np.array([1, 0, 0, 0])) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(lte.RecordError):
        lte.crest_db(np.zeros(8))


def test_scaling_sets_the_envelope_rms():
    record = lte.scaled(lte.multitone(2), 0.1414)
    assert math.sqrt(np.mean(np.abs(record) ** 2)) == pytest.approx(0.1414)


# ACLR
def tones(levels):
    """One period with a tone of the given power at each bin."""
    spectrum = np.zeros(lte.POINTS, dtype=complex)
    for index, power in levels.items():
        spectrum[index % lte.POINTS] = math.sqrt(power)
    return np.fft.ifft(spectrum) * lte.POINTS


def wanted_channel():
    return {k: 1.0 for k in list(range(-150, 0)) + list(range(1, 151))}


def test_aclr_known_level():
    # 300 unit tones against 0.3 (upper, -30 dBc) and 0.03 (lower, -40 dBc) near +/-5 MHz
    levels = wanted_channel()
    levels.update({334: 0.3, -334: 0.03})
    assert lte.aclr_dbc(tones(levels)) == pytest.approx(-30.0, abs=0.01)


def test_aclr_takes_the_worse_side_in_either_order():
    levels = wanted_channel()
    levels.update({334: 0.03, -334: 0.3})
    assert lte.aclr_dbc(tones(levels)) == pytest.approx(-30.0, abs=0.01)
    assert lte.worse_side(-40.0, -30.0) == -30.0
    assert lte.worse_side(-30.0, -40.0) == -30.0


def test_aclr_channel_edges():
    # 2.9 and 7.2 MHz lie in the adjacent channel, 2.5 and 7.5 MHz outside it
    wanted, lower, upper = lte.channel_powers(tones({10: 1.0, 193: 0.5, 480: 0.25, 167: 4.0, 500: 8.0}))
    assert wanted == pytest.approx(1.0 * lte.POINTS ** 2)
    assert upper == pytest.approx(0.75 * lte.POINTS ** 2)
    assert lower == pytest.approx(0.0, abs=1e-12 * lte.POINTS ** 2)


def test_aclr_refuses_bad_records():
    with pytest.raises(lte.RecordError):
        lte.aclr_dbc(np.zeros((4, 4)))
    with pytest.raises(lte.RecordError):
        lte.aclr_dbc(np.ones(8))
    with pytest.raises(lte.RecordError):
        lte.aclr_dbc(np.zeros(lte.POINTS))
    with pytest.raises(lte.RecordError):
        lte.aclr_dbc(tones({3: 1.0}), sample_rate=10e6)


# MODEL PATH
def test_pole_at_its_corner():
    bin_index = 100
    corner = bin_index * lte.SPACING
    record = np.cos(2 * np.pi * bin_index * np.arange(lte.POINTS) / lte.POINTS) + 0j
    filtered = lte.pole(record, lte.SAMPLE_RATE, corner)
    assert np.abs(filtered.real).max() == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert np.abs(filtered.imag).max() < 1e-12
    with pytest.raises(lte.RecordError):
        lte.pole(record, lte.SAMPLE_RATE, 0.0)


def test_lookup_refuses_to_extrapolate():
    assert lte.lookup([0, 1, 2], [0, 10, 40], [0.5, 1.5], "t") == pytest.approx([5, 25])
    with pytest.raises(lte.RecordError):
        lte.lookup([0, 1, 2], [0, 10, 40], [2.5], "t")
    with pytest.raises(lte.RecordError):
        lte.lookup([2, 1, 0], [0, 10, 40], [1.0], "t")


def linear_blocks():
    axis = np.linspace(-1, 1, 201)
    return {
        "corner_hz": 10e6,
        "follower_in": axis, "follower_out": axis.copy(), "sink_vds": 0.3 + axis,
        "mixing_i": 1.0, "mixing_q": 1.0, "gate_ratio": 1.0,
        "gm_vd": axis, "gm_ip": 3e-3 + 0.02 * axis, "gm_in": 3e-3 - 0.02 * axis,
        "gm_dp": np.full_like(axis, 0.45), "gm_dn": np.full_like(axis, 0.45),
        "tank_dc": 1.8, "tank_per_amp": -100.0,
    }


def test_linear_path_known_answers():
    # constant envelope A: RF node peaks at 4A/3 with the third harmonic, fundamental current 0.04 A
    amplitude = 0.1
    result = lte.through_model(np.full(lte.POINTS, amplitude, dtype=complex), linear_blocks())
    assert result["rf_peak_v"] == pytest.approx(4 * amplitude / 3, rel=1e-6)
    assert result["gm_peak_a"] == pytest.approx(3e-3 + 0.02 * 4 * amplitude / 3, rel=1e-6)
    assert result["gm_bias_a"] == pytest.approx(3e-3)
    assert result["tank_swing_peak_v"] == pytest.approx(50 * 0.04 * amplitude, rel=1e-3)
    assert result["cascode_vds_max_v"] == pytest.approx(1.8 + 50 * 0.04 * amplitude - 0.45, rel=1e-4)
    assert result["sink_vds_min_v"] == pytest.approx(0.3 - amplitude / 2, rel=1e-9)
    assert result["aclr_dbc"] < -100


def test_path_picks_the_worse_side_of_each_pair():
    blocks = linear_blocks()
    blocks["gm_in"] = 2e-3 - 0.02 * blocks["gm_vd"]
    blocks["gm_dn"] = np.full_like(blocks["gm_vd"], 0.40)
    low = lte.through_model(np.full(lte.POINTS, 0.1, dtype=complex), blocks)
    blocks["gm_ip"], blocks["gm_in"] = 2e-3 + 0.02 * blocks["gm_vd"], 3e-3 - 0.02 * blocks["gm_vd"]
    blocks["gm_dp"], blocks["gm_dn"] = blocks["gm_dn"], blocks["gm_dp"]
    high = lte.through_model(np.full(lte.POINTS, 0.1, dtype=complex), blocks)
    assert low["gm_peak_a"] == pytest.approx(high["gm_peak_a"])
    assert low["cascode_vds_max_v"] == pytest.approx(high["cascode_vds_max_v"])
    assert low["cascode_vds_max_v"] == pytest.approx(1.8 + 0.2 - 0.40, rel=1e-4)


def test_path_fails_outside_the_tables():
    with pytest.raises(lte.RecordError):
        lte.through_model(np.full(lte.POINTS, 3.0, dtype=complex), linear_blocks())


# BENCH TABLES
def test_sweep_check():
    harness.check_sweep(np.linspace(-0.35, 0.35, 351), 0.35, 0.002, "follower")
    with pytest.raises(harness.BenchError):
        harness.check_sweep(np.linspace(-0.35, 0.30, 326), 0.35, 0.002, "follower")


def test_sink_geometry_from_the_schematic():
    size = harness.sink_geometry()
    assert size["l"] == 0.5 and size["nf"] > 1 and size["w"] > 0


# RECORDED TABLES
def records():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "doc" / "records.py"
    spec = importlib.util.spec_from_file_location("records", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ROWS = {"skew": {"name": "skew", "max": 2.5, "about": "Skew"},
        "irr": {"name": "irr", "min": 30, "about": "IRR"}}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_mismatch_summary_known_answer(tmp_path):
    module = records()
    values = module.read_values(write_values(tmp_path / "values.csv", [
        "skew,ss_cold sample 1,1.0,deg,schematic", "skew,ss_cold sample 2,2.0,deg,schematic",
        "skew,ss_cold sample 3,0.0,deg,schematic",
        "irr,ss_cold sample 1,40.0,dBc,schematic", "irr,ss_cold sample 2,35.0,dBc,schematic",
        "irr,ss_cold sample 3,45.0,dBc,schematic"]))
    skew, irr = module.summary(values, ROWS, names=("skew", "irr"))
    assert (skew["mean"], skew["sigma"], skew["worst"], skew["where"]) == (1.0, 1.0, 2.0, "ss_cold sample 2")
    assert skew["margin"] == pytest.approx(0.5)
    assert skew["sigmas"] == pytest.approx(1.5)
    assert (irr["worst"], irr["where"]) == (35.0, "ss_cold sample 2")
    assert irr["margin"] == pytest.approx(5.0)
    assert irr["sigmas"] == pytest.approx(2.0)


def test_worst_pick_in_either_order():
    module = records()
    low, high = (1.0, "a", "deg"), (2.0, "b", "deg")
    assert module.worst([low, high], ROWS["skew"]) == high
    assert module.worst([high, low], ROWS["skew"]) == high
    assert module.worst([low, high], ROWS["irr"]) == low
    assert module.worst([high, low], ROWS["irr"]) == low


def test_records_refuse_garbled_or_missing_input(tmp_path):
    module = records()
    with pytest.raises(module.RecordError):
        module.read_values(write_values(tmp_path / "bad.csv", ["skew,ss_cold sample 1,abc,deg,schematic"]))
    with pytest.raises(module.RecordError):
        module.read_values(write_values(tmp_path / "nan.csv", ["skew,ss_cold sample 1,nan,deg,schematic"]))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(module.RecordError):
        module.read_values(tmp_path / "other.csv")
    with pytest.raises(module.RecordError):
        module.summary({"skew": [(1.0, "x", "deg")]}, ROWS, names=("skew", "irr"))
    log = tmp_path / "command.log"
    log.write_text("aclr_dbc = -60.1\n")
    with pytest.raises(module.RecordError):
        module.read_figures(log)
    log.write_text("".join(f"{name} = 1.5\n" for name in module.LTE_FIGURES) + "aclr_dbc = 2\n")
    with pytest.raises(module.RecordError):
        module.read_figures(log)


def test_locked_rows_are_found():
    rows = records().limits()
    assert rows["lo_quadrature_skew"]["max"] == 2.5
    assert rows["mismatch_image_rejection"]["min"] == 30


def test_tone_counter_im3_matches_the_cubic():
    # g3/g1 = -0.4 at 0.1 V with the LO third at a third: (1/4)(0.4)(0.01) = -60 dBc
    vd = np.linspace(-1, 1, 2001)
    current = 0.05 * vd - 0.02 * vd ** 3
    cim3 = lte.tone_counter_im3_dbc(0.1, 1.0, vd, 3e-3 + current / 2, 3e-3 - current / 2)
    assert cim3 == pytest.approx(-60.0, abs=0.05)
    assert lte.tone_counter_im3_dbc(0.1, 2.0, vd, 3e-3 + current / 2, 3e-3 - current / 2) \
        == pytest.approx(-60.0 + 20 * math.log10(4), abs=0.2)


# TRANSIENT RECORD AND FIGURES
def test_transient_record_holds_sixteen_tones_near_the_crest():
    seed, record = lte.find_record(lte.TRANSIENT_CREST_DB, lte.TRANSIENT_SEEDS, lte.TRANSIENT_SUBCARRIERS)
    assert lte.tone_count(record) == 16
    assert 9.2 <= lte.crest_db(record) <= 9.6
    bins, phases = lte.tone_phases(seed, lte.TRANSIENT_SUBCARRIERS)
    assert list(bins) == [-8, -7, -6, -5, -4, -3, -2, -1, 1, 2, 3, 4, 5, 6, 7, 8]
    assert 8 * lte.TRANSIENT_SPACING < lte.CHANNEL / 2 < 9 * lte.TRANSIENT_SPACING
    assert lte_bench.LO_BIN * lte.TRANSIENT_SPACING == pytest.approx(700e6)


def test_envelope_source_rebuilds_the_record():
    seed, record = lte.find_record(lte.TRANSIENT_CREST_DB, lte.TRANSIENT_SEEDS, lte.TRANSIENT_SUBCARRIERS)
    bins, phases = lte.tone_phases(seed, lte.TRANSIENT_SUBCARRIERS)
    text = lte_bench.envelope_source("envi", "envi", bins, phases, 0.5, "cos")
    expression = text.split("=", 1)[1].replace("\n+", "")
    time = np.arange(len(record)) / (lte.TRANSIENT_SPACING * len(record))
    value = eval(expression, {"cos": np.cos, "sin": np.sin, "pi": np.pi, "time": time})
    assert np.allclose(value, 0.5 * record.real, atol=1e-6)
    quadrature = lte_bench.envelope_source("envq", "envq", bins, phases, 0.5, "sin")
    value = eval(quadrature.split("=", 1)[1].replace("\n+", ""),
                 {"cos": np.cos, "sin": np.sin, "pi": np.pi, "time": time})
    assert np.allclose(value, 0.5 * record.imag, atol=1e-6)


def rf_lines(levels, centre=2560, count=2600 + 64):
    tones = np.zeros(count, dtype=complex)
    for offset, power in levels.items():
        tones[centre + offset] = math.sqrt(power)
    return tones


def test_rf_aclr_known_level_and_worse_side():
    spacing = lte.TRANSIENT_SPACING
    wanted = {offset: 1.0 for offset in range(-8, 9) if offset}
    upper = {offset: 1e-3 for offset in range(11, 27)}
    lower = {-offset: 1e-4 for offset in range(11, 27)}
    # 16 adjacent lines at 1e-3 against 16 wanted lines at 1 is -30 dBc
    assert lte.rf_aclr_dbc(rf_lines({**wanted, **upper, **lower}), 2560, spacing) == pytest.approx(-30.0, abs=0.01)
    swapped = {-offset: power for offset, power in {**upper, **lower}.items()}
    assert lte.rf_aclr_dbc(rf_lines({**wanted, **swapped}), 2560, spacing) == pytest.approx(-30.0, abs=0.01)

    # lines just outside each channel do not count
    edges = {offset: 5.0 for offset in (9, 10, 27, -9, -10, -27)}
    assert lte.rf_aclr_dbc(rf_lines({**wanted, **edges}), 2560, spacing) == -math.inf


def test_rf_aclr_refuses_a_short_spectrum():
    with pytest.raises(lte.RecordError):
        lte.rf_aclr_dbc(np.ones(2570), 2560, lte.TRANSIENT_SPACING)
    with pytest.raises(lte.RecordError):
        lte.rf_aclr_dbc(np.zeros(2700), 2560, lte.TRANSIENT_SPACING)


def test_cutoff_share_known_answer():
    time = np.linspace(0, 1, 100001)
    current = 3e-3 * (1 + np.sin(2 * np.pi * time))
    # under a tenth of the bias where sin < -0.9
    share = lte.cutoff_fraction(time, current, 0.3e-3)
    assert share == pytest.approx((math.pi - 2 * math.asin(0.9)) / (2 * math.pi), abs=1e-3)
    assert lte.cutoff_fraction(time, current + 1e-3, 0.3e-3) == 0.0
    with pytest.raises(lte.RecordError):
        lte.cutoff_fraction(time[::-1], current, 0.3e-3)
    with pytest.raises(lte.RecordError):
        lte.cutoff_fraction(time, current[:-1], 0.3e-3)
