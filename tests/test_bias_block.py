import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias_block.sp"



def control_block():
    text = BENCH.read_text()
    block = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return "\n".join(line for line in block.splitlines() if not line.startswith("altermod"))


def pwl(name, node, time, value):
    points = " ".join(f"{t:.6e} {v:.9f}" for t, v in zip(time, value))
    return f"V{name} {node} 0 pwl({points})"


def startup(final, tau, time):
    return final * (1 - np.exp(-time / tau))


def stepped(time, before, after, peak, back, start=800e-9, rise=10e-9):
    """Level before, a ramp to peak over rise, a ramp back to after until back, then after."""
    value = np.full_like(time, after)
    value[time <= start] = before
    ramp = (time > start) & (time <= start + rise)
    value[ramp] = before + (peak - before) * (time[ramp] - start) / rise
    tail = (time > start + rise) & (time < back)
    value[tail] = peak + (after - peak) * (time[tail] - start - rise) / (back - start - rise)
    return value


STEADY = {"vdd": 1.8, "oip": 0.36, "oin": 0.34, "oqp": 0.37, "oqn": 0.33}


def run(tmp_path, waves, steady=STEADY):
    time = np.concatenate((np.arange(0, 800e-9, 0.5e-9), np.arange(800e-9, 1400.01e-9, 0.5e-9)))
    lines = ["Known waveforms for the bias block measures"]
    for node, shape in waves.items():
        lines.append(pwl(node, node, time, shape(time)))
    lines += [f"V{node} {node} 0 {level}" for node, level in steady.items()]
    lines += ["Viref iref 0 10u", "Igm 0 gm_node 3.2m", "Vgmp gm_node 0 0",
              "Vgmn gmn_node 0 0", "Rgmn gmn_node 0 1k",
              "Ifol 0 fol_node 10m", "Vfollow fol_node 0 0",
              control_block(), ".end"]
    deck = tmp_path / "known.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^([a-z_]+) = (\S+)", result.stdout, re.M)}
    return result, figures


def rising_vgm(time):
    start = startup(0.7, 20e-9, time)
    return np.where(time <= 800e-9, start, stepped(time, 0.7, 0.702, 0.703, 900e-9))


def falling_nbias(time):
    overshoot = np.interp(time, [0, 40e-9, 140e-9, 800e-9], [0, 0.7875, 0.75, 0.75])
    return np.where(time <= 800e-9, overshoot, stepped(time, 0.75, 0.745, 0.744, 905e-9, rise=5e-9))


def flat_after(final, tau):
    return lambda time: startup(final, tau, time)


KNOWN = {"vgm": rising_vgm, "nbias": falling_nbias,
         "vcas": flat_after(1.2, 30e-9), "vcmbb": flat_after(1.05, 5e-9)}


def test_known_start_up_times(tmp_path):
    _, figures = run(tmp_path, dict(KNOWN, vcas=lambda t: startup(1.2, 30e-9, t) + 0.01 * (t > 800e-9)))
    assert figures["vgm_start_ns"] == pytest.approx(20 * math.log(100), abs=0.5)
    assert figures["vcas_start_ns"] == pytest.approx(30 * math.log(100), abs=0.5)
    assert figures["vcmbb_start_ns"] == pytest.approx(5 * math.log(100), abs=0.5)
    # NBIAS settles from above: 5% over at 40 ns, 1% over at 120 ns
    assert figures["nbias_start_ns"] == pytest.approx(120, abs=0.5)


def test_known_step_responses_in_both_directions(tmp_path):
    _, figures = run(tmp_path, dict(KNOWN, vcas=lambda t: startup(1.2, 30e-9, t) + 0.01 * (t > 800e-9)))
    assert figures["vgm_step_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["vgm_overshoot_pct"] == pytest.approx(50, abs=0.5)
    assert figures["vgm_settle_ns"] == pytest.approx(98.2, abs=0.3)
    assert figures["nbias_step_mv"] == pytest.approx(-5.0, abs=0.01)
    assert figures["nbias_overshoot_pct"] == pytest.approx(20, abs=0.5)
    assert figures["nbias_settle_ns"] == pytest.approx(100, abs=0.3)
    assert figures["gm_current_ma"] == pytest.approx(3.2, rel=1e-3)
    assert figures["sink_current_ma"] == pytest.approx(2.5, rel=1e-3)
    assert figures["follower_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["pgm_vds_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["vcas_over_vgm_v"] == pytest.approx(0.5, abs=1e-4)
    assert figures["bench_failures"] == 0


def test_a_node_still_moving_at_the_step_fails(tmp_path):
    slow = lambda t: startup(0.7, 400e-9, t) + 0.002 * (t > 800e-9)
    _, figures = run(tmp_path, dict(KNOWN, vgm=slow))
    assert figures["bench_failures"] > 0


def test_a_missing_node_fails(tmp_path):
    waves = dict(KNOWN)
    del waves["nbias"]
    result, figures = run(tmp_path, waves)
    assert figures.get("bench_failures", 1) > 0 or result.returncode != 0 or "error" in result.stdout.lower()


def test_a_missing_follower_output_fails(tmp_path):
    steady = {node: level for node, level in STEADY.items() if node != "oqn"}
    result, figures = run(tmp_path, KNOWN, steady)
    assert figures.get("bench_failures", 1) > 0 or result.returncode != 0 or "error" in result.stdout.lower()
