# ==============================================================================
# spectrum.py  harmonic amplitudes of a settled periodic waveform
# ==============================================================================

import numpy as np

from nq.measure import MeasurementError


def harmonics(time_s, volts, freq_hz, orders=(1, 2, 3), cycles=None):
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

    # whole periods at the end of the record
    available = int(np.floor((time_s[-1] - time_s[0]) * freq_hz + 1e-9))
    count = available if cycles is None else int(cycles)
    if count < 1 or count > available:
        raise MeasurementError(f"record holds {available} whole periods, {count} asked")
    start = time_s[-1] - count / freq_hz
    grid = np.linspace(start, time_s[-1], 64 * count, endpoint=False)
    samples = np.interp(grid, time_s, volts)

    # Fourier coefficients, peak amplitude of each order
    phase = 2 * np.pi * freq_hz * (grid - start)
    return {order: 2 * abs(np.mean(samples * np.exp(-1j * order * phase))) for order in orders}
