# ==============================================================================
# test_benches.py  known answers for the centre error of one run
# ==============================================================================

import pytest

from nq import benches, macro


def fake_run(volts):
    def run(header, netlist, folder, name, conditions, code, freqs, amp=0.010, probe_step=None):
        assert freqs == [macro.CENTRE_HZ, macro.CENTRE_HZ + benches.SLOPE_STEP_HZ]
        return macro.Staircase(freqs, list(volts), 210.0, {})
    return run


@pytest.mark.parametrize("volts, error", [
    ((+0.004, -0.021), +4.0),    # falling slope, output above zero: zero crossing above 10.700 MHz
    ((-0.004, -0.029), -4.0),
    ((+0.004, +0.029), -4.0),    # rising slope swaps the sign
    ((+0.008, -0.017), +8.0),    # twice the output, twice the error
])
def test_centre_error_from_two_steps(monkeypatch, volts, error):
    monkeypatch.setattr(macro, "run_staircase", fake_run(volts))
    found, slope = benches.centre_run("", "cells.spice", ".", "run", benches.TRIM_CONDITIONS, 15)
    assert found == pytest.approx(error, rel=1e-9)
    assert slope == pytest.approx((volts[1] - volts[0]) / 25.0, rel=1e-9)


def test_flat_output_fails(monkeypatch):
    monkeypatch.setattr(macro, "run_staircase", fake_run((0.004, 0.004)))
    with pytest.raises(ValueError):
        benches.centre_run("", "cells.spice", ".", "run", benches.TRIM_CONDITIONS, 15)
