# ==============================================================================
# test_spectrum.py  known answers for the harmonic measurement
# ==============================================================================

import numpy as np
import pytest

from nq.measure import MeasurementError
from nq.spectrum import harmonics

FREQ = 10.7e6


def record(components, cycles=20.3, points=4000, offset=0.0):
    time = np.linspace(0, cycles / FREQ, points)
    volts = offset + sum(amplitude * np.cos(2 * np.pi * order * FREQ * time + phase)
                         for order, amplitude, phase in components)
    return time, volts


def test_known_amplitudes():
    time, volts = record([(1, 0.040, 0.3), (2, 0.002, 1.0), (3, 0.0008, -2.0)], offset=1.4)
    found = harmonics(time, volts, FREQ)
    assert found[1] == pytest.approx(0.040, rel=1e-3)
    assert found[2] == pytest.approx(0.002, rel=1e-2)
    assert found[3] == pytest.approx(0.0008, rel=2e-2)


def test_orders_not_swapped():
    time, volts = record([(1, 0.040, 0.0), (2, 0.004, 0.0), (3, 0.001, 0.0)])
    found = harmonics(time, volts, FREQ)
    assert found[2] > 3 * found[3]
    assert found[2] / found[1] == pytest.approx(0.1, rel=2e-2)


def test_twice_the_amplitude():
    time, volts = record([(1, 0.020, 0.0)])
    assert harmonics(time, volts, FREQ)[1] == pytest.approx(0.020, rel=1e-3)
    assert harmonics(time, 2 * volts, FREQ)[1] == pytest.approx(0.040, rel=1e-3)


def test_square_wave_third_harmonic():
    time = np.linspace(0, 10 / FREQ, 20001)
    square = np.sign(np.sin(2 * np.pi * FREQ * time))
    found = harmonics(time, square, FREQ)
    assert found[1] == pytest.approx(4 / np.pi, rel=1e-2)
    assert found[3] / found[1] == pytest.approx(1 / 3, rel=3e-2)


@pytest.mark.parametrize("change", ["nan", "short", "unequal", "backwards", "frequency", "cycles"])
def test_garbled_input_fails(change):
    time, volts = record([(1, 0.040, 0.0)])
    arguments = dict(time_s=time, volts=volts, freq_hz=FREQ)
    if change == "nan":
        volts = volts.copy()
        volts[100] = np.nan
        arguments["volts"] = volts
    elif change == "short":
        arguments.update(time_s=time[:8], volts=volts[:8])
    elif change == "unequal":
        arguments["volts"] = volts[:-1]
    elif change == "backwards":
        arguments.update(time_s=time[::-1], volts=volts[::-1])
    elif change == "frequency":
        arguments["freq_hz"] = -FREQ
    elif change == "cycles":
        arguments["cycles"] = 50
    with pytest.raises(MeasurementError):
        harmonics(**arguments)
