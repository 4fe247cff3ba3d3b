import math

import harness
import noise_bench
from noise_cases import write_raw
import pytest

from model import fold

F_LO = fold.F_LO
OFFSET = 31e6
UPPER = F_LO + OFFSET
LOWER = F_LO - OFFSET


def white(frequency):
    return 2e-17


def baseband_only(frequency):
    return 3e-17 if frequency < F_LO else 0.0


def test_fundamental_of_pulse_pair():
    amplitude = 2 * abs(fold.differential_coefficient(1, 90))
    assert amplitude == pytest.approx(2 * math.sqrt(2) / math.pi, rel=1e-12)
    assert fold.differential_coefficient(3, 90) == pytest.approx(math.sqrt(2) / (3 * math.pi), rel=1e-12)
    assert fold.differential_coefficient(2, 90) == 0
    assert fold.differential_coefficient(-1, 90) == fold.differential_coefficient(1, 90)


@pytest.mark.parametrize("frequency", [LOWER, UPPER])
@pytest.mark.parametrize("harmonics", [1, 9, 31])
def test_white_density_gives_held_level(frequency, harmonics):
    held = fold.held_density(white, frequency)
    assert fold.fold_density(white, frequency, harmonics) == pytest.approx(held, rel=1e-12)


def test_baseband_density_gives_fundamental_alone():
    folded = fold.fold_density(baseband_only, UPPER, 9)
    fundamental = 2 * fold.differential_coefficient(1, 90) ** 2 * 3e-17
    assert folded == pytest.approx(fundamental, rel=1e-12)
    assert folded == pytest.approx(4 / math.pi ** 2 * 3e-17, rel=1e-12)


def test_factor_of_two():
    folded = fold.fold_density(baseband_only, LOWER, 9)
    assert folded / 3e-17 == pytest.approx(0.4053, abs=0.001)


def test_terms_reach_both_mirrors():
    upper = sorted(point for _, point in fold.fold_terms(UPPER, 3))
    lower = sorted(point for _, point in fold.fold_terms(LOWER, 3))
    assert upper == pytest.approx([31e6, 1369e6, 1431e6, 2831e6])
    assert lower == pytest.approx([31e6, 1369e6, 1431e6, 2769e6])
    assert fold.fold_offsets(OFFSET, 3) == [31e6, 1369e6, 1431e6, 2769e6, 2831e6]


def test_in_band_excess_folds_above_held():
    def falling(frequency):
        return 1e-17 * (2.0 if frequency < 100e6 else 0.5)
    folded = fold.fold_density(falling, UPPER, 9)
    assert fold.held_density(falling, UPPER) < folded < 2e-17


def test_narrow_pulses_carry_less():
    narrow = fold.fold_density(white, UPPER, 9, widths_deg=(80, 80))
    assert narrow == pytest.approx(2 * 80 / 180 * 2e-17, rel=1e-12)


def test_negative_density_fails():
    with pytest.raises(ValueError):
        fold.fold_density(lambda frequency: -1e-17, UPPER, 9)


def test_no_harmonics_fails():
    with pytest.raises(ValueError):
        fold.fold_density(white, UPPER, 0)
    with pytest.raises(ValueError):
        fold.fold_density(white, UPPER, 4)
    with pytest.raises(ValueError):
        fold.fold_density(white, UPPER, 9, widths_deg=())


def test_unmeasured_point_fails():
    density = fold.lookup({31e6: 1e-17, 1369e6: 1e-17})
    with pytest.raises(KeyError):
        fold.fold_density(density, UPPER, 1)
    with pytest.raises(ValueError):
        fold.lookup({})


def test_nan_density_fails():
    with pytest.raises(ValueError):
        fold.fold_density(lambda frequency: float("nan"), UPPER, 9)


# BENCH READER
def write_bands(folder, follower=3e-9, sink=4e-9):
    for index, band in enumerate(noise_bench.fold_bands()):
        write_raw(folder / f"noise_fold{index}.raw", band, {
            "onoise_spectrum": [1e-8] * len(band),
            "onoise.m.xdut.xfollow.xfip.msky130_fd_pr__nfet_01v8": [follower] * len(band),
            "onoise.m.xdut.xfollow.xfip.msky130_fd_pr__nfet_01v8.id": [follower] * len(band),
            "onoise.m.xdut.xfollow.xsip.msky130_fd_pr__nfet_01v8": [sink] * len(band),
            "onoise_rip": [9e-9] * len(band),
        })


def test_bench_reads_follower_group(tmp_path):
    write_bands(tmp_path)
    points = noise_bench.follower_density(tmp_path)
    assert points[31e6] == pytest.approx(3e-9 ** 2 + 4e-9 ** 2, rel=1e-9)
    assert len(points) == 2 * len(noise_bench.fold_bands())


def test_bench_fails_on_missing_band(tmp_path):
    write_bands(tmp_path)
    (tmp_path / "noise_fold2.raw").unlink()
    with pytest.raises(harness.BenchError):
        noise_bench.follower_density(tmp_path)


def test_bench_fails_on_wrong_frequencies(tmp_path):
    write_bands(tmp_path)
    write_raw(tmp_path / "noise_fold1.raw", [1e9, 2e9], {"onoise.m.xdut.xfollow.xfip.m": [1e-9, 1e-9]})
    with pytest.raises(harness.BenchError):
        noise_bench.follower_density(tmp_path)


def test_bench_fails_without_follower_noise(tmp_path):
    write_bands(tmp_path, follower=0.0, sink=0.0)
    with pytest.raises(harness.BenchError):
        noise_bench.follower_density(tmp_path)
