from pathlib import Path

import pytest

import records

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_duty_table_sorts_duties_and_corners():
    table = records.duty_table(CASES / "duty_values.csv").splitlines()
    assert table[0] == "| Clock duty (%) | ss_cold | tt |"
    assert table[2] == "| 48 | 29.0 | 30.5 |"
    assert table[3] == "| 50 | 55.7 | 63.8 |"
    assert len(table) == 4


def test_duty_table_reads_the_named_row_only():
    table = records.duty_table(CASES / "duty_values.csv", row="function").splitlines()
    assert table[-1] == "| 50 | 56.7 |"


def test_duty_table_refuses_a_garbled_value():
    module = records
    with pytest.raises(module.RecordError):
        module.duty_table(CASES / "duty_values_garbled.csv")


def test_duty_table_refuses_a_missing_corner():
    module = records
    with pytest.raises(module.RecordError):
        module.duty_table(CASES / "duty_values_gap.csv")


def test_duty_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        records.duty_table(tmp_path / "values.csv")
