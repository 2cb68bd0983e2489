# ==============================================================================
# test_model.py  known answers for the macro model and its figures
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nq import model
from nq.model import (Bridge, Buffer, Comparator, Limiter, Macro, ModelError, Noise, Params, Resonator,
                      am_rejection_db, band_power, folded_phase_density, port_ratio, read_resonator,
                      shunts_from_ratios, slope_error_pct, snr_db, tap_a, tap_b, thd_pct)

CASES = Path(__file__).parent / "cases" / "model"
POINTS = 2048
QUADRATURE = math.pi / 2
GAIN = 0.3                      # V/rad of the ideal comparator
LOSSLESS = Resonator(rm=0.0, lm=157.82e-6, cm=1.4697e-12, c0=15e-12)


def reactance(freq_hz, resonator=LOSSLESS):
    omega = 2 * np.pi * freq_hz
    motional = omega * resonator.lm - 1 / (omega * resonator.cm)
    return -1 / (omega * resonator.c0 - 1 / motional)


def tone(amplitudes, phases=None):
    time = np.arange(POINTS) / POINTS
    phases = phases or [0.0] * len(amplitudes)
    return sum(value * np.sin(2 * np.pi * (order + 1) * time + phase)
               for order, (value, phase) in enumerate(zip(amplitudes, phases)))


# ------------------------------------------------------------------------------
# An ideal macro: flat limiter, lossless resonator, linear comparator
# ------------------------------------------------------------------------------

def ideal_params(balance_code=15, limiting=True, low_shift=0.0):
    balance = reactance(model.CENTRE_HZ)
    r3 = balance * (1 + 0.01 * (balance_code - np.arange(model.CODES)))
    levels = np.geomspace(1e-3, 0.1, 41)
    top = np.full(levels.size, 0.04) if limiting else 4 * levels
    delta = np.linspace(QUADRATURE - 0.9, QUADRATURE + 0.9, 19)
    low_delta = np.array([QUADRATURE - 0.3, QUADRATURE, QUADRATURE + 0.3])
    port_freq = np.array([1e3, 1e8, 1.001e8, 3e9])
    return Params(
        limiter=Limiter(input_v=levels, top_v=top, top_rad=np.zeros(levels.size)),
        bridge=Bridge(r1=5e3, r2=5e3, r3=r3, y_a=0j, y_b=0j, resonator=LOSSLESS),
        comparator=Comparator(drive_v=0.04, delta_rad=delta, gilbert_v=GAIN * (delta - QUADRATURE),
                              low_scale=0.7, low_delta_rad=low_delta,
                              low_gilbert_v=GAIN * (low_delta - QUADRATURE) + low_shift,
                              port_ratio=1.0, rf_delay_per_neper=0.0),
        buffer=Buffer(freq_hz=np.array([1.0, 1e8]), response=np.array([0.75, 0.75 + 0j]),
                      static_in_v=np.array([-2.0, 2.0]), static_out_v=np.array([-1.5, 1.5])),
        noise=Noise(port_freq_hz=port_freq, lo_v2_per_hz=np.array([1e-12, 1e-12, 1e-18, 1e-18]),
                    rf_v2_per_hz=np.array([1e-12, 1e-12, 1e-18, 1e-18]), lo_in_v2_per_hz=np.full(4, 1e-16),
                    rf_in_v2_per_hz=np.full(4, 1e-16), limiter_freq_hz=port_freq,
                    limiter_v2_per_hz=np.array([1e-12, 1e-12, 1e-18, 1e-18]), limiter_in_v2_per_hz=np.full(4, 1e-18),
                    audio_freq_hz=np.array([1.0, 1e5]), audio_v2_per_hz=np.array([1e-14, 1e-14])))


def ideal_output(freq_hz, code=15, params=None):
    """The ideal chain by hand: (Z - R3) / (Z + R3) turns by pi - 2 atan(X / R3)."""
    params = params or ideal_params()
    phase = np.pi - 2 * np.arctan(reactance(freq_hz) / params.bridge.r3[code])
    return GAIN * (phase - QUADRATURE)


# ------------------------------------------------------------------------------
# Tone figures
# ------------------------------------------------------------------------------

def test_known_third_harmonic_gives_its_thd():
    assert thd_pct(tone([1.0, 0.0, 0.1])) == pytest.approx(10.0, rel=1e-9)
    assert thd_pct(tone([1.0, 0.0, 0.2])) == pytest.approx(20.0, rel=1e-9)
    assert thd_pct(tone([0.5, 0.03, 0.04], [0.0, 1.0, -2.0])) == pytest.approx(10.0, rel=1e-9)


def test_thd_ignores_a_dc_offset_and_a_sign():
    assert thd_pct(0.3 - tone([1.0, 0.05])) == pytest.approx(5.0, rel=1e-9)


def test_known_am_gives_its_rejection_and_swapped_inputs_its_negative():
    reference, leak = tone([1.0]), tone([0.01])

    assert am_rejection_db(reference, leak) == pytest.approx(40.0, abs=1e-9)
    assert am_rejection_db(leak, reference) == pytest.approx(-40.0, abs=1e-9)
    assert am_rejection_db(tone([2.0]), leak) == pytest.approx(40.0 + 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("wave", [np.zeros(POINTS), tone([1.0])[:20], np.full(POINTS, np.nan),
                                  np.array(["a"] * POINTS)])
def test_missing_or_garbled_audio_fails(wave):
    with pytest.raises((ModelError, ValueError)):
        am_rejection_db(tone([1.0]), wave)
    with pytest.raises((ModelError, ValueError)):
        thd_pct(wave)


def test_slope_error_catches_a_factor_two_a_sign_and_swapped_inputs():
    assert slope_error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert slope_error_pct(1.0, 2.0) == pytest.approx(50.0)
    assert slope_error_pct(-1.0, 1.0) == pytest.approx(200.0)
    assert slope_error_pct(-1.05, -1.0) == pytest.approx(5.0)


@pytest.mark.parametrize("pair", [(None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, "x"), (1.0, 0.0)])
def test_slope_error_refuses_missing_input(pair):
    with pytest.raises(ModelError):
        slope_error_pct(*pair)


# ------------------------------------------------------------------------------
# Noise figures
# ------------------------------------------------------------------------------

def test_folding_sums_the_odd_harmonics_inside_the_bandwidth():
    # Flat to 100 MHz, 60 dB down beyond: orders 1, 3, 5, 7 and 9 of 10.7 MHz
    # at 1e-16 V^2/Hz and 135 more at 1e-22. A sine of 10 mV has a slew of
    # w A at its crossings, so (w / slew)^2 = 1 / A^2 = 1e4.
    freq = np.array([1e3, 1e8, 1.001e8, 3e9])
    density = np.array([1e-16, 1e-16, 1e-22, 1e-22])
    slew = 0.01 * 2 * np.pi * model.BLOCK_HZ
    expected = 2 * 1e4 * (5 * 1e-16 + 135 * 1e-22)

    assert folded_phase_density(freq, density, slew) == pytest.approx(expected, rel=1e-6)
    assert folded_phase_density(freq, density, 2 * slew) == pytest.approx(expected / 4, rel=1e-6)
    assert folded_phase_density(freq, 2 * density, slew) == pytest.approx(2 * expected, rel=1e-6)


@pytest.mark.parametrize("freq, density, slew", [
    (np.array([1e3, 3e9]), np.array([1e-16, 1e-16]), 1e6),          # never falls: record too short
    (np.array([1e3, 4e7]), np.array([1e-16, 1e-22]), 1e6),          # ends below the fifth harmonic
    (np.array([1e3, 1e8, 3e9]), np.array([1e-16, np.nan, 1e-22]), 1e6),
    (np.array([1e3, 1e8, 3e9]), np.array([1e-16, 1e-22]), 1e6),     # lengths differ
    (np.array([1e3, 1e8, 3e9]), np.array([1e-16, 1e-20, 1e-22]), 0.0),
    (np.array([1e3, 1e8, 3e9]), np.array([-1e-16, 1e-20, 1e-22]), 1e6),
])
def test_folding_refuses_a_garbled_record(freq, density, slew):
    with pytest.raises(ModelError):
        folded_phase_density(freq, density, slew)


def test_band_power_and_snr_of_a_flat_density():
    power = band_power(np.array([1.0, 1e5]), np.array([1e-14, 1e-14]))

    assert power == pytest.approx(1e-14 * (15e3 - 20), rel=1e-6)
    assert snr_db(0.1, 1e-8) == pytest.approx(60.0)
    assert snr_db(0.2, 1e-8) == pytest.approx(60.0 + 20 * math.log10(2))
    with pytest.raises(ModelError):
        band_power(np.array([100.0, 1e5]), np.array([1e-14, 1e-14]))
    with pytest.raises(ModelError):
        snr_db(0.1, 0.0)


def test_noise_budget_of_the_ideal_macro():
    macro = Macro(ideal_params())
    budget = model.noise_budget(macro, 15)

    # Slope at the gates is GAIN, the buffer 0.75. The ports' gain at the
    # carrier is 100 (1e-12 out over 1e-16 in), so a 40 mV top crosses at
    # 4 w V/s and (w / slew)^2 = 1 / 16.
    phase = 2 / 16 * (5e-12 + 135e-18)
    band = model.AUDIO_BAND_HZ[1] - model.AUDIO_BAND_HZ[0]
    assert budget.lo_port == pytest.approx((0.75 * GAIN) ** 2 * phase * band, rel=1e-3)
    assert budget.rf_port == pytest.approx(budget.lo_port, rel=1e-9)
    assert budget.direct == pytest.approx(1e-14 * band, rel=1e-6)
    assert 0 < budget.limiter < budget.lo_port


def test_linear_slew_is_the_sine_through_the_small_signal_gain():
    freq = np.array([1e3, 1e8, 3e9])
    omega = 2 * np.pi * model.BLOCK_HZ

    assert model.linear_slew(freq, np.full(3, 1e-12), np.full(3, 1e-16), 0.01) == pytest.approx(omega, rel=1e-9)
    assert model.linear_slew(freq, np.full(3, 4e-12), np.full(3, 1e-16), 0.01) == pytest.approx(2 * omega, rel=1e-9)
    assert model.linear_slew(freq, np.full(3, 1e-16), np.full(3, 1e-12), 0.01) == pytest.approx(omega / 1e4, rel=1e-9)
    with pytest.raises(ModelError):
        model.linear_slew(freq, np.full(3, 1e-12), np.zeros(3), 0.01)


# ------------------------------------------------------------------------------
# Bridge
# ------------------------------------------------------------------------------

def test_lossless_bridge_turns_on_a_circle_of_constant_amplitude():
    params = ideal_params()
    freq = np.array([10.6e6, 10.7e6, 10.8e6])
    ratio = port_ratio(params.bridge, freq, 15)

    assert np.abs(ratio) == pytest.approx(np.ones(3), rel=1e-9)
    expected = np.pi - 2 * np.arctan(reactance(freq) / params.bridge.r3[15])
    assert np.angle(ratio) == pytest.approx(expected, abs=1e-9)
    assert np.angle(port_ratio(params.bridge, np.array([model.CENTRE_HZ]), 15))[0] == pytest.approx(QUADRATURE)


def test_tap_shunts_come_back_from_their_ratios():
    params = ideal_params()
    bridge = replace(params.bridge, y_a=2e-6 + 1j * 2 * np.pi * 10.7e6 * 1.5e-12,
                     y_b=1e-6 + 1j * 2 * np.pi * 10.7e6 * 0.8e-12)
    freq = np.array([model.BLOCK_HZ])
    a = tap_a(bridge, freq)[0]
    shorted = (0 - a) / (1 - a)
    opened = (tap_b(bridge, freq, 15, resonator=False)[0] - a) / (1 - a)

    r1, r2, y_a, y_b = shunts_from_ratios(10e3, bridge.r3[15], shorted, opened)
    assert (r1, r2) == (5e3, 5e3)
    assert y_a == pytest.approx(bridge.y_a, rel=1e-9)
    assert y_b == pytest.approx(bridge.y_b, rel=1e-9)


def test_resonator_values_come_from_the_bench_model():
    resonator = read_resonator()
    assert (resonator.rm, resonator.lm, resonator.cm, resonator.c0) == pytest.approx(
        (34.54, 157.82e-6, 1.4697e-12, 15e-12))


@pytest.mark.parametrize("name", ["resonator_missing_c0.spice", "resonator_garbled.spice", "absent.spice"])
def test_a_broken_resonator_file_fails(name):
    with pytest.raises((ModelError, ValueError)):
        read_resonator(CASES / name)


# ------------------------------------------------------------------------------
# Whole model
# ------------------------------------------------------------------------------

def test_static_slope_of_the_ideal_macro_is_the_hand_derivative():
    macro = Macro(ideal_params())
    freq = model.CENTRE_HZ + np.array([-2e3, 0, 2e3])

    expected = 0.75 * (ideal_output(freq[2:]) - ideal_output(freq[:1]))[0] / 4
    assert macro.slope_v_per_khz(freq) == pytest.approx(expected, rel=1e-4)
    assert expected < 0


def test_trim_picks_the_balanced_code():
    assert Macro(ideal_params(balance_code=20)).trim_code() == 20
    assert Macro(ideal_params(balance_code=4)).trim_code() == 4


def test_thd_of_the_ideal_macro_is_the_bridge_curvature():
    macro = Macro(ideal_params())
    time = np.arange(POINTS) / POINTS
    quasi_static = 0.75 * ideal_output(model.CENTRE_HZ + 75e3 * np.cos(2 * np.pi * time))

    assert thd_pct(macro.audio(15, 0.031, deviation_hz=75e3)) == pytest.approx(thd_pct(quasi_static), rel=0.02)


def test_am_through_a_known_amplitude_sensitivity():
    # No limiting and a comparator that shifts by 10 mV at 0.7 of its scale:
    # 30% AM moves the scale by 0.3 cos, so the Gilbert output by 10 mV cos,
    # 7.5 mV at the buffer's output.
    macro = Macro(ideal_params(limiting=False, low_shift=0.010))
    time = np.arange(POINTS) / POINTS
    reference = 0.75 * ideal_output(model.CENTRE_HZ + 75e3 * np.cos(2 * np.pi * time))
    expected = 20 * math.log10(model.tone_lines(reference)[0] / 0.0075)

    fm = macro.audio(15, 0.010, deviation_hz=75e3)
    am = macro.audio(15, 0.010, am_depth=0.3)
    assert am_rejection_db(fm, am) == pytest.approx(expected, abs=0.05)


def test_a_macro_with_no_am_path_is_refused_not_passed():
    macro = Macro(ideal_params(low_shift=0.010))
    with pytest.raises(ModelError):
        am_rejection_db(macro.audio(15, 0.010, deviation_hz=75e3), macro.audio(15, 0.010, am_depth=0.3))


@pytest.mark.parametrize("change", [
    lambda p: replace(p, bridge=replace(p.bridge, r3=p.bridge.r3[:31])),
    lambda p: replace(p, bridge=replace(p.bridge, r1=math.nan)),
    lambda p: replace(p, comparator=replace(p.comparator, gilbert_v=p.comparator.gilbert_v[:-1])),
    lambda p: replace(p, comparator=replace(p.comparator, delta_rad=p.comparator.delta_rad[::-1])),
    lambda p: replace(p, limiter=replace(p.limiter, top_v=np.full(41, np.inf))),
    lambda p: replace(p, noise=replace(p.noise, lo_in_v2_per_hz=np.zeros(4))),
    lambda p: replace(p, buffer=replace(p.buffer, response=None)),
])
def test_missing_or_garbled_parameters_fail(change):
    with pytest.raises(ModelError):
        Macro(change(ideal_params()))


def test_a_phase_outside_the_comparator_run_fails():
    macro = Macro(ideal_params())
    with pytest.raises(ModelError):
        macro.static_output(10.3e6)


def test_centre_and_trim_reach_of_the_ideal_macro():
    # R3 steps by 1% of the balance a code, so code 0 and code 31 balance
    # where the reactance is 15% above and 16% below its centre value.
    macro = Macro(ideal_params())
    centre = reactance(model.CENTRE_HZ)
    freq = np.linspace(10.60e6, 10.80e6, 20001)
    expected = [freq[np.argmin(np.abs(reactance(freq) - centre * factor))] for factor in (1.15, 0.84)]

    assert macro.centre_hz(15) == pytest.approx(model.CENTRE_HZ, abs=2)
    low, high = macro.trim_reach_khz()
    assert sorted([low, high]) == pytest.approx(sorted((value - model.CENTRE_HZ) / 1e3 for value in expected), abs=0.02)
    assert low < 0 < high
