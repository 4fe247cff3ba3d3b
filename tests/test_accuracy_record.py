from pathlib import Path

import pytest

import records

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def rows(table):
    return {tuple(cell.strip() for cell in line.strip("|").split("|")[:3]): line
            for line in table.splitlines()[2:]}


def test_change_is_ci_setting_minus_reference():
    table, _ = records.accuracy_table([CASES / "accuracy_spec"])
    line = rows(table)[("chain", "tt", "irr_dbc")]
    assert "| 69.06 | 67.5 | -1.56 | 1, outside |" in line
    line = rows(table)[("chain", "tt", "cim3_dbc")]
    assert "| -57.86 | -59.06 | -1.2 | 1.5 |" in line


def test_figures_past_their_tolerance_are_listed():
    _, outside = records.accuracy_table([CASES / "accuracy_spec"])
    assert outside == ["chain tt irr_dbc", "mismatch ss_cold sample 10 skew_deg"]


def test_wanted_power_tolerance_is_hundredths_of_a_db():
    table, _ = records.accuracy_table([CASES / "accuracy_spec"])
    assert rows(table)[("chain", "tt", "wanted_dbm")].endswith("| -0.041 | 0.05 |")


def test_repeated_names_are_numbered_and_samples_sorted():
    table, _ = records.accuracy_table([CASES / "accuracy_spec"])
    found = rows(table)
    assert "| 0.5 | 0.4 | -0.1 |  |" in found[("mismatch", "ss_cold sample 2", "offset_mv.2")]
    order = [key[1] for key in found if key[0] == "mismatch"]
    assert order.index("ss_cold sample 2") < order.index("ss_cold sample 10")


def test_a_run_without_its_pair_fails():
    module = records
    with pytest.raises(module.RecordError):
        module.accuracy_table([CASES / "accuracy_lonely"])


def test_a_non_finite_figure_fails():
    module = records
    with pytest.raises(module.RecordError):
        module.accuracy_table([CASES / "accuracy_garbled"])


def test_a_missing_folder_fails(tmp_path):
    module = records
    with pytest.raises(module.RecordError):
        module.accuracy_table([tmp_path / "spec"])


def test_a_deck_takes_its_post_script_figures_too():
    table, _ = records.accuracy_table([CASES / "accuracy_spec"])
    assert "| 7 | 7.25 | +0.25 | 1 |" in rows(table)[("chain", "tt", "lo_gap_on_deg")]
