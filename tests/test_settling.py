# ==============================================================================
# test_settling.py  known answers for the settling comparison
# ==============================================================================

from pathlib import Path

import pytest

from nq.measure import MeasurementError
from nq.settling import agreement_pct, read_outputs

CASES = Path(__file__).parent / "cases" / "settling"


def line(values):
    return {10625 + 25 * index: value for index, value in enumerate(values)}


def test_reads_the_outputs_by_frequency():
    outputs = read_outputs(CASES / "usual.log")
    assert len(outputs) == 7
    assert outputs[10625] == 84.478 and outputs[10775] == -92.225


def test_same_sweep_agrees_exactly():
    outputs = read_outputs(CASES / "usual.log")
    assert agreement_pct(outputs, dict(outputs)) == 0.0


@pytest.mark.parametrize("where", [0, 3, 6])
def test_one_point_off_anywhere(where):
    settled = line([90, 60, 30, 0, -30, -60, -90])
    usual = dict(settled)
    usual[10625 + 25 * where] += 0.36
    assert agreement_pct(usual, settled) == pytest.approx(0.2, rel=1e-9)


def test_difference_is_read_against_the_settled_span():
    settled = line([90, 60, 30, 0, -30, -60, -90])
    doubled = line([180, 120, 60, 0, -60, -120, -180])
    assert agreement_pct(settled, doubled) == pytest.approx(25.0, rel=1e-9)
    assert agreement_pct(doubled, settled) == pytest.approx(50.0, rel=1e-9)


def test_sign_of_the_difference_does_not_matter():
    settled = line([90, 60, 30, 0, -30, -60, -90])
    low, high = dict(settled), dict(settled)
    low[10700] -= 0.18
    high[10700] += 0.18
    assert agreement_pct(low, settled) == pytest.approx(agreement_pct(high, settled), rel=1e-12)


@pytest.mark.parametrize("name", ["garbled", "two_points", "absent"])
def test_garbled_or_missing_output_fails(name):
    with pytest.raises(MeasurementError):
        read_outputs(CASES / f"{name}.log")


def test_missing_frequency_fails():
    settled = line([90, 60, 30, 0, -30, -60, -90])
    usual = dict(settled)
    del usual[10700]
    with pytest.raises(MeasurementError):
        agreement_pct(usual, settled)


def test_flat_settled_sweep_fails():
    with pytest.raises(MeasurementError):
        agreement_pct(line([1, 1, 1]), line([1, 1, 1]))
