# ==============================================================================
# test_drive.py  known answers for the worst drive levels over the band
# ==============================================================================

import math

import pytest

from nq import drive
from nq.drive import Drive
from nq.measure import MeasurementError

THERMAL_27C = 2 * 1.4 * 8.617333e-5 * 300.15


def level(freq_hz, top=0.020, top_h3=0.0003, port_lo=0.40, port_rf=0.40, top_h2=0.0004, lo_in=None, rf_in=None):
    return Drive(freq_hz=freq_hz, top=top, top_h2=top_h2, top_h3=top_h3, gate=0.05, gate_h3=0.0005,
                 lo_in=top / 2 if lo_in is None else lo_in, rf_in=0.9 * top / 2 if rf_in is None else rf_in,
                 port_lo=port_lo, port_rf=port_rf)


def test_thermal_swing_at_27c():
    assert drive.thermal_swing(27.0) == pytest.approx(THERMAL_27C, rel=1e-12)
    assert drive.thermal_swing(70.0) > drive.thermal_swing(-20.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_harmonic_is_picked_in_any_order(order):
    drives = [level(10.625e6, top=0.018, top_h3=0.00036),    # 2.0%
              level(10.700e6, top=0.020, top_h3=0.00030),    # 1.5%
              level(10.775e6, top=0.022, top_h3=0.00022)]    # 1.0%
    found = drive.worst([drives[index] for index in order], 27.0)
    assert found["top_h3_pct"] == pytest.approx(2.0, rel=1e-9)
    assert found["top_h3_at_khz"] == pytest.approx(10625.0)
    assert found["top_mv"] == pytest.approx(18.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
@pytest.mark.parametrize("side", ["lo", "rf"])
def test_lowest_port_is_picked_on_either_side_and_frequency(order, side):
    low = {"port_lo": 0.30} if side == "lo" else {"port_rf": 0.30}
    drives = [level(10.625e6), level(10.700e6, port_lo=0.35, port_rf=0.36), level(10.775e6, **low)]
    found = drive.worst([drives[index] for index in order], 27.0)
    assert found["port_margin"] == pytest.approx(0.30 / THERMAL_27C, rel=1e-9)
    assert found["port_margin_at_khz"] == pytest.approx(10775.0)
    assert found["port_side_rf"] == (1 if side == "rf" else 0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
@pytest.mark.parametrize("side", ["lo", "rf"])
def test_lowest_port_input_is_picked_on_either_side_and_frequency(order, side):
    low = {"lo_in": 0.019, "rf_in": 0.021} if side == "lo" else {"lo_in": 0.021, "rf_in": 0.019}
    drives = [level(10.625e6, lo_in=0.024, rf_in=0.022), level(10.700e6, **low),
              level(10.775e6, lo_in=0.030, rf_in=0.026)]
    found = drive.worst([drives[index] for index in order], 27.0)
    assert found["port_in_mv"] == pytest.approx(19.0, rel=1e-9)
    assert found["port_in_at_khz"] == pytest.approx(10700.0)
    assert found["port_in_side_rf"] == (1 if side == "rf" else 0)


def test_port_input_halves_with_half_the_level():
    full = drive.worst([level(10.7e6, lo_in=0.030, rf_in=0.026)], 27.0)["port_in_mv"]
    half = drive.worst([level(10.7e6, lo_in=0.015, rf_in=0.013)], 27.0)["port_in_mv"]
    assert full == pytest.approx(26.0, rel=1e-9)
    assert half == pytest.approx(full / 2, rel=1e-12)


def test_port_margin_halves_with_half_the_swing():
    full = drive.worst([level(10.7e6, port_lo=0.4, port_rf=0.4)], 27.0)["port_margin"]
    half = drive.worst([level(10.7e6, port_lo=0.2, port_rf=0.2)], 27.0)["port_margin"]
    assert half == pytest.approx(full / 2, rel=1e-12)


@pytest.mark.parametrize("bad", [
    [],
    [level(10.7e6, top=0.0)],
    [level(10.7e6, top_h3=math.nan)],
    [level(10.7e6, port_rf=-0.1)],
    [level(10.7e6, rf_in=0.0)],
    [level(10.7e6, lo_in=math.inf)],
])
def test_missing_or_garbled_levels_fail(bad):
    with pytest.raises(MeasurementError):
        drive.worst(bad, 27.0)


def test_garbled_temperature_fails():
    with pytest.raises(MeasurementError):
        drive.worst([level(10.7e6)], "27")
