# ==============================================================================
# test_characteristics.py  known answers for the datasheet table
# ==============================================================================

from pathlib import Path

import pytest

from nq.characteristics import read_rows, read_values, spread, table
from nq.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "characteristics"
ROWS = "tests/cases/characteristics/rows.toml"


def test_spread_picks_least_typical_and_greatest_in_either_order():
    found = [("tt", 12.5), ("slow", 10.0), ("fast", 14.0)]

    assert spread(found) == (10.0, 12.5, 14.0)
    assert spread(found[::-1]) == (10.0, 12.5, 14.0)


def test_typical_is_the_median_of_the_tt_samples_and_signs_are_kept():
    values = read_values(CASES / "values.csv")

    assert spread(values["error"]) == (-2.0, pytest.approx(0.3), 3.0)
    assert spread(values["gain"]) == (10.0, 12.5, 14.0)


def test_table_names_each_source_and_the_unmeasured_row():
    text = table(read_rows(ROWS), read_values(CASES / "values.csv"))
    lines = {line.split("  ")[0]: line.split() for line in text.splitlines() if line and not line.startswith("=")}

    assert lines["Gain"][1:5] == ["10", "12.5", "14", ">="]
    assert lines["Gain"][-1] == "model"
    assert lines["Centre error (stretch)"][-1] == "transistors"
    assert "not measured" in text.splitlines()[-2]


@pytest.mark.parametrize("name", ["garbled.csv", "headless.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(MeasurementError):
        read_values(CASES / name)
