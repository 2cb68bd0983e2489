# ==============================================================================
# measure.py  discriminator figures from a static sweep
# ==============================================================================

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sweep input
# ------------------------------------------------------------------------------

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read {what} ({error.strerror})") from None


def read_sweep(path):
    path = Path(path)
    text = read_text(path, "sweep")

    rows = [row for row in csv.reader(text.splitlines()) if row and not row[0].startswith("#")]
    if not rows or [cell.strip() for cell in rows[0]] != ["freq_hz", "volts"]:
        raise MeasurementError(f"{path}: header must be freq_hz,volts")

    freq_hz, volts = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise MeasurementError(f"{path}: row {number} has {len(row)} fields, expected 2")
        try:
            freq_hz.append(float(row[0]))
            volts.append(float(row[1]))
        except ValueError:
            raise MeasurementError(f"{path}: row {number} does not parse: {','.join(row)}") from None
    return np.array(freq_hz), np.array(volts)


def _sweep(freq_hz, volts):
    try:
        freq = np.asarray(freq_hz, dtype=float)
        value = np.asarray(volts, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("sweep holds values that are not numbers") from None

    if freq.ndim != 1 or value.ndim != 1:
        raise MeasurementError("sweep must be two one-dimensional arrays")
    if freq.size != value.size:
        raise MeasurementError(f"sweep has {freq.size} frequencies and {value.size} outputs")
    if freq.size < 3:
        raise MeasurementError(f"sweep has {freq.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(value))):
        raise MeasurementError("sweep holds a non-finite value")

    order = np.argsort(freq, kind="stable")
    freq, value = freq[order], value[order]
    if np.any(np.diff(freq) == 0):
        raise MeasurementError("sweep repeats a frequency")
    if value.max() == value.min():
        raise MeasurementError("sweep output is flat (zero span)")
    return freq, value


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def fit_line(freq_hz, volts):
    freq, value = _sweep(freq_hz, volts)

    # Fit about the mean frequency to avoid losing digits at 10.7 MHz.
    centre = freq.mean()
    offset = freq - centre
    slope = np.sum(offset * (value - value.mean())) / np.sum(offset * offset)
    intercept = value.mean() - slope * centre
    return float(slope), float(intercept)


def slope_v_per_khz(freq_hz, volts):
    slope, _ = fit_line(freq_hz, volts)
    return slope * 1e3


def secant_v_per_khz(freq_hz, volts):
    """Slope between exactly two points, in either order."""
    try:
        freq = np.asarray(freq_hz, dtype=float)
        value = np.asarray(volts, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("secant holds values that are not numbers") from None
    if freq.shape != (2,) or value.shape != (2,):
        raise MeasurementError("a secant needs exactly two frequencies and two outputs")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(value))):
        raise MeasurementError("secant holds a value that is not finite")
    if freq[0] == freq[1]:
        raise MeasurementError("the two frequencies of a secant must differ")
    return float((value[1] - value[0]) / ((freq[1] - freq[0]) / 1e3))


def linearity_pct(freq_hz, volts):
    freq, value = _sweep(freq_hz, volts)
    slope, intercept = fit_line(freq, value)
    deviation = np.abs(value - (slope * freq + intercept))
    return float(100.0 * deviation.max() / (value.max() - value.min()))


def monotonic(freq_hz, volts):
    _, value = _sweep(freq_hz, volts)
    step = np.diff(value)
    return int(bool(np.all(step > 0) or np.all(step < 0)))


def centre_error_khz(volts_at_centre, slope_v_per_khz):
    try:
        volts = float(volts_at_centre)
        slope = float(slope_v_per_khz)
    except (TypeError, ValueError):
        raise MeasurementError("centre output and slope must be numbers") from None

    if not math.isfinite(volts):
        raise MeasurementError(f"centre output is not finite ({volts})")
    if not math.isfinite(slope) or slope == 0:
        raise MeasurementError(f"slope must be finite and non-zero ({slope})")
    return -volts / slope


# ------------------------------------------------------------------------------
# Distortion of the static S-curve
# ------------------------------------------------------------------------------

# A 1 kHz tone is slow against every settling time of the discriminator, so
# the audio follows the static S-curve. A degree of 4 takes the second to
# fourth harmonics from 7 points and leaves 2 degrees of freedom for the
# settling scatter of each point.
STATIC_DEGREE     = 4
STATIC_CENTRE_HZ  = 10.700e6
STATIC_DEVIATION  = 75e3
STATIC_SAMPLES    = 256
STATIC_HARMONICS  = 10


@dataclass(frozen=True)
class Distortion:
    h2_pct: float
    h3_pct: float
    thd_pct: float


def static_thd(freq_hz, volts, degree=STATIC_DEGREE, centre_hz=STATIC_CENTRE_HZ, deviation_hz=STATIC_DEVIATION):
    """Harmonics of the tone that a sine deviation about centre_hz gives through the fitted S-curve."""
    freq, value = _sweep(freq_hz, volts)
    if isinstance(degree, bool) or not isinstance(degree, int) or degree < 1:
        raise MeasurementError(f"polynomial degree {degree!r} is not a whole number of at least 1")
    if freq.size < degree + 2:
        raise MeasurementError(f"sweep has {freq.size} points, a degree-{degree} fit needs at least {degree + 2}")
    if not (math.isfinite(deviation_hz) and deviation_hz > 0):
        raise MeasurementError(f"deviation {deviation_hz!r} Hz is not positive")
    low, high = centre_hz - deviation_hz, centre_hz + deviation_hz
    tolerance = 1e-9 * deviation_hz
    if low < freq[0] - tolerance or high > freq[-1] + tolerance:
        raise MeasurementError(f"the deviation reaches {low:.6g} to {high:.6g} Hz, beyond the sweep's "
                               f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")

    # fit in units of the deviation, so that the tone is sin(theta) itself
    law = np.polynomial.Polynomial.fit((freq - centre_hz) / deviation_hz, value, degree, domain=[-1, 1])

    theta = 2 * np.pi * np.arange(STATIC_SAMPLES) / STATIC_SAMPLES
    lines = 2 * np.abs(np.fft.rfft(law(np.sin(theta))))[1:STATIC_HARMONICS + 1] / STATIC_SAMPLES
    if lines[0] == 0:
        raise MeasurementError("the fitted S-curve gives no tone")
    share = 100 * lines / lines[0]
    return Distortion(h2_pct=float(share[1]), h3_pct=float(share[2]),
                      thd_pct=float(np.sqrt(np.sum(share[1:] ** 2))))
