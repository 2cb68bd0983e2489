# ==============================================================================
# test_measure.py  known answers for the sweep figures
# ==============================================================================

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from nq.measure import (MeasurementError, centre_error_khz, fit_line, linearity_pct, monotonic,
                        read_sweep, secant_v_per_khz, slope_v_per_khz, static_thd)

CASES = Path(__file__).parent / "cases" / "measure"
FIGURES = (fit_line, slope_v_per_khz, linearity_pct, monotonic)


def sweep(name):
    return read_sweep(CASES / f"{name}.csv")


# ------------------------------------------------------------------------------
# Straight lines
# ------------------------------------------------------------------------------

def test_rising_line_gives_its_slope_and_no_deviation():
    freq, volts = sweep("line_rising")

    slope, intercept = fit_line(freq, volts)
    assert slope == pytest.approx(2.000e-6, rel=1e-12)
    assert intercept == pytest.approx(-21.4, rel=1e-12)
    assert slope_v_per_khz(freq, volts) == pytest.approx(2.000e-3, rel=1e-12)
    assert linearity_pct(freq, volts) == pytest.approx(0.0, abs=1e-9)
    assert monotonic(freq, volts) == 1


def test_falling_line_reports_a_negative_slope():
    freq, volts = sweep("line_falling")

    assert slope_v_per_khz(freq, volts) == pytest.approx(-1.500e-3, rel=1e-12)
    assert linearity_pct(freq, volts) == pytest.approx(0.0, abs=1e-9)
    assert monotonic(freq, volts) == 1


# ------------------------------------------------------------------------------
# Curvature
# ------------------------------------------------------------------------------

def test_cubic_bump_gives_its_hand_computed_deviation():
    # v = 0.05 x + 0.001 x^3 with x = (f - 10.7 MHz) / 25 kHz at x = -3 .. 3.
    # The best fit of x^3 over these points is 7 x (sum x^4 / sum x^2 = 196 / 28),
    # so the residuals are 0.001 (x^3 - 7 x) = 0, -6, -6, 6 mV at x = 0 .. 3.
    # Span is 2 * 0.177 V, giving 100 * 0.006 / 0.354 = 1.6949 %.
    # The fitted slope is 0.057 V a step, or 2.28 mV/kHz.
    freq, volts = sweep("cubic")

    assert linearity_pct(freq, volts) == pytest.approx(100 * 0.006 / 0.354, rel=1e-9)
    assert slope_v_per_khz(freq, volts) == pytest.approx(2.28e-3, rel=1e-9)
    assert monotonic(freq, volts) == 1


@pytest.mark.parametrize("name", ["bump_first", "bump_last"])
def test_worst_deviation_is_found_at_either_end(name):
    # A 10 mV step d on one end point of 0.05 x leaves residuals d (4 + x_j x_k) / 28
    # elsewhere and 15 d / 28 at the point itself (x_k = -3 or 3, sum x^2 = 28).
    # The largest residual is therefore first in one file and last in the other,
    # with the next largest at 10 d / 28. Span is 0.29 V in both files.
    freq, volts = sweep(name)

    assert linearity_pct(freq, volts) == pytest.approx(100 * (15 * 0.010 / 28) / 0.29, rel=1e-9)


def test_input_order_does_not_matter():
    ordered = sweep("cubic")
    shuffled = sweep("cubic_shuffled")
    assert not np.array_equal(ordered[0], shuffled[0])

    for figure in FIGURES:
        assert figure(*shuffled) == pytest.approx(figure(*ordered), rel=1e-12)


# ------------------------------------------------------------------------------
# Monotonicity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("line_rising",       1),
    ("line_falling",      1),
    ("rising_swapped",    0),
    ("falling_swapped",   0),
    ("rising_plateau",    0),
])
def test_monotonic(name, expected):
    assert monotonic(*sweep(name)) == expected


# ------------------------------------------------------------------------------
# Centre error
# ------------------------------------------------------------------------------

def centre_rows():
    with open(CASES / "centre.csv", newline="") as table:
        return [tuple(float(cell) for cell in row.values()) for row in csv.DictReader(table)]


@pytest.mark.parametrize("volts, slope, expected", centre_rows())
def test_centre_error_sign_and_size(volts, slope, expected):
    assert centre_error_khz(volts, slope) == pytest.approx(expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("volts, slope", [
    (0.010, 0.0),
    (0.010, math.nan),
    (0.010, math.inf),
    (math.nan, 0.002),
    (None, 0.002),
])
def test_centre_error_rejects_bad_input(volts, slope):
    with pytest.raises(MeasurementError):
        centre_error_khz(volts, slope)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["output_nan", "two_points", "repeated_frequency", "flat"])
@pytest.mark.parametrize("figure", FIGURES)
def test_bad_sweep_raises(figure, name):
    with pytest.raises(MeasurementError):
        figure(*sweep(name))


@pytest.mark.parametrize("figure", FIGURES)
def test_unequal_lengths_raise(figure):
    freq, volts = sweep("line_rising")
    with pytest.raises(MeasurementError):
        figure(freq, volts[:-1])


@pytest.mark.parametrize("name", ["absent", "garbled_number"])
def test_unreadable_file_raises(name):
    assert (CASES / f"{name}.csv").exists() == (name != "absent")
    with pytest.raises(MeasurementError):
        sweep(name)


# ------------------------------------------------------------------------------
# Two-point slope
# ------------------------------------------------------------------------------

def test_secant_gives_its_slope_in_either_order():
    freq = [10.675e6, 10.725e6]

    assert secant_v_per_khz(freq, [0.030, -0.030]) == pytest.approx(-1.2e-3, rel=1e-12)
    assert secant_v_per_khz(freq[::-1], [-0.030, 0.030]) == pytest.approx(-1.2e-3, rel=1e-12)
    assert secant_v_per_khz(freq, [-0.030, 0.030]) == pytest.approx(1.2e-3, rel=1e-12)
    assert secant_v_per_khz(freq, [0.060, -0.060]) == pytest.approx(-2.4e-3, rel=1e-12)


@pytest.mark.parametrize("freq, volts", [
    ([10.675e6, 10.725e6, 10.75e6], [0.03, -0.03, -0.06]),
    ([10.675e6], [0.03]),
    ([10.7e6, 10.7e6], [0.03, -0.03]),
    ([10.675e6, 10.725e6], [0.03, math.nan]),
    ([10.675e6, 10.725e6], ["0.03", "x"]),
    (None, [0.03, -0.03]),
])
def test_secant_refuses_a_garbled_pair(freq, volts):
    with pytest.raises(MeasurementError):
        secant_v_per_khz(freq, volts)



# ------------------------------------------------------------------------------
# Static S-curve distortion
# ------------------------------------------------------------------------------

# The laws are written in x = (f - 10.7 MHz) / 25 kHz, so a 75 kHz deviation
# is x = 3 sin(t). Then 0.05 x + 0.002 x^2 is 0.15 sin t + 0.009 (1 - cos 2t),
# and 0.001 x^3 adds 0.027 (3 sin t - sin 3t) / 4 = 0.02025 sin t - 0.00675 sin 3t.

def test_quadratic_law_gives_its_second_harmonic():
    found = static_thd(*sweep("quadratic"))

    assert found.h2_pct == pytest.approx(100 * 0.009 / 0.15, rel=1e-6)
    assert found.h3_pct == pytest.approx(0.0, abs=1e-6)
    assert found.thd_pct == pytest.approx(6.0, rel=1e-6)


def test_cubic_law_gives_its_third_harmonic():
    found = static_thd(*sweep("cubic"))

    assert found.h2_pct == pytest.approx(0.0, abs=1e-6)
    assert found.h3_pct == pytest.approx(100 * 0.00675 / 0.17025, rel=1e-6)


def test_quadratic_and_cubic_law_gives_both_harmonics():
    found = static_thd(*sweep("quadratic_cubic"))
    h2, h3 = 100 * 0.009 / 0.17025, 100 * 0.00675 / 0.17025

    assert found.h2_pct == pytest.approx(h2, rel=1e-6)
    assert found.h3_pct == pytest.approx(h3, rel=1e-6)
    assert found.thd_pct == pytest.approx(math.hypot(h2, h3), rel=1e-6)


def test_half_the_deviation_halves_the_second_harmonic():
    # x = 1.5 sin t: 0.075 sin t + 0.00225 (1 - cos 2t), so 3%, not 6%.
    found = static_thd(*sweep("quadratic"), deviation_hz=37.5e3)

    assert found.h2_pct == pytest.approx(3.0, rel=1e-6)


def test_falling_curve_gives_the_same_harmonics():
    assert static_thd(*sweep("quadratic_falling")).thd_pct == pytest.approx(6.0, rel=1e-6)


def test_row_order_does_not_matter():
    ordered = static_thd(*sweep("quadratic_cubic"))
    shuffled = static_thd(*sweep("quadratic_cubic_shuffled"))

    assert shuffled.h2_pct == pytest.approx(ordered.h2_pct, rel=1e-9)
    assert shuffled.h3_pct == pytest.approx(ordered.h3_pct, rel=1e-9)


def test_swapped_pair_of_outputs_is_not_read_as_the_law():
    found = static_thd(*sweep("quadratic_swapped"))

    assert abs(found.thd_pct - 6.0) > 1.0


@pytest.mark.parametrize("case", ["quadratic_missing", "quadratic_short", "flat", "repeated_frequency"])
def test_sweep_that_cannot_carry_the_fit_fails(case):
    with pytest.raises(MeasurementError):
        static_thd(*sweep(case))


@pytest.mark.parametrize("case", ["garbled_number", "output_nan"])
def test_garbled_sweep_fails(case):
    with pytest.raises(MeasurementError):
        static_thd(*sweep(case))


@pytest.mark.parametrize("degree", [0, 2.5, True, "4"])
def test_degree_must_be_a_whole_number(degree):
    with pytest.raises(MeasurementError):
        static_thd(*sweep("quadratic"), degree=degree)


def test_missing_output_fails():
    freq, volts = sweep("quadratic")

    with pytest.raises(MeasurementError):
        static_thd(freq, volts[:-1])
