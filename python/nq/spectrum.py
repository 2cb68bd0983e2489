# ==============================================================================
# spectrum.py  harmonic amplitudes of a settled periodic waveform
# ==============================================================================

import numpy as np

from nq.measure import MeasurementError


def _record(time_s, volts, freq_hz):
    """Time and samples as arrays, checked for shape, order and finite values."""
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time_s.shape != volts.shape or time_s.ndim != 1:
        raise MeasurementError("time and voltage must be one-dimensional and of equal length")
    if time_s.size < 16 or not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(volts))):
        raise MeasurementError("waveform is too short or holds non-finite samples")
    if not np.all(np.diff(time_s) > 0):
        raise MeasurementError("time must rise at every sample")
    if not (np.isfinite(freq_hz) and freq_hz > 0):
        raise MeasurementError(f"frequency {freq_hz!r} is not a positive number")
    return time_s, volts


def _whole_periods(time_s, volts, freq_hz, cycles):
    """Uniform grid over whole periods at the end of the record, with its samples."""
    time_s, volts = _record(time_s, volts, freq_hz)
    available = int(np.floor((time_s[-1] - time_s[0]) * freq_hz + 1e-9))
    count = available if cycles is None else int(cycles)
    if count < 1 or count > available:
        raise MeasurementError(f"record holds {available} whole periods, {count} asked")
    start = time_s[-1] - count / freq_hz
    grid = np.linspace(start, time_s[-1], 64 * count, endpoint=False)
    return grid, np.interp(grid, time_s, volts), count


def harmonics(time_s, volts, freq_hz, orders=(1, 2, 3), cycles=None):
    grid, samples, _ = _whole_periods(time_s, volts, freq_hz, cycles)

    # Fourier coefficients, peak amplitude of each order
    phase = 2 * np.pi * freq_hz * (grid - grid[0])
    return {order: 2 * abs(np.mean(samples * np.exp(-1j * order * phase))) for order in orders}


# ------------------------------------------------------------------------------
# Phase, mean and edge rate
# ------------------------------------------------------------------------------

def phasor(time_s, volts, freq_hz, cycles=None):
    """Fundamental as a complex peak amplitude, v = |c| cos(2 pi f t + angle(c)).

    The phase is referred to t = 0, so two nodes read over the same record
    give their phase difference directly."""
    grid, samples, _ = _whole_periods(time_s, volts, freq_hz, cycles)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * freq_hz * grid)))


def period_mean(time_s, volts, freq_hz, cycles=None):
    """Mean over whole periods at the end of the record."""
    _, samples, _ = _whole_periods(time_s, volts, freq_hz, cycles)
    return float(np.mean(samples))


def crossing_slope(time_s, volts, freq_hz, cycles=None):
    """Mean |dv/dt| where the waveform crosses zero, over whole periods at the end.

    A waveform at freq_hz crosses zero twice a period. More or fewer
    crossings mean ringing or a lost signal, and raise."""
    grid, _, count = _whole_periods(time_s, volts, freq_hz, cycles)
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)

    # samples of the window, with the one before it
    first = max(int(np.searchsorted(time_s, grid[0], side="right")) - 1, 0)
    time_s, volts = time_s[first:], volts[first:]
    below = volts < 0
    edges = np.nonzero(below[:-1] != below[1:])[0]
    edges = edges[time_s[edges + 1] > grid[0]]
    if not 2 * count - 1 <= edges.size <= 2 * count + 1:
        raise MeasurementError(f"{edges.size} zero crossings in {count} periods, about {2 * count} expected")
    slopes = (volts[edges + 1] - volts[edges]) / (time_s[edges + 1] - time_s[edges])
    return float(np.mean(np.abs(slopes)))


# ------------------------------------------------------------------------------
# Tone of a record
# ------------------------------------------------------------------------------

def record_lines(time_s, volts, freq_hz, orders=range(1, 11)):
    """Peak amplitude of each order over the last whole period of a record.

    The integral runs by the trapezoidal rule on the record's own samples,
    not on a resampled grid, so that IF ripple far above the tone averages
    out instead of folding into it."""
    time_s, volts = _record(time_s, volts, freq_hz)
    period = 1 / freq_hz
    start = time_s[-1] - period
    if start < time_s[0] - 1e-9 * period:
        raise MeasurementError(f"record spans {time_s[-1] - time_s[0]:.6g} s, less than one period of {period:.6g} s")

    inside = time_s > start
    time = np.concatenate([[start], time_s[inside]])
    wave = np.concatenate([[np.interp(start, time_s, volts)], volts[inside]])
    phase = 2 * np.pi * freq_hz * (time - start)
    return {order: float(2 * abs(np.trapezoid(wave * np.exp(-1j * order * phase), time)) / period)
            for order in orders}
