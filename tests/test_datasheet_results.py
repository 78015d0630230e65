import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_results as results  # noqa: E402

LOW = {"name": "pm", "figure": "loop.pm_deg", "min": 45, "unit": "deg"}
HIGH = {"name": "undershoot", "figure": "load_step.undershoot_mv", "max": 150, "unit": "mV"}
BAND = {"name": "accuracy", "figure": "dc.vout_v", "min": 1.164, "max": 1.236, "unit": "V"}


@pytest.mark.parametrize("numbers", [[60.0, 50.0], [50.0, 60.0]])
def test_worst_of_a_lower_limit_is_the_least(numbers):
    assert results.worst(LOW, numbers) == (50.0,)


@pytest.mark.parametrize("numbers", [[90.0, 130.0], [130.0, 90.0]])
def test_worst_of_an_upper_limit_is_the_greatest(numbers):
    assert results.worst(HIGH, numbers) == (130.0,)


def test_two_sided_row_gives_its_range():
    assert results.worst(BAND, [1.21, 1.18, 1.20]) == (1.18, 1.21)


def test_meets_on_both_sides():
    assert results.meets(BAND, [1.18, 1.21])
    assert not results.meets(BAND, [1.18, 1.24])
    assert not results.meets(LOW, [44.9])


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "phase_margin,tt iload=0,55.2,deg,schematic\n"
                    "phase_margin,tt iload=10m,64.0,deg,schematic\n"
                    'vout_mismatch,"ss_cold vdd=1.6, 3sigma of 30 samples",1.174,V,schematic\n')
    values = results.read_values(path)
    assert values["phase_margin"]["tt"] == [55.2, 64.0]
    assert values["vout_mismatch"]["ss_cold"] == [1.174]


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nphase_margin,tt,fifty,deg,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_row_without_values_fails():
    configurations = [("ponar", Path(__file__).resolve().parents[1] / "signoff" / "ponar.limits.toml",
                       Path(__file__).resolve().parents[1] / "signoff" / "ponar.toml", "OPEN", {}, "2026-12-24 06:54 UTC")]
    with pytest.raises(results.ResultsError):
        results.table(configurations)


def test_row_without_values_listed_as_pending_prints_as_not_measured():
    root = Path(__file__).resolve().parents[1]
    configurations = [("ponar", None, root / "signoff" / "ponar.toml", "OPEN", {}, "2026-12-26 02:00 UTC")]
    rows = results.rows_of(root / "signoff" / "ponar.toml")
    pending = {f"ponar:spec:{row['name']}" for row in rows}
    lines = results.table(configurations, pending)
    assert len(lines) == 2 + len(rows)
    assert all(line.endswith("| not measured, pending |") for line in lines[2:])


def test_pending_keys_are_first_words(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ponar:spec:line_step   missed, 167.8 mV\n\npsr_stretch  stretch row\n")
    assert results.pending_keys(path) == {"ponar:spec:line_step", "psr_stretch"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.pending_keys(tmp_path / "pending")


def test_counts_print_without_decimals():
    assert results.cell((0.0,), 3) == "0"
    assert results.cell((1.5,), 1) == "1.5"
    assert results.cell((1.2, 1.21), 4) == "1.2000 to 1.2100"


def test_whole_value_in_a_row_of_fractions_keeps_its_decimals():
    assert results.cell((54.0,), 1, whole=False) == "54.0"
