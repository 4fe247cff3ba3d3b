import numpy as np
import pytest

import harness
import noise_bench
import pathgain
from model import lo, qmod

RAW = """Title: test
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise_rip	voltage
	2	onoise_rip_thermal	voltage
	3	onoise.m.xdut.xgm.xm1a.msky130_fd_pr__nfet_01v8	voltage
	4	onoise.m.xdut.xgm.xm1a.msky130_fd_pr__nfet_01v8.id	voltage
	5	onoise_d.xdut.xfollow.xdip.dsky130_fd_pr__model__parasitic__diode_pw2dn_rs	voltage
	6	onoise_spectrum	voltage
Values:
 0	6.69e8
	1e-9
	1e-9
	2e-9
	1.5e-9
	3e-9
	9e-9

 1	7.31e8
	1e-9
	1e-9
	4e-9
	3e-9
	3e-9
	9e-9
"""


def test_read_values_takes_each_name_once():
    text = "gain_bb = 0.75\nnoise\ngain_rf = 2.5e-1\n"
    assert harness.read_values(text, ["gain_bb", "gain_rf"]) == {"gain_bb": 0.75, "gain_rf": 0.25}


def test_read_values_fails_on_missing_name():
    with pytest.raises(harness.BenchError):
        harness.read_values("gain_bb = 0.75\n", ["gain_bb", "gain_rf"])


def test_read_values_fails_on_repeated_name():
    with pytest.raises(harness.BenchError):
        harness.read_values("gain_bb = 0.75\ngain_bb = 0.7\n", ["gain_bb"])


def test_read_values_fails_on_garbled_number():
    with pytest.raises(harness.BenchError):
        harness.read_values("gain_bb = 0.7.5\n", ["gain_bb"])


def test_raw_file_and_noise_groups(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    table = harness.read_raw(path)
    assert table["onoise_rip"] == [1e-9, 1e-9]
    lower = noise_bench.group_densities(table, 0)
    upper = noise_bench.group_densities(table, 1)
    assert lower["sources"] == pytest.approx(1e-18)
    assert lower["transconductor"] == pytest.approx(4e-18)
    assert upper["transconductor"] == pytest.approx(16e-18)
    assert lower["followers"] == pytest.approx(9e-18)
    assert sum(lower.values()) == pytest.approx(14e-18)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW[: RAW.index(" 1\t7.31e8")])
    with pytest.raises(harness.BenchError):
        harness.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(harness.BenchError):
        harness.read_raw(tmp_path / "absent.raw")


def test_op_file_with_an_lo_node_high_fails(tmp_path):
    path = tmp_path / "pathgain.log"
    path.write_text("lo0_v = 1.2e-3\nlo90_v = 0.9\nlo180_v = 0\nlo270_v = 0\n")
    values = harness.read_values(path.read_text(), ["lo0_v", "lo90_v", "lo180_v", "lo270_v"])
    with pytest.raises(lo.WaveformError):
        lo.check_lo_off([values[name] for name in ("lo0_v", "lo90_v", "lo180_v", "lo270_v")])


def rf_node(amplitude, phase_deg, step=1e-12):
    time = np.arange(0, 25e-9, step)
    return time, amplitude * np.cos(2 * np.pi * qmod.F_LO * time + np.radians(phase_deg))


def test_fundamental_known_answer():
    time, value = rf_node(0.054, 30)
    result = pathgain.fundamental(time, value, pathgain.WINDOW_START)
    assert abs(result) == pytest.approx(0.054, rel=1e-3)
    assert np.degrees(np.angle(result)) == pytest.approx(30, abs=0.1)


def test_path_errors_gain_and_phase():
    values = {"gain_i_mag": 0.75, "gain_q_mag": 0.75, "gain_i_deg": -40.0, "gain_q_deg": -40.3}
    responses = {"i": 0.9 * np.exp(1j * np.radians(10)), "q": 0.88 * np.exp(1j * np.radians(100.5))}
    ratio, phase, k_i, k_q = pathgain.path_errors(values, responses)
    assert ratio == pytest.approx(0.9 / 0.88)
    assert phase == pytest.approx(0.5 - 0.3)
    assert (k_i, k_q) == pytest.approx((0.9, 0.88))


def test_path_errors_swapped_paths_invert_the_ratio():
    values = {"gain_i_mag": 0.75, "gain_q_mag": 0.75, "gain_i_deg": 0.0, "gain_q_deg": 0.0}
    responses = {"i": 0.88 + 0j, "q": 0.9j}
    ratio, phase, _, _ = pathgain.path_errors(values, responses)
    assert ratio == pytest.approx(0.88 / 0.9)
    assert phase == pytest.approx(0.0, abs=1e-9)


def test_corner_without_signoff_environment_fails():
    with pytest.raises(harness.BenchError):
        harness.Corner({})


# BLOCK TABLE SWEEPS
def write_sweeps(folder, sweeps):
    side = np.arange(-sweeps.follower_span, sweeps.follower_span + sweeps.follower_step / 2, sweeps.follower_step)
    np.savetxt(folder / "follower.txt", np.column_stack([side, 0.35 + 0.98 * side, 0.3 + 0 * side]))
    gate = np.arange(-sweeps.gate_span, sweeps.gate_span + sweeps.gate_step / 2, sweeps.gate_step)
    current = 3e-3 + 0.05 * gate / 2
    table = [gate, current, 6e-3 - current, 0.4 + 0 * gate, 0.4 + 0 * gate]
    np.savetxt(folder / "gm.txt", np.column_stack(table + [gate / 2]))
    for level in ("high", "low"):
        np.savetxt(folder / f"gm_{level}.txt", np.column_stack(table))


BLOCK_VALUES = {name: 0.0 for name in harness.OP_NAMES + harness.AC_NAMES + harness.CM_NAMES}
BLOCK_VALUES.update({"lo0_v": 1.8, "gate_re": 0.92})


def test_fit_sweeps_read_back_on_their_own_grid(tmp_path):
    write_sweeps(tmp_path, harness.FIT_SWEEPS)
    tables = harness.read_blocks(tmp_path, BLOCK_VALUES, 1.8, harness.FIT_SWEEPS)
    assert len(tables["gm_vd"]) == 51 and len(tables["follower_in"]) == 61
    assert tables["gate"] == pytest.approx(0.92)

    # a table read against the other set's grid fails
    with pytest.raises(harness.BenchError):
        harness.read_blocks(tmp_path, BLOCK_VALUES, 1.8, harness.FULL_SWEEPS)


def test_fit_sweeps_sit_on_the_full_grid():
    full, fit = harness.FULL_SWEEPS, harness.FIT_SWEEPS
    for span, step, full_span, full_step in ((fit.gate_span, fit.gate_step, full.gate_span, full.gate_step),
                                            (fit.follower_span, fit.follower_step, full.follower_span,
                                             full.follower_step)):
        assert (full_span - span) / full_step == pytest.approx(round((full_span - span) / full_step))
        assert step / full_step == pytest.approx(round(step / full_step))
    control = harness.tables_control(harness.FIT_SWEEPS)
    assert control.count("dc vgmdiff -0.3 0.3 0.012") == 3
    assert "dc vacip -0.18 0.18 0.006" in control


# CHAIN RECORD
def test_chain_record_must_end_with_the_windows(tmp_path):
    import chain_post

    time = np.linspace(0, chain_post.LOW.run_end + 3e-12, 2000)
    chain_post.check_run_end(time)
    with pytest.raises(lo.WaveformError):
        chain_post.check_run_end(time[time < chain_post.LOW.run_end - 1e-9])
    with pytest.raises(lo.WaveformError):
        chain_post.check_run_end(np.linspace(0, chain_post.LOW.run_end + 100e-9, 2000))

