# ==============================================================================
# test_model.py  known answers for the macro model and its figures
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nq import blocks, model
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
    low, high = sorted((macro.centre_hz(code) - model.CENTRE_HZ) / 1e3 for code in (0, 31))
    assert [low, high] == pytest.approx(sorted((value - model.CENTRE_HZ) / 1e3 for value in expected), abs=0.02)
    assert low < 0 < high


# ------------------------------------------------------------------------------
# The product's code handed to the model
# ------------------------------------------------------------------------------

def law_log(code):
    return math.log(1.0 / (1.0 / 1.242 + code / 77.0))


@pytest.mark.parametrize("code", [12, 18])
def test_figures_are_read_at_the_code_handed_over(code):
    # A limiter that does not limit, so AM reaches the output and rejection is finite.
    macro = Macro(ideal_params(limiting=False))
    handed = model.figures(macro, code)
    balanced = model.figures(macro, 15)
    assert handed.code == code and balanced.code == 15
    assert handed.thd_pct > balanced.thd_pct
    assert model.figures(macro).code == macro.trim_code() == 15


def test_reach_from_the_balance_at_the_chosen_code_is_the_centre_shift():
    macro = Macro(ideal_params())
    centre = {code: macro.centre_hz(code) for code in (0, 15, 31)}
    low, high = macro.reach_from_balance_khz(15, law_log(15))
    assert [low, high] == pytest.approx(sorted([(centre[0] - centre[15]) / 1e3, (centre[31] - centre[15]) / 1e3]),
                                        rel=1e-9)


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_reach_moves_with_the_balance_in_proportion(shift):
    # The balance a tenth of a code off the chosen code: each end's reach is
    # the chosen code's shift, scaled by its distance in ln(R3) from the balance.
    macro = Macro(ideal_params())
    centre = {code: macro.centre_hz(code) for code in (0, 15, 31)}
    balance = law_log(15) + shift
    expected = sorted((centre[end] - centre[15]) / 1e3 * (law_log(end) - balance) / (law_log(end) - law_log(15))
                      for end in (0, 31))
    assert list(macro.reach_from_balance_khz(15, balance)) == pytest.approx(expected, rel=1e-9)
    assert list(macro.reach_from_balance_khz(15, balance)) != pytest.approx(
        list(macro.reach_from_balance_khz(15, law_log(15))), rel=1e-3)


def test_reach_of_a_die_pinned_at_code_0_takes_the_other_end_slope():
    macro = Macro(ideal_params(balance_code=3))
    per_neper = (macro.centre_hz(31) - macro.centre_hz(0)) / (law_log(31) - law_log(0))
    balance = law_log(0) + 0.02
    low, high = macro.reach_from_balance_khz(0, balance)
    expected = sorted([per_neper * (law_log(0) - balance) / 1e3, per_neper * (law_log(31) - balance) / 1e3])
    assert [low, high] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("balance", [math.nan, math.inf, "0.1", None])
def test_garbled_balance_fails(balance):
    with pytest.raises(ModelError):
        Macro(ideal_params()).reach_from_balance_khz(15, balance)


def test_off_centre_thd_is_read_either_side_of_the_trimmed_centre():
    macro = Macro(ideal_params())
    found = model.off_centre_thd(macro, 15, 5e3)
    centre = macro.centre_hz(15)
    above = thd_pct(macro.audio(15, 0.031, deviation_hz=75e3, carrier_hz=centre + 5e3))
    below = thd_pct(macro.audio(15, 0.031, deviation_hz=75e3, carrier_hz=centre - 5e3))
    assert found["thd_above_pct"] == pytest.approx(above, rel=1e-12)
    assert found["thd_below_pct"] == pytest.approx(below, rel=1e-12)
    assert above != pytest.approx(below, rel=1e-3)
    assert found["thd_off_centre_pct"] == max(above, below)
    assert found["trimmed_centre_khz"] == pytest.approx((centre - model.CENTRE_HZ) / 1e3, abs=1e-9)
    assert found["thd_off_centre_pct"] > thd_pct(macro.audio(15, 0.031, deviation_hz=75e3))


# ------------------------------------------------------------------------------
# Bridge delay, AM-to-PM and the limiter's noise
# ------------------------------------------------------------------------------

def hand_group_delay(code=15, params=None, resonator=LOSSLESS):
    """d(phase)/d(omega) of pi - 2 atan(X / R3) at the centre.

    X = -1 / B with B = w C0 - 1 / (w Lm - 1 / (w Cm)), so X' = B' / B^2."""
    params = params or ideal_params()
    omega = 2 * np.pi * model.CENTRE_HZ
    motional = omega * resonator.lm - 1 / (omega * resonator.cm)
    susceptance = omega * resonator.c0 - 1 / motional
    slope = (resonator.c0 + (resonator.lm + 1 / (omega ** 2 * resonator.cm)) / motional ** 2) / susceptance ** 2
    r3 = params.bridge.r3[code]
    return -2 * slope * r3 / (r3 ** 2 + (-1 / susceptance) ** 2)


@pytest.mark.parametrize("code", [0, 15, 31])
def test_group_delay_of_the_ideal_bridge_is_the_hand_value(code):
    tau = hand_group_delay(code)

    assert Macro(ideal_params()).group_delay(code) == pytest.approx(tau, rel=1e-4)
    assert -1.3e-6 < tau < -1.2e-6


def test_limiter_noise_reaches_the_output_through_the_bridge_delay():
    # The limiter's stage has a gain of 1000 at the carrier (1e-12 out over
    # 1e-18 in), so a 10 mV source crosses at 10 w V/s and (w / slew)^2 is
    # 1e-2. Its phase noise is common to both ports and reaches them as
    # 2 pi f tau times itself, which over a flat band integrates to
    # (2 pi tau)^2 (f2^3 - f1^3) / 3.
    macro = Macro(ideal_params())
    phase = 2 * 1e-2 * (5e-12 + 135e-18)
    low, high = model.AUDIO_BAND_HZ
    conversion = (2 * np.pi * hand_group_delay()) ** 2 * (high ** 3 - low ** 3) / 3

    budget = model.noise_budget(macro, 15, 0.010)
    assert budget.limiter == pytest.approx((0.75 * GAIN) ** 2 * phase * conversion, rel=1e-3)


@pytest.mark.parametrize("am_to_pm", [0.2, -0.2])
def test_rf_port_am_to_pm_turns_with_the_port_amplitude(am_to_pm):
    params = ideal_params()
    params = replace(params, comparator=replace(params.comparator, port_ratio=0.8, rf_delay_per_neper=am_to_pm))
    ratio = np.array([1.6 * np.exp(1.2j), 0.4 * np.exp(1.2j), 0.8 * np.exp(1.7j)])

    expected = np.array([1.2, 1.2, 1.7]) + am_to_pm * np.log([2.0, 0.5, 1.0])
    assert Macro(params).port_phase(ratio) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("am_to_pm", [0.05, -0.05])
def test_limiter_am_to_pm_turns_am_into_a_known_tone(am_to_pm):
    # A flat top whose phase moves am_to_pm a neper. 30% AM gives it a phase
    # of am_to_pm ln(1 + 0.3 cos), whose fundamental is 2 r am_to_pm cos with
    # r = (1 - sqrt(1 - 0.09)) / 0.3. The bridge turns the rate of that phase
    # into port phase through tau, so the tone at the output is
    # -0.75 GAIN tau 2 r am_to_pm w_a sin.
    params = ideal_params()
    levels = params.limiter.input_v
    params = replace(params, limiter=replace(params.limiter, top_rad=am_to_pm * np.log(levels / 0.010)))
    r = (1 - math.sqrt(1 - 0.09)) / 0.3
    sine = -0.75 * GAIN * hand_group_delay() * 2 * r * am_to_pm * 2 * np.pi * model.TONE_HZ

    line = 2 * np.fft.rfft(Macro(params).audio(15, 0.010, am_depth=0.3))[1] / POINTS
    assert -line.imag == pytest.approx(sine, rel=1e-3)
    assert abs(line.real) < 0.01 * abs(sine)


# ------------------------------------------------------------------------------
# Parameters from a block record
# ------------------------------------------------------------------------------

# A comparator record of its own: eleven steps at full scale from 30 to
# 150 deg, then 114, 90 and 66 deg at 0.7. The 90 deg steps
# (5 and 12) set the port ratio and the RF port's AM-to-PM, and every other
# step holds other port levels and delays. Each test sets the RF delay of step 12.
RF_IN_V    = [6.40e-3, 6.35e-3, 6.30e-3, 6.25e-3, 6.20e-3, 6.10e-3, 6.05e-3, 6.00e-3, 5.95e-3, 5.90e-3,
              5.85e-3, 4.20e-3, 4.27e-3, 4.35e-3]
LO_IN_V    = [6.60e-3, 6.62e-3, 6.64e-3, 6.66e-3, 6.68e-3, 6.70e-3, 6.72e-3, 6.74e-3, 6.76e-3, 6.78e-3,
              6.80e-3, 4.66e-3, 4.69e-3, 4.72e-3]
RF_DELAY   = [-0.90, -0.89, -0.88, -0.87, -0.87, -0.86, -0.85, -0.85, -0.84, -0.83, -0.82, -0.78, None, -0.95]
TOP_V      = [0.0131, 0.0136, 0.0140, 0.0143, 0.0145, 0.0146, 0.0147, 0.0148, 0.0149, 0.0150]


def block_record(rf_delay_low):
    levels = np.array(blocks.LEVELS_V) * 0.9998
    phi = np.radians(list(range(30, 151, 12)) + [114, 90, 66])
    scale = np.array([1.0] * 11 + [0.7] * 3)
    steps = scale.size
    delta = phi + 0.02
    rf_delay = np.array([rf_delay_low if value is None else value for value in RF_DELAY])
    freq = np.logspace(1, 9.5, 171)
    return blocks.Blocks(
        input_v=levels, output_v=np.full(levels.size, 0.375), output_rad=np.full(levels.size, -1.5),
        top_v=np.array(TOP_V), top_rad=0.04 * np.log(levels / 0.01), slew_v_per_s=2.3e7,
        harmonic_freq_hz=np.array(blocks.HARMONIC_HZ), top_h2=np.full(3, 0.04 + 0j), top_h3=np.full(3, 0.016j),
        r_arm_ohm=10.4e3, r3_ohm=np.linspace(1360, 910, 32), ratio_shorted=-0.97 + 0.03j, ratio_open=0.99 - 0.05j,
        ratio_freq_hz=np.array(blocks.BRIDGE_HZ), ratio_shorted_sweep=np.zeros(3), ratio_open_sweep=np.zeros(3),
        y_res_s=9.1e-4 + 2.8e-5j, phi_set_rad=phi, scale=scale, delta_rad=delta,
        step_freq_hz=np.full(steps, 10.7e6), lo_in_h3=np.zeros(steps), rf_in_h3=np.zeros(steps),
        lo_in_v=np.array(LO_IN_V), rf_in_v=np.array(RF_IN_V), gilbert_v=-0.3 * np.cos(delta) * scale,
        audio_v=np.zeros(steps), lo_out_v=np.full(steps, 0.39), rf_out_v=np.full(steps, 0.38),
        lo_delay_rad=np.full(steps, -0.84), rf_delay_rad=rf_delay, lo_slew_v_per_s=3.1e7,
        rf_slew_v_per_s=2.9e7, gilbert_cm_v=1.6, freq_hz=freq, lo_v2_per_hz=np.full(freq.size, 4e-12),
        rf_v2_per_hz=np.full(freq.size, 1e-12), lo_in_v2_per_hz=np.full(freq.size, 1e-15),
        rf_in_v2_per_hz=np.full(freq.size, 1e-15), limiter_freq_hz=freq, limiter_v2_per_hz=np.full(freq.size, 1e-10),
        limiter_in_v2_per_hz=np.full(freq.size, 1e-16), input_v2_per_hz=5.2e-16, audio_freq_hz=freq,
        audio_v2_per_hz=np.full(freq.size, 1.7e-12), poly_noise_ratio=1.0, buffer_freq_hz=freq,
        buffer_response=np.full(freq.size, -0.675 + 0j), dc_in_v=np.linspace(-0.37, 0.37, 81),
        dc_out_v=np.linspace(0.25, -0.25, 81))


def test_from_blocks_drives_the_comparator_at_the_nominal_top():
    params = model.from_blocks(block_record(-0.80), LOSSLESS)

    assert params.comparator.drive_v == 0.0145
    assert params.limiter.top_v == pytest.approx(TOP_V)
    assert params.limiter.top_rad == pytest.approx(0.04 * np.log(np.array(blocks.LEVELS_V) * 0.9998 / 0.01))


def test_from_blocks_port_ratio_is_rf_over_lo_at_quadrature():
    params = model.from_blocks(block_record(-0.80), LOSSLESS)

    assert params.comparator.port_ratio == pytest.approx(6.10 / 6.70, rel=1e-12)
    assert params.comparator.low_scale == 0.7
    assert params.comparator.delta_rad == pytest.approx(np.radians(range(30, 151, 12)) + 0.02)
    assert params.comparator.low_delta_rad == pytest.approx(np.radians([66, 90, 114]) + 0.02)


@pytest.mark.parametrize("rf_delay_low, am_to_pm", [(-0.80, 0.06 / math.log(0.7)), (-0.92, -0.06 / math.log(0.7))],
                         ids=["less_delay_at_low_scale", "more_delay_at_low_scale"])
def test_from_blocks_rf_am_to_pm_in_both_signs(rf_delay_low, am_to_pm):
    # 4.27 mV at 0.7 scale against 6.10 mV at full scale is a step of ln 0.7.
    params = model.from_blocks(block_record(rf_delay_low), LOSSLESS)

    assert params.comparator.rf_delay_per_neper == pytest.approx(am_to_pm, rel=1e-9)
    assert (params.comparator.rf_delay_per_neper > 0) == (rf_delay_low < -0.86)


def test_from_blocks_keeps_the_buffer_static_transfer():
    params = model.from_blocks(block_record(-0.80), LOSSLESS)

    assert params.buffer.static_in_v == pytest.approx(np.linspace(-0.37, 0.37, 81))
    assert params.buffer.static_out_v == pytest.approx(np.linspace(0.25, -0.25, 81))


# ------------------------------------------------------------------------------
# Drive harmonics in the comparator run
# ------------------------------------------------------------------------------

BAND = np.array([10.625e6, 10.700e6, 10.775e6])
STEP_PHI = np.radians([phi for phi, _ in blocks.COMPARATOR_STEPS])
TINY_OHM = 1e-9


def drive(h3=(0.018, 0.016, 0.014), h2=None):
    shares = {3: np.asarray(h3, dtype=complex)}
    if h2 is not None:
        shares[2] = np.asarray(h2, dtype=complex)
    return model.Drive(freq_hz=BAND, shares=shares)


def hand_step_freq(phi, code=15, params=None):
    """Where pi - 2 atan(X / R3) of the ideal bridge equals phi, clamped to the band."""
    params = params or ideal_params()
    grid = np.linspace(BAND[0], BAND[-1], 150001)
    phase = np.pi - 2 * np.arctan(reactance(grid) / params.bridge.r3[code])
    return grid[np.argmin(np.abs(phase - phi))]


def test_share_at_passes_through_the_drive_points_and_its_parabola():
    shares = np.array([0.018 - 0.004j, 0.016, 0.015 + 0.002j])
    found = model.share_at(model.Drive(freq_hz=BAND, shares={3: shares}), 3, np.append(BAND, 10.6625e6))
    assert found[:3] == pytest.approx(shares, abs=1e-12)
    # the parabola through the three points, a quarter of the band from the low edge
    assert found[3] == pytest.approx(0.375 * shares[0] + 0.75 * shares[1] - 0.125 * shares[2], abs=1e-12)


def test_each_step_stands_for_the_frequency_of_its_port_phase():
    # With no drive resistance and no shunts, tap A is half the top and each
    # step's port phase is the phase it sets.
    found = model.run_harmonics(ideal_params().bridge, drive(), 15, STEP_PHI, TINY_OHM, 15)
    expected = [hand_step_freq(phi) for phi in STEP_PHI]
    assert found.freq_hz == pytest.approx(expected, abs=2.0)
    assert found.freq_hz[blocks.COMPARATOR_STEPS.index((90, 1.0))] == pytest.approx(model.CENTRE_HZ, abs=2.0)
    assert found.freq_hz[0] == BAND[-1] and found.freq_hz[12] == BAND[0]


def test_the_trimmed_code_moves_the_step_frequencies():
    at_15 = model.run_harmonics(ideal_params().bridge, drive(), 15, STEP_PHI, TINY_OHM, 15)
    at_20 = model.run_harmonics(ideal_params().bridge, drive(), 20, STEP_PHI, TINY_OHM, 15)
    middle = blocks.COMPARATOR_STEPS.index((90, 1.0))
    assert at_20.freq_hz[middle] == pytest.approx(hand_step_freq(np.pi / 2, code=20), abs=2.0)
    assert at_20.freq_hz[middle] < at_15.freq_hz[middle] - 5e3


def test_harmonic_sources_are_the_shares_on_the_run_fundamental_and_tap_b():
    # The top source is sin, the cosine phasor -j, so the third harmonic's
    # share h lands on the top as h (-j)^3 = j h, and on res through tap B.
    params = ideal_params()
    shares = np.array([0.018 - 0.004j, 0.016 + 0.001j, 0.014 + 0.003j])
    found = model.run_harmonics(params.bridge, model.Drive(freq_hz=BAND, shares={3: shares}), 15, STEP_PHI,
                                TINY_OHM, 15)
    share = model.share_at(model.Drive(freq_hz=BAND, shares={3: shares}), 3, found.freq_hz)
    assert found.top[3] == pytest.approx(1j * share, abs=1e-12)
    assert found.res[3] == pytest.approx(tap_b(params.bridge, 3 * found.freq_hz, 15) * 1j * share, abs=1e-12)
    assert found.top[3][0] == pytest.approx(1j * shares[2], abs=1e-12)
    assert found.top[3][12] == pytest.approx(1j * shares[0], abs=1e-12)


def test_a_doubled_harmonic_doubles_only_its_own_sources():
    bridge = ideal_params().bridge
    once = model.run_harmonics(bridge, drive(h2=(0.04, 0.04, 0.04)), 15, STEP_PHI, blocks.DRIVE_OHM, 15)
    twice = model.run_harmonics(bridge, drive(h3=(0.036, 0.032, 0.028), h2=(0.04, 0.04, 0.04)), 15, STEP_PHI,
                                blocks.DRIVE_OHM, 15)
    assert twice.top[3] == pytest.approx(2 * once.top[3], rel=1e-12)
    assert twice.res[3] == pytest.approx(2 * once.res[3], rel=1e-12)
    assert twice.top[2] == pytest.approx(once.top[2], rel=1e-12)


def test_a_swapped_pair_of_frequencies_is_caught():
    bridge = ideal_params().bridge
    with pytest.raises(ModelError, match="rise"):
        model.run_harmonics(bridge, model.Drive(freq_hz=BAND[::-1], shares={3: np.array([0.018, 0.016, 0.014])}),
                            15, STEP_PHI, TINY_OHM, 15)
    # Shares swapped between the edges reach the other end of the run.
    kept = model.run_harmonics(bridge, drive((0.018, 0.016, 0.014)), 15, STEP_PHI, TINY_OHM, 15)
    swapped = model.run_harmonics(bridge, drive((0.014, 0.016, 0.018)), 15, STEP_PHI, TINY_OHM, 15)
    assert abs(kept.top[3][12]) == pytest.approx(0.018) and abs(swapped.top[3][12]) == pytest.approx(0.014)


def test_sources_make_up_for_the_drive_resistance():
    # Through 100 Ohm into the core's admittance the pins get exactly the
    # shares on their own fundamentals, and res gets tap B's transfer.
    params = ideal_params()
    bridge = replace(params.bridge, y_a=2e-6 + 9e-5j, y_b=1e-6 + 2e-5j)
    found = model.run_harmonics(bridge, drive(), 15, STEP_PHI, blocks.DRIVE_OHM, 15)
    first = np.linalg.solve(np.eye(2) + 100 * model.core_admittance(bridge, model.BLOCK_HZ, 15),
                            np.array([np.full(STEP_PHI.size, -1j), -0.5j * (1 + np.exp(1j * STEP_PHI))]))
    pins = np.linalg.solve(np.eye(2) + 100 * model.core_admittance(bridge, 3 * model.BLOCK_HZ, 15),
                           np.array([found.top[3], found.res[3]]))
    share = model.share_at(drive(), 3, found.freq_hz)
    assert pins[0] == pytest.approx(share * first[0] ** 3 / np.abs(first[0]) ** 2, rel=1e-9)
    assert pins[1] == pytest.approx(tap_b(bridge, 3 * found.freq_hz, 15) * pins[0], rel=1e-9)
    # the step's port phase through the drive resistance, against the bridge at its frequency
    tap = tap_a(bridge, model.BLOCK_HZ)
    delta = np.angle((first[1] - tap * first[0]) / (first[0] - tap * first[0]))
    inside = (found.freq_hz > BAND[0]) & (found.freq_hz < BAND[-1])
    assert np.angle(port_ratio(bridge, found.freq_hz[inside], 15)) == pytest.approx(delta[inside], abs=1e-4)
    assert np.max(np.abs(delta - STEP_PHI)) > 0.01


def test_no_harmonics_give_no_sources():
    found = model.run_harmonics(ideal_params().bridge, drive((0, 0, 0), h2=(0, 0, 0)), 15, STEP_PHI,
                                blocks.DRIVE_OHM, 15)
    assert not any(np.any(found.top[order]) or np.any(found.res[order]) for order in (2, 3))


@pytest.mark.parametrize("change", [
    lambda d: replace(d, shares={}),
    lambda d: replace(d, shares={3: np.array([0.018, np.nan, 0.014])}),
    lambda d: replace(d, shares={3: np.array([0.018, 0.016])}),
    lambda d: replace(d, shares={1: np.array([0.018, 0.016, 0.014])}),
    lambda d: replace(d, shares={3: np.array([0.018, 0.6, 0.014])}),
    lambda d: replace(d, shares={3: ["a", "b", "c"]}),
    lambda d: replace(d, freq_hz=np.array([10.625e6, 10.625e6, 10.775e6])),
    lambda d: replace(d, freq_hz=None),
])
def test_missing_or_garbled_harmonics_fail(change):
    with pytest.raises(ModelError):
        model.run_harmonics(ideal_params().bridge, change(drive()), 15, STEP_PHI, blocks.DRIVE_OHM, 15)


# ------------------------------------------------------------------------------
# Top harmonics against the model's THD
# ------------------------------------------------------------------------------

# A comparator run by hand: the pins' phasors through the drive resistance
# as ngspice would give them, ports that switch where their inputs cross
# zero but pass only PORT_SHARE of the harmonics' crossing shift to the
# gates, and an ideal multiplier. In the model bench at the fast corner the
# transistor comparator's output moved with the harmonics as 0.60 of the
# input crossings' shift, with the same sign and shape across the band.
# The bridge is that run's (fast, R3 from the trim law through its code 15),
# and the shares are its limiter run's at 31 mV.
PORT_SHARE = 0.6
GRID = np.linspace(0, 2 * np.pi, 1 << 16, endpoint=False)
FAST_H2 = np.array([4.361, 4.185, 4.304]) / 100 * np.exp(1j * np.radians([170.5, 174.6, -170.6]))
FAST_H3 = np.array([1.896, 1.582, 1.406]) / 100 * np.exp(1j * np.radians([-29.7, -25.2, -0.8]))


def fast_params():
    law = np.array([model.trim.r3_ratio(code) for code in range(model.CODES)])
    bridge = Bridge(r1=4568.85, r2=4568.85, r3=992.587 * law / law[15], y_a=6.835e-6 + 6.377e-6j,
                    y_b=1.739e-6 + 2.173e-5j, resonator=read_resonator())
    return replace(ideal_params(), bridge=bridge)


def rising_and_falling(wave):
    below = wave < 0
    edges = []
    for found in (np.nonzero(below & ~np.roll(below, -1))[0], np.nonzero(~below & np.roll(below, -1))[0]):
        index = found[0]
        share = wave[index] / (wave[index] - wave[(index + 1) % GRID.size])
        edges.append(GRID[index] + share * (GRID[1] - GRID[0]))
    return np.array(edges)


def gate(phasors):
    wave = sum(np.real(value * np.exp(1j * order * GRID)) for order, value in phasors.items())
    pure = rising_and_falling(np.real(phasors[1] * np.exp(1j * GRID)))
    up, down = pure + PORT_SHARE * wrap(rising_and_falling(wave) - pure)
    return np.where((GRID - up) % (2 * np.pi) < (down - up) % (2 * np.pi), 1.0, -1.0)


def wrap(angle):
    return (angle + np.pi) % (2 * np.pi) - np.pi


def hand_comparator(params, shares, code):
    bridge = params.bridge
    found = model.run_harmonics(bridge, model.Drive(freq_hz=BAND, shares=shares), code, STEP_PHI,
                                blocks.DRIVE_OHM, blocks.CODE)

    def ports(order, sources):
        network = np.eye(2) + blocks.DRIVE_OHM * model.core_admittance(bridge, order * model.BLOCK_HZ, blocks.CODE)
        top, res = np.linalg.solve(network, sources)
        tap = tap_a(bridge, order * model.BLOCK_HZ) * top
        return top - tap, res - tap

    lo, rf = ports(1, np.array([np.full(STEP_PHI.size, -1j), -0.5j * (1 + np.exp(1j * STEP_PHI))]))
    harmonics = {order: ports(order, np.array([found.top[order], found.res[order]])) for order in found.top}
    output = []
    for step in range(STEP_PHI.size):
        lo_gate = gate({1: lo[step], **{order: pair[0][step] for order, pair in harmonics.items()}})
        rf_gate = gate({1: rf[step], **{order: pair[1][step] for order, pair in harmonics.items()}})
        output.append(-GAIN * np.pi / 2 * np.mean(lo_gate * rf_gate))
    delta, output = np.angle(rf / lo), np.array(output)
    full = np.array([size == 1.0 for _, size in blocks.COMPARATOR_STEPS])
    low = np.argsort(delta[~full])
    return replace(params.comparator, delta_rad=delta[full], gilbert_v=output[full], low_scale=0.7,
                   low_delta_rad=delta[~full][low], low_gilbert_v=output[~full][low],
                   port_ratio=float(abs(rf[6] / lo[6])))


def hand_thd(shares):
    params = fast_params()
    code = Macro(params).trim_code()
    macro = Macro(replace(params, comparator=hand_comparator(params, shares, code)))
    return thd_pct(macro.audio(code, 0.031, deviation_hz=75e3))


def test_harmonics_of_zero_give_the_pure_sine_thd_exactly():
    zero = np.zeros(3, dtype=complex)
    assert hand_thd({2: zero, 3: zero}) == hand_thd({3: zero})
    params = fast_params()
    code = Macro(params).trim_code()
    pure = hand_comparator(params, {3: zero}, code)
    assert pure.gilbert_v == pytest.approx(GAIN * (pure.delta_rad - QUADRATURE), abs=2e-4)


def test_the_third_harmonic_raises_thd_at_its_measured_phase_and_lowers_it_reversed():
    pure = hand_thd({3: np.zeros(3, dtype=complex)})
    measured = hand_thd({3: FAST_H3})
    reversed_sign = hand_thd({3: -FAST_H3})
    # 0.84% with a pure sine, 1.71% at the measured phase, 0.77% reversed
    assert measured > pure + 0.6
    assert reversed_sign < pure - 0.04
    # the second harmonic alone moves it far less (0.98%)
    assert abs(hand_thd({2: FAST_H2}) - pure) < 0.25
