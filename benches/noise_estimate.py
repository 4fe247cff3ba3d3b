"""The output-noise estimate that the noise benches share: fold points, .noise plot reading and
the combination of the baseband and held runs (see benches/noise_bench.py)."""

import math

from model import fold, qmod

import harness

FOLD_HARMONICS = 9

# Contributor groups by instance path, first match wins
GROUPS = (
    ("sources", ("onoise_rip", "onoise_rin", "onoise_rqp", "onoise_rqn")),
    ("filter", (".xfilter_",)),
    ("followers", (".xfollow.", ".xdut.xdip.", ".xdut.xdin.", ".xdut.xdqp.", ".xdut.xdqn.")),
    ("switches", (".xmix.",)),
    ("transconductor", (".xgm.",)),
    ("tank", (".xtank.",)),
    ("balun", (".xbalun.", "onoise_rload")),
    ("detector", (".xdet.",)),
    ("bias", (".xbias.",)),
    ("lo", (".xdiv.", ".xgate.")),
    ("atb", (".xatb.", "onoise_ratb")),
)


def fold_bands(offset=qmod.NOISE_OFFSET, f_lo=qmod.F_LO):
    """The follower-side points of the fold, the offset and then pairs about 2m f_LO.

    Every band has two points, because a one-point .noise leaves no integrated-noise plot and
    'setplot previous' would then reach the plot before it.
    """
    points = fold.fold_offsets(offset, FOLD_HARMONICS, f_lo)
    bands = [[points[0], points[0] + 1e3]] + [points[index:index + 2] for index in range(1, len(points), 2)]
    bands.append([f_lo - offset, f_lo + offset])
    return bands


def fold_control(offset=qmod.NOISE_OFFSET, f_lo=qmod.F_LO):
    """Follower outputs of the I pair with LO0 held, so the RF node loads them as in use."""
    lines = []
    for index, band in enumerate(fold_bands(offset, f_lo)):
        lines += [
            f"noise v(xdut.oip, xdut.oin) vacip lin 2 {band[0]} {band[1]} 1",
            "setplot previous",
            f"write noise_fold{index}.raw all",
        ]
    return lines


def check_frequencies(table, expected):
    """ngspice numbers its noise plots itself, so each raw file must hold the points asked for."""
    found = table.get("frequency", [])
    if len(found) != len(expected) or any(abs(f - e) > 1 for f, e in zip(found, expected)):
        raise harness.BenchError(f"noise plot holds {found}, expected {expected}")


def device_totals(names):
    """Contribution vectors that are device totals, not a component of another vector.

    ngspice names MOSFET parts onoise.m.PATH.id, .1overf and so on, and resistor and diode parts
    onoise_r.PATH_thermal, _1overf, _rs, next to each device's own total.
    """
    contributions = [name for name in names
                     if (name.startswith("onoise_") or name.startswith("onoise.")) and name != "onoise_spectrum"]
    present = set(contributions)
    totals = []
    for name in contributions:
        parent = any(name[:cut] in present for cut in range(len(name)) if name[cut] in "._" and cut > 7)
        if not parent:
            totals.append(name)
    return totals


def group_densities(table, index, groups=GROUPS):
    """Output noise density (V^2/Hz) of every contributor group at one frequency point."""
    totals = {name: 0.0 for name, _ in groups}
    totals["other"] = 0.0
    for vector in device_totals(table):
        density = table[vector][index] ** 2
        for name, keys in groups:
            if any(key in vector for key in keys):
                totals[name] += density
                break
        else:
            totals["other"] += density
    return totals


def follower_density(folder, offset=qmod.NOISE_OFFSET, f_lo=qmod.F_LO):
    """Followers and sinks at the I follower outputs, {frequency: V^2/Hz}, every band checked."""
    points = {}
    for index, band in enumerate(fold_bands(offset, f_lo)):
        table = harness.read_raw(folder / f"noise_fold{index}.raw")
        check_frequencies(table, band)
        for point, frequency in enumerate(band):
            points[frequency] = group_densities(table, point)["followers"]
    if any(value <= 0 for value in points.values()):
        raise harness.BenchError(f"no follower noise at some fold point: {points}")
    return points


def estimate(folder, values, windows, groups=GROUPS, offset=qmod.NOISE_OFFSET, f_lo=qmod.F_LO):
    """The printed figures, in order, from the noise run's values and raw files and the path gains."""
    lower = f_lo - offset
    upper = f_lo + offset
    amplitude = qmod.SOURCE_PEAK_DIFF * values["gain_bb"]
    rolloff = (windows["values"]["gain_i_mag"] + windows["values"]["gain_q_mag"]) / 2
    wanted = (qmod.SOURCE_PEAK_DIFF * rolloff * (windows["k_i"] + windows["k_q"]) / 2
              * values["gain_rf"])

    baseband = harness.read_raw(folder / "noise_baseband.raw")
    check_frequencies(baseband, [offset])
    resistor = group_densities(baseband, 0, groups)
    resistor_density = resistor["sources"] + resistor["filter"]
    baseband_dbc = qmod.baseband_noise_dbc_hz(resistor_density, amplitude)

    held = harness.read_raw(folder / "noise_held.raw")
    check_frequencies(held, [lower, upper])
    sides = []
    for index in (0, 1):
        densities = group_densities(held, index, groups)
        densities.pop("sources")
        densities.pop("filter")
        contributions = {name: qmod.output_noise_dbc_hz(density, wanted)
                         for name, density in densities.items() if density > 0}
        total = qmod.combine_dbc(baseband_dbc, *contributions.values())
        sides.append((total, contributions))
    _, contributions = sides[0] if sides[0][0] >= sides[1][0] else sides[1]

    # FOLD CROSS-CHECK
    points = follower_density(folder, offset, f_lo)
    density = fold.lookup(points)
    folded = []
    for (_, side), frequency in zip(sides, (lower, upper)):
        ratio = (fold.fold_density(density, frequency, FOLD_HARMONICS, f_lo=f_lo)
                 / fold.held_density(density, frequency))
        followers = side["followers"] + 10 * math.log10(ratio)
        others = [value for name, value in side.items() if name != "followers"]
        folded.append((followers, qmod.combine_dbc(baseband_dbc, followers, *others), ratio))
    fold_followers, _, fold_ratio = max(folded, key=lambda item: item[0])

    return [
        ("noise_dbc_hz", qmod.worse_side(sides[0][0], sides[1][0])),
        ("noise_lower_dbc_hz", sides[0][0]),
        ("noise_upper_dbc_hz", sides[1][0]),
        ("noise_sources_filter_dbc_hz", baseband_dbc),
        *[(f"noise_{name}_dbc_hz", value) for name, value in sorted(contributions.items())],
        ("noise_wanted_dbm", qmod.power_dbm(wanted)),
        ("noise_followers_fold_dbc_hz", fold_followers),
        ("noise_fold_over_held_db", 10 * math.log10(fold_ratio)),
        ("noise_fold_total_dbc_hz", qmod.worse_side(folded[0][1], folded[1][1])),
        (f"noise_follower_{offset / 1e6:.0f}mhz_over_held_db",
         10 * math.log10(points[offset] / max(points[lower], points[upper]))),
    ]
