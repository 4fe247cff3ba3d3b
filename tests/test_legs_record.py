from pathlib import Path

import pytest

import records

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

TABLE = [
    "| Row | Corner | -30 ps | 0 ps | 30 ps |",
    "|---|---|---|---|---|",
    "| image_rejection (dBc) | ss_cold | 28.4 | 61.8 | 27.9 |",
    "| image_rejection (dBc) | tt | 31.5 | 69.1 | 31.2 |",
    "| supply_power (mW) | tt | 39.08 | 39.1 | 39.12 |",
    "| wanted_power (dBm) | ss_cold | -7.43 | -7.44 | -7.46 |",
    "| wanted_power (dBm) | tt | -6.49 | -6.5 | -6.51 |",
]


# KNOWN TABLE
@pytest.mark.parametrize("name", ["legs_values.csv", "legs_values_reversed.csv"])
def test_legs_table_sorts_skews_rows_and_corners_in_either_order(name):
    assert records.legs_table(CASES / name).splitlines() == TABLE


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_legs_table_keeps_the_sign_of_the_skew():
    table = records.legs_table(CASES / "legs_values.csv").splitlines()
    header = cells(table[0])
    ss_cold = cells(table[2])
    assert ss_cold[header.index("-30 ps")] == "28.4"
    assert ss_cold[header.index("30 ps")] == "27.9"


def test_legs_subcommand_prints_the_table(capsys):
    records.main(["records.py", "legs", str(CASES / "legs_values.csv")])
    assert capsys.readouterr().out.splitlines() == TABLE


# BAD INPUT
@pytest.mark.parametrize("name", ["legs_values_garbled.csv", "legs_values_gap.csv", "legs_values_unnamed.csv",
                                  "legs_values_no_image.csv", "legs_values_twice.csv"])
def test_legs_table_refuses_a_bad_record(name):
    module = records
    with pytest.raises(module.RecordError):
        module.legs_table(CASES / name)


def test_legs_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        records.legs_table(tmp_path / "values.csv")


# MID-BAND SWEEP
def test_band_table_heads_each_column_with_its_lo_frequency():
    table = records.band_table(CASES / "band_values.csv").splitlines()
    assert table[0] == "| Row | Corner | 1750.0 MHz | 1979.7 MHz |"
    assert table[2] == "| wanted_power_mid (dBm) | tt | -6.8 | -7.9 |"
    assert table[3] == "| image_rejection_mid (dBc) | tt | 41.5 | 38.2 |"


def test_band_table_refuses_runs_without_a_clock_ratio():
    with pytest.raises(records.RecordError):
        records.band_table(CASES / "legs_values.csv")
