import numpy as np
import pytest

import dctest_bench as dctest
import harness

VDD = 1.8
STEP = 0.2e-9
HOLD = 160e-9
FIRST = 300e-9
GAIN = 0.95


def follower_outputs(weak=0.0):
    """OIP, OIN, OQP and OQN for the bench's differential DC, with OIP low by weak."""
    middle = 0.36
    return {"oip": middle + GAIN * dctest.DIFF_I / 2 - weak, "oin": middle - GAIN * dctest.DIFF_I / 2,
            "oqp": middle + GAIN * dctest.DIFF_Q / 2, "oqn": middle - GAIN * dctest.DIFF_Q / 2}


# Each state's RF node pair, as the switch map connects them
MAP = {"q0": ("oip", "oin"), "q1": ("oqn", "oqp"), "q2": ("oin", "oip"), "q3": ("oqp", "oqn")}


def record(order=("off", "q0", "q1", "q2", "q3"), hold=HOLD, weak=0.0, open_state=None, done=True):
    """A sampled test run: hold, LOEN and phase from the sequencer, the ATB pins from the switch map."""
    time = np.arange(0, FIRST + len(order) * hold + 100e-9, STEP)
    table = {name: np.zeros_like(time) for name in dctest.SIGNALS}
    table["time"] = time
    outputs = follower_outputs(weak)
    atbp = np.full_like(time, 0.36)
    atbn = np.full_like(time, 0.36)
    table["test"][:] = VDD
    table["rstb"][:] = VDD
    table["loen"][:] = VDD
    for index, name in enumerate(order):
        start = FIRST + index * hold
        inside = (time >= start) & (time < start + hold)
        table["hold"][inside] = VDD
        if name == "off":
            table["loen"][inside] = 0
            atbp[inside] = 0.36 - 0.6e6 * (time[inside] - start)
            atbn[inside] = 0.36 - 0.6e6 * (time[inside] - start)
            continue
        phase = int(name[1])
        table["phase1"][inside] = VDD * (phase >> 1)
        table["phase0"][inside] = VDD * (phase & 1)
        positive, negative = MAP[name]
        atbp[inside] = outputs[positive]
        atbn[inside] = outputs[negative]
        if name == open_state:
            atbp[inside] = outputs[positive] - 0.6e6 * (time[inside] - start)
    end = time >= FIRST + len(order) * hold
    table["test"][end] = 0
    table["done"][end] = VDD if done else 0
    table["atbp"] = atbp
    table["atbn"] = atbn
    return table


# KNOWN READINGS
def test_good_part_passes_with_the_expected_differences():
    figures, failures = dctest.judge(record(), VDD)
    assert failures == []
    assert figures["diff_i_mv"] == pytest.approx(2 * GAIN * dctest.DIFF_I * 1e3, abs=0.01)
    assert figures["diff_q_mv"] == pytest.approx(-2 * GAIN * dctest.DIFF_Q * 1e3, abs=0.01)
    assert figures["hold_min_ns"] == pytest.approx(160, abs=0.5)
    assert figures["off_drop_mv"] == pytest.approx(72, abs=1)


def test_weak_follower_fails_only_the_differential_reading():
    figures, failures = dctest.judge(record(weak=0.025), VDD)
    assert figures["diff_i_mv"] == pytest.approx((2 * GAIN * dctest.DIFF_I - 0.05) * 1e3, abs=0.01)
    assert len(failures) == 1
    assert failures[0].startswith("q0 - q2")


def test_open_switch_fails_in_its_own_state():
    _, failures = dctest.judge(record(open_state="q2"), VDD)
    assert any(failure.startswith("q2 atbp") for failure in failures)
    assert not any(failure.startswith(("q0 atbp", "q1", "q3")) for failure in failures)


def test_quarters_out_of_order_fail():
    _, failures = dctest.judge(record(order=("off", "q0", "q3", "q2", "q1")), VDD)
    assert failures == ["held states off q0 q3 q2 q1, not off q0 q1 q2 q3"]


def test_swapped_pins_fail_both_differences():
    table = record()
    table["atbp"], table["atbn"] = table["atbn"].copy(), table["atbp"].copy()
    _, failures = dctest.judge(table, VDD)
    assert sum(failure.startswith(("q0 - q2", "q1 - q3")) for failure in failures) == 2


def test_half_length_states_fail():
    figures, failures = dctest.judge(record(hold=80e-9), VDD)
    assert figures["hold_min_ns"] == pytest.approx(80, abs=0.5)
    assert any("held" in failure for failure in failures)


def test_outputs_left_in_test_mode_fail():
    _, failures = dctest.judge(record(done=False), VDD)
    assert failures == ["after done: done is not 1"]


# STATE ORDER
def test_states_are_named_by_loen_and_phase():
    names = [state[0] for state in dctest.held_states(record(), VDD)]
    assert names == ["off", "q0", "q1", "q2", "q3"]


def test_missing_state_fails():
    _, failures = dctest.judge(record(order=("off", "q0", "q1", "q2")), VDD)
    assert len(failures) == 1 and failures[0].startswith("held states")


def test_no_held_state_is_an_error():
    table = record()
    table["hold"][:] = 0
    with pytest.raises(harness.BenchError):
        dctest.judge(table, VDD)


def test_hold_high_at_the_end_is_an_error():
    table = record()
    table["hold"][-1] = VDD
    with pytest.raises(harness.BenchError):
        dctest.held_states(table, VDD)


# INPUT FILES
def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "dctest.txt"
    path.write_text("0 0.1 0.2 0 0 0 0 0 0 0 0\n1e-9 0.1 x 0 0 0 0 0 0 0 0\n")
    with pytest.raises(harness.BenchError):
        dctest.read_table(path)


def test_short_rows_fail(tmp_path):
    path = tmp_path / "dctest.txt"
    path.write_text("0 0.1 0.2 0 0\n")
    with pytest.raises(harness.BenchError):
        dctest.read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(harness.BenchError):
        dctest.read_table(tmp_path / "absent.txt")


# WORST PICKS
@pytest.mark.parametrize("held_pin", ["atbp", "atbn"])
def test_off_drop_takes_the_held_pin_either_way(held_pin):
    table = record()
    inside = (table["time"] >= FIRST) & (table["time"] < FIRST + HOLD)
    table[held_pin][inside] = 0.36
    figures, failures = dctest.judge(table, VDD)
    assert figures["off_drop_mv"] == pytest.approx(0, abs=0.01)
    assert len(failures) == 1 and failures[0].startswith("all-off: an RF node is held")


@pytest.mark.parametrize("low, high", [("q1", "q3"), ("q3", "q1")])
def test_level_extremes_come_from_either_state(low, high):
    table = record()
    for name, shift in ((low, -0.2), (high, 0.2)):
        index = ("off", "q0", "q1", "q2", "q3").index(name)
        inside = (table["time"] >= FIRST + index * HOLD) & (table["time"] < FIRST + (index + 1) * HOLD)
        table["atbp"][inside] += shift
        table["atbn"][inside] += shift
    figures, failures = dctest.judge(table, VDD)
    outputs = follower_outputs()
    assert figures["level_min_v"] == pytest.approx(min(outputs["oqp"], outputs["oqn"]) - 0.2, abs=1e-6)
    assert figures["level_max_v"] == pytest.approx(max(outputs["oqp"], outputs["oqn"]) + 0.2, abs=1e-6)
    assert len(failures) == 4


# LEVEL WINDOW
@pytest.mark.parametrize("shift", [-0.10, 0.10])
def test_levels_of_the_crossed_corners_pass(shift):
    table = record()
    table["atbp"] += shift
    table["atbn"] += shift
    _, failures = dctest.judge(table, VDD)
    assert failures == []


@pytest.mark.parametrize("shift, edge", [(-0.13, "low"), (0.13, "high")])
def test_levels_past_either_edge_fail_on_the_outer_pins(shift, edge):
    table = record()
    table["atbp"] += shift
    table["atbn"] += shift
    figures, failures = dctest.judge(table, VDD)
    assert len(failures) == 4
    assert all("outside the window" in failure for failure in failures)
    if edge == "low":
        assert figures["level_min_v"] < dctest.LEVEL_WINDOW[0] < figures["level_max_v"]
    else:
        assert figures["level_min_v"] < dctest.LEVEL_WINDOW[1] < figures["level_max_v"]


# STEP CONTROL
CASES = harness.ROOT / "tests" / "cases"


class FakeCorner:
    vdd = VDD


def deck_text(setting):
    return dctest.body(FakeCorner(), setting) + "\n.control\n" + dctest.control(setting) + "\n"


def test_reference_is_the_landed_deck():
    assert deck_text(dctest.REFERENCE) == (CASES / "dctest_reference_deck.sp").read_text()


def test_current_deck_clocks_the_sequencer_by_events():
    text = deck_text(dctest.CURRENT)
    assert "Vclock" not in text and "tclk" not in text
    assert f'input_file="{dctest.CLOCK_FILE}"' in text
    assert "Aclock [dclk] tester_clock" in text
    assert "set xtrtol=7\ntran 1e-09 1.15e-06 0 5e-09\n" in text
    assert ".option klu" in text


def test_sequencer_delay_stays_above_the_cap():
    assert dctest.CURRENT.sequencer_delay > dctest.CURRENT.max_step
    assert "sim_args=[\"test_sequencer.vvp\"] delay=6e-09" in deck_text(dctest.CURRENT)


@pytest.mark.parametrize("text, expected", [(None, "CURRENT"), ("0", "CURRENT"), ("0.0", "CURRENT"),
                                            ("1", "REFERENCE"), ("1.0", "REFERENCE")])
def test_reference_parameter_picks_the_setting(text, expected):
    environ = {} if text is None else {"SIGNOFF_REFERENCE": text}
    assert dctest.step_control(environ) is getattr(dctest, expected)


@pytest.mark.parametrize("text", ["2", "0.5", "yes", ""])
def test_other_reference_values_fail(text):
    with pytest.raises(harness.BenchError):
        dctest.step_control({"SIGNOFF_REFERENCE": text})


def test_clock_events_rise_at_each_half_period_and_fall_at_each_period():
    lines = dctest.clock_events(1.15e-6).splitlines()
    assert lines[:5] == ["0 0s", "1.000000e-08 1s", "2.000000e-08 0s", "3.000000e-08 1s", "4.000000e-08 0s"]
    assert lines[-2:] == ["1.130000e-06 1s", "1.140000e-06 0s"]
    assert len(lines) == 1 + 2 * 57


# EDGES FROM COARSE SAMPLES
def ramp(fine, name, time):
    """A control of the fine record with each of its steps spread over 1 ns."""
    values = fine[name]
    level = np.full_like(time, values[0])
    for index in np.nonzero(np.diff(values))[0] + 1:
        level += (values[index] - values[index - 1]) * np.clip((time - fine["time"][index]) / 1e-9 + 0.5, 0, 1)
    return level


def ramped_record(step, shift):
    """record() sampled every step, and at both ends of each ramp as ngspice's breakpoints put them."""
    fine = record()
    edges = np.unique(np.concatenate([fine["time"][1:][np.diff(fine[name]) != 0] for name in dctest.CONTROLS]))
    time = np.unique(np.concatenate([np.arange(0, fine["time"][-1], step) + shift, edges - 0.5e-9, edges + 0.5e-9]))
    time = time[time <= fine["time"][-1]]
    table = {name: np.interp(time, fine["time"], fine[name]) for name in dctest.SIGNALS}
    table.update({name: ramp(fine, name, time) for name in dctest.CONTROLS})
    table["time"] = time
    return table


# With no shift a sample falls where the two phase bits cross between q1 and q2.
@pytest.mark.parametrize("step, shift", [(5e-9, 0.0), (5e-9, 1.7e-9), (1e-9, 0.3e-9)])
def test_hold_times_do_not_follow_the_sampling(step, shift):
    states = dctest.held_states(ramped_record(step, shift), VDD)
    assert [state[0] for state in states] == ["off", "q0", "q1", "q2", "q3"]
    for _, start, end in states:
        assert end - start == pytest.approx(HOLD, abs=0.02e-9)


@pytest.mark.parametrize("early, late", [("phase0", "phase1"), ("phase1", "phase0")])
def test_edge_time_takes_the_later_control_either_way(early, late):
    table = {"time": np.array([0.0, 4e-9]), "hold": np.array([VDD, VDD]), "loen": np.array([VDD, VDD]),
             early: np.array([0.0, 2 * VDD]),  # crosses VDD / 2 at 1 ns
             late: np.array([1.25 * VDD, 0.25 * VDD])}  # at 3 ns
    assert dctest.edge_time(table, 1, VDD) == pytest.approx(3e-9)
