"""Written noise runs for the noise benches' tests: raw files of known densities by device."""

import math

NFET = "msky130_fd_pr__nfet_01v8"


def write_raw(path, frequencies, vectors):
    names = ["frequency", *vectors]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency}")
        lines += [f"\t{values[point]}" for values in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


def follower_amplitude(frequency):
    """A follower-side noise amplitude (V/rtHz) that falls with frequency, as flicker and the gate's
    filter make it."""
    return 3e-9 * math.sqrt(1 + 2e8 / frequency)


def write_run(folder, bench, devices, upper_scale=1.3):
    """The baseband, held and fold raw files of one noise run.

    devices maps a vector name to its amplitude (V/rtHz) at the lower held point; the upper point
    carries upper_scale times as much, so the worse side is the upper one unless the scale is below 1.
    """
    offset = bench.OFFSET
    f_lo = bench.F_LO_BAND
    write_raw(folder / "noise_baseband.raw", [offset], {
        "onoise_spectrum": [1e-8],
        "onoise_rip": [2e-9], "onoise_rip_thermal": [2e-9],
        "onoise_r.xdut.xfilter_i.xrp.r": [1e-9],
        f"onoise.m.xdut.xfollow.xfip.{NFET}": [5e-9],
    })
    held = {"onoise_spectrum": [1e-8, 1e-8]}
    for name, amplitude in devices.items():
        held[name] = [amplitude, upper_scale * amplitude]
    held["onoise_rip"] = [3e-9, 3e-9]
    write_raw(folder / "noise_held.raw", [f_lo - offset, f_lo + offset], held)
    for index, band in enumerate(bench.bands()):
        write_raw(folder / f"noise_fold{index}.raw", band, {
            "onoise_spectrum": [1e-8] * len(band),
            f"onoise.m.xdut.xfollow.xfip.{NFET}": [follower_amplitude(f) for f in band],
            f"onoise.m.xdut.xfollow.xfip.{NFET}.id": [follower_amplitude(f) for f in band],
            "onoise_rip": [9e-9] * len(band),
        })


LOW_DEVICES = {
    f"onoise.m.xdut.xfollow.xfip.{NFET}": 6e-9,
    f"onoise.m.xdut.xfollow.xfip.{NFET}.id": 6e-9,
    f"onoise.m.xdut.xmix.xp0.{NFET}": 1e-9,
    f"onoise.m.xdut.xgm.xm1a.{NFET}": 5e-9,
    "onoise_r.xdut.xtank.rp": 1.5e-9,
    "onoise_rload": 0.8e-9,
    f"onoise.m.xdut.xdet.xm1.{NFET}": 0.2e-9,
    f"onoise.m.xdut.xgmm.xm1.{NFET}": 0.1e-9,
}

WINDOWS = {"values": {"gain_i_mag": 0.78, "gain_q_mag": 0.76}, "k_i": 0.81, "k_q": 0.79}
VALUES = {"gain_bb": 0.74, "gain_rf": 2.2, "lo0_v": 1.8, "lo90_v": 0.0}
