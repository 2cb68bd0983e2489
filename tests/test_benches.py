# ==============================================================================
# test_benches.py  known answers for the trim runs and centre errors
# ==============================================================================

import pytest

from nq import benches, macro, trim
from nq.macro import Step
from nq.measure import MeasurementError


class FakeRuns:
    """Stands in for macro.run_staircase with a straight law in the code."""

    def __init__(self, volts_of):
        self.volts_of = volts_of
        self.calls = []

    def __call__(self, header, netlist, folder, name, conditions, steps, amp=0.010, probe_steps=(),
                 freq_step=macro.FREQ_STEP):
        self.calls.append((name, conditions, list(steps)))
        volts = [self.volts_of(step) for step in steps]
        return macro.Staircase(list(steps), volts, 210.0, [0.3] * len(steps), {})


def plant(step):
    # 1.1 mV a kHz, 1.3 kHz a code, zero at code 17
    return 1.1e-3 * ((step.freq_hz - macro.CENTRE_HZ) / 1e3 + 1.3 * (step.code - 17))


# ------------------------------------------------------------------------------
# Centre errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("volts, error, untrimmed", [
    ((+0.004, -0.021, +0.008), +4.0, +8.0),    # falling slope, output above zero: zero above 10.700 MHz
    ((-0.004, -0.029, +0.004), -4.0, +4.0),
    ((+0.004, +0.029, -0.008), -4.0, +8.0),    # rising slope swaps the sign
    ((+0.008, -0.017, +0.016), +8.0, +16.0),   # twice the output, twice the error
])
def test_centre_errors_from_three_steps(volts, error, untrimmed):
    found, before, slope = benches.centre_errors(volts)
    assert found == pytest.approx(error, rel=1e-9)
    assert before == pytest.approx(untrimmed, rel=1e-9)
    assert slope == pytest.approx((volts[1] - volts[0]) / 25.0, rel=1e-9)


def test_flat_output_fails():
    with pytest.raises(MeasurementError):
        benches.centre_errors((0.004, 0.004, 0.002))


def test_missing_step_fails():
    with pytest.raises(ValueError):
        benches.centre_errors((0.004, -0.021))


def test_centre_steps_trimmed_then_nominal():
    assert benches.centre_steps(9) == [Step(10.700e6, 9), Step(10.725e6, 9), Step(10.700e6, 15)]


# ------------------------------------------------------------------------------
# Trim runs
# ------------------------------------------------------------------------------

def test_trim_runs_share_the_first_two_codes(monkeypatch):
    fake = FakeRuns(plant)
    monkeypatch.setattr(macro, "run_staircase", fake)
    corner = macro.Conditions(vdd=1.62, temp=-20.0)
    runs = benches.TrimRuns("", "cells.spice", ".", corner, benches.centre_steps)
    found = trim.search(runs)

    names = [call[0] for call in fake.calls]
    assert names == ["trim_first", "trim_confirm"]
    assert fake.calls[0][2] == [Step(10.700e6, 15), Step(10.700e6, 23)]
    assert all(call[1] == benches.TRIM_CONDITIONS for call in fake.calls)
    assert found.code == 17 and found.residual == pytest.approx(0.0, abs=1e-12)
    assert runs.corner_run is None


def test_corner_run_serves_as_confirmation_at_trim_conditions(monkeypatch):
    fake = FakeRuns(plant)
    monkeypatch.setattr(macro, "run_staircase", fake)
    runs = benches.TrimRuns("", "cells.spice", ".", benches.TRIM_CONDITIONS, benches.centre_steps)
    found = trim.search(runs)

    assert [call[0] for call in fake.calls] == ["trim_first", "corner"]
    assert fake.calls[1][2] == benches.centre_steps(found.code)
    assert runs.corner_run.volts[0] == found.residual


def test_sweep_never_shares_the_confirmation(monkeypatch):
    fake = FakeRuns(plant)
    monkeypatch.setattr(macro, "run_staircase", fake)
    runs = benches.TrimRuns("", "cells.spice", ".", benches.TRIM_CONDITIONS, None)
    trim.search(runs)
    assert [call[0] for call in fake.calls] == ["trim_first", "trim_confirm"]


# ------------------------------------------------------------------------------
# Fixed code for the settling check
# ------------------------------------------------------------------------------

def test_no_fixed_code_by_default(monkeypatch):
    monkeypatch.delenv("NQ_TRIM_CODE", raising=False)
    assert benches.fixed_code() is None


def test_fixed_code_is_read(monkeypatch):
    monkeypatch.setenv("NQ_TRIM_CODE", "7")
    assert benches.fixed_code() == 7


@pytest.mark.parametrize("text", ["seven", "7.5", "32", "-1", ""])
def test_garbled_fixed_code_fails(monkeypatch, text):
    monkeypatch.setenv("NQ_TRIM_CODE", text)
    with pytest.raises(ValueError):
        benches.fixed_code()


def test_unconfirmed_trim_leaves_out_only_the_confirmation(monkeypatch):
    fake = FakeRuns(plant)
    monkeypatch.setattr(macro, "run_staircase", fake)
    runs = benches.TrimRuns("", "cells.spice", ".", macro.Conditions(vdd=1.98, temp=70.0), benches.centre_steps)
    found = trim.search(runs, confirm=False)
    assert [call[0] for call in fake.calls] == ["trim_first"]
    assert found.code == 17 and found.residual is None
