# ==============================================================================
# drive.py  bridge drive and port levels, worst over the band
# ==============================================================================

import math
from dataclasses import dataclass

from nq.measure import MeasurementError

BOLTZMANN_Q  = 8.617333e-5
SLOPE_FACTOR = 1.4


@dataclass(frozen=True)
class Drive:
    """Levels read at one frequency, in volts."""
    freq_hz: float
    top: float
    top_h2: float
    top_h3: float
    gate: float
    gate_h3: float
    lo_in: float
    rf_in: float
    port_lo: float
    port_rf: float


def thermal_swing(temp_c):
    """2 n UT at the given temperature, in volts."""
    if not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c) or temp_c <= -273.15:
        raise MeasurementError(f"temperature {temp_c!r} is not a temperature in C")
    return 2 * SLOPE_FACTOR * BOLTZMANN_Q * (temp_c + 273.15)


def _checked(drives):
    drives = list(drives)
    if not drives:
        raise MeasurementError("no drive levels were read")
    for drive in drives:
        values = [drive.top, drive.top_h2, drive.top_h3, drive.gate, drive.gate_h3,
                  drive.lo_in, drive.rf_in, drive.port_lo, drive.port_rf]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise MeasurementError(f"drive levels at {drive.freq_hz:g} Hz hold a value that is not finite")
        if drive.top <= 0 or drive.gate <= 0:
            raise MeasurementError(f"no fundamental at the top or the gate at {drive.freq_hz:g} Hz")
        if drive.port_lo < 0 or drive.port_rf < 0:
            raise MeasurementError(f"a port level at {drive.freq_hz:g} Hz is negative")
        if drive.lo_in <= 0 or drive.rf_in <= 0:
            raise MeasurementError(f"no fundamental at a port input at {drive.freq_hz:g} Hz")
    return drives


def worst(drives, temp_c):
    """Worst figures over the frequencies read, with the frequency that sets each."""
    drives = _checked(drives)
    thermal = thermal_swing(temp_c)

    harmonic = max(drives, key=lambda drive: drive.top_h3 / drive.top)
    second = max(drives, key=lambda drive: drive.top_h2 / drive.top)
    gate = max(drives, key=lambda drive: drive.gate_h3 / drive.gate)
    port = min(drives, key=lambda drive: min(drive.port_lo, drive.port_rf))
    feed = min(drives, key=lambda drive: min(drive.lo_in, drive.rf_in))
    smallest = min(drives, key=lambda drive: drive.top)
    return {
        "top_h3_pct":       100 * harmonic.top_h3 / harmonic.top,
        "top_h3_at_khz":    harmonic.freq_hz / 1e3,
        "top_h2_pct":       100 * second.top_h2 / second.top,
        "gate_h3_pct":      100 * gate.gate_h3 / gate.gate,
        "top_mv":           1e3 * smallest.top,
        "port_in_mv":       1e3 * min(feed.lo_in, feed.rf_in),
        "port_in_at_khz":   feed.freq_hz / 1e3,
        "port_in_side_rf":  int(feed.rf_in < feed.lo_in),
        "port_margin":      min(port.port_lo, port.port_rf) / thermal,
        "port_margin_at_khz": port.freq_hz / 1e3,
        "port_side_rf":     int(port.port_rf < port.port_lo),
    }
