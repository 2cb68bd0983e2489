# ==============================================================================
# test_tone.py  known answers for the FM tone's distortion
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from nq import macro, tone
from nq.measure import MeasurementError
from nq.spectrum import record_lines

CASES = Path(__file__).parent / "cases" / "tone"
TONE  = 1e3


def record(amplitude=0.2, h2=0.02, h3=0.01, ripple=0.05, periods=1.3, seed=7):
    """A tone with known harmonics, IF-like ripple and an unsettled start, on uneven samples."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.1e-6, 0.4e-6, int(periods / TONE / 0.25e-6) + 10)
    time = np.cumsum(steps)
    time = time[time < periods / TONE]
    omega = 2 * math.pi * TONE * time
    wave = amplitude * (np.sin(omega) + h2 * np.sin(2 * omega + 0.3) + h3 * np.cos(3 * omega))
    wave += 0.011 + ripple * np.sin(2 * math.pi * 214e3 * time)
    wave += 0.05 * np.exp(-time / 20e-6)
    return time, wave


# ------------------------------------------------------------------------------
# Known harmonics
# ------------------------------------------------------------------------------

def test_known_harmonics_through_ripple_and_start_up():
    found = tone.distortion(*record())

    assert found.tone_v == pytest.approx(0.2, rel=2e-3)
    assert found.h2_pct == pytest.approx(2.0, rel=2e-2)
    assert found.h3_pct == pytest.approx(1.0, rel=2e-2)
    assert found.thd_pct == pytest.approx(math.sqrt(5.0), rel=2e-2)


def test_tone_is_a_peak_amplitude():
    assert tone.distortion(*record(amplitude=0.4)).tone_v == pytest.approx(0.4, rel=2e-3)


def test_doubled_harmonic_reads_double():
    single = tone.distortion(*record(h2=0.02)).h2_pct
    double = tone.distortion(*record(h2=0.04)).h2_pct

    assert double / single == pytest.approx(2.0, rel=2e-2)


def test_pure_tone_reads_near_zero():
    assert tone.distortion(*record(h2=0.0, h3=0.0)).thd_pct < 0.1


def test_only_the_last_period_counts():
    time, wave = record()
    early = time < time[-1] - 1 / TONE
    wave = np.where(early, 0.5, wave)

    assert tone.distortion(time, wave).thd_pct == pytest.approx(math.sqrt(5.0), rel=2e-2)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_record_shorter_than_a_period_fails():
    with pytest.raises(MeasurementError):
        tone.distortion(*record(periods=0.9))


def test_reversed_time_fails():
    time, wave = record()

    with pytest.raises(MeasurementError):
        tone.distortion(time[::-1], wave)


def test_missing_samples_fail():
    time, wave = record()

    with pytest.raises(MeasurementError):
        tone.distortion(time, wave[:-1])


def test_non_finite_sample_fails():
    time, wave = record()
    wave[len(wave) // 2] = np.nan

    with pytest.raises(MeasurementError):
        record_lines(time, wave, TONE)


def test_flat_record_fails():
    time, _ = record()

    with pytest.raises(MeasurementError):
        tone.distortion(time, np.zeros_like(time))


def test_written_record_reads_back():
    time, wave = tone.read_tone(CASES / "record.txt")

    assert time.size == 40
    assert wave.max() == pytest.approx(0.1, rel=2e-2)


def test_garbled_record_fails():
    with pytest.raises(MeasurementError):
        tone.read_tone(CASES / "garbled.txt")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_tone_phase_gives_the_deviation():
    expression = macro.tone_phase(10.7e6, 75e3)
    text = expression.replace("cos(", "math.cos(")

    def rate(time):
        step = 1e-9
        later = eval(text, {"math": math, "time": time + step})
        earlier = eval(text, {"math": math, "time": time - step})
        return (later - earlier) / (2 * step) / (2 * math.pi)

    assert rate(0.25e-3) == pytest.approx(10.775e6, rel=1e-7)
    assert rate(0.75e-3) == pytest.approx(10.625e6, rel=1e-7)
    assert rate(0.5e-3) == pytest.approx(10.700e6, rel=1e-7)


def test_tone_deck_writes_one_period_after_the_settling():
    text = macro.tone_deck("* header", "/tmp/cells.spice", macro.Conditions(1.8, 27), 17, 0.031, 75e3)

    assert "tran 5e-10 0.00115 0.000148 5e-10" in text
    assert "wrdata tone.txt vout" in text
    assert "vcode0 cdrv0 0 1.8" in text and "vcode4 cdrv4 0 1.8" in text and "vcode3 cdrv3 0 0" in text
