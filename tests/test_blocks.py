# ==============================================================================
# test_blocks.py  known answers for the block readback and measurements
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from nq import blocks, spice
from nq.blocks import (complex_columns, line_levels, poly_ratio, read_noise, read_table, relative_phase,
                       staircase, step_means, step_phasors, window, wrap)
from nq.macro import Conditions
from nq.measure import MeasurementError
from nq.spectrum import crossing_slope, period_mean, phasor

CASES = Path(__file__).parent / "cases" / "blocks"
FREQ = 10.7e6
OMEGA = 2 * np.pi * FREQ
TT = Conditions(vdd=1.8, temp=27.0)


def record(amplitude, phase, cycles=12.4, points=6000, offset=0.0, start=0.0):
    time = start + np.linspace(0, cycles / FREQ, points)
    return time, offset + amplitude * np.cos(OMEGA * time + phase)


# ------------------------------------------------------------------------------
# Phase and amplitude of the fundamental
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 0.7, -2.5, 3.0])
def test_known_phase_and_amplitude(phase):
    time, volts = record(0.030, phase, offset=0.9)
    found = phasor(time, volts, FREQ, cycles=10)
    assert abs(found) == pytest.approx(0.030, rel=1e-4)
    assert wrap(np.angle(found) - phase) == pytest.approx(0.0, abs=1e-4)


def test_phase_is_referred_to_time_zero():
    # 10 ns later in a record that starts 1 us in, a sine's phase is -pi/2 all the same.
    time = 1e-6 + np.linspace(0, 8 / FREQ, 3000)
    found = phasor(time, 0.01 * np.sin(OMEGA * time), FREQ, cycles=8)
    assert np.angle(found) == pytest.approx(-np.pi / 2, abs=1e-4)


def test_twice_the_amplitude_and_a_sign_flip():
    time, volts = record(0.020, 0.3)
    once = phasor(time, volts, FREQ)
    assert phasor(time, 2 * volts, FREQ) == pytest.approx(2 * once, rel=1e-12)
    assert relative_phase(phasor(time, -volts, FREQ), once) == pytest.approx(-np.pi, abs=1e-9)


def test_swapped_inputs_negate_the_phase_difference():
    time, lo = record(0.007, 0.2)
    _, rf = record(0.005, 0.2 + 1.1)
    lo_phasor, rf_phasor = phasor(time, lo, FREQ), phasor(time, rf, FREQ)
    assert relative_phase(rf_phasor, lo_phasor) == pytest.approx(1.1, abs=1e-4)
    assert relative_phase(lo_phasor, rf_phasor) == pytest.approx(-1.1, abs=1e-4)


@pytest.mark.parametrize("angle, folded", [(0.5, 0.5), (-0.5, -0.5), (3.5, 3.5 - 2 * np.pi),
                                           (-3.5, 2 * np.pi - 3.5), (7.0, 7.0 - 2 * np.pi)])
def test_wrap(angle, folded):
    assert wrap(angle) == pytest.approx(folded, abs=1e-12)


# ------------------------------------------------------------------------------
# Means and edge rates
# ------------------------------------------------------------------------------

def test_mean_over_whole_periods_drops_the_ripple():
    time, volts = record(0.2, 0.4, cycles=9.3, offset=-0.035)
    volts = volts + 0.05 * np.cos(2 * OMEGA * time)
    assert period_mean(time, volts, FREQ, cycles=8) == pytest.approx(-0.035, abs=1e-6)
    assert period_mean(time, 2 * volts, FREQ, cycles=8) == pytest.approx(-0.070, abs=2e-6)


def test_slope_at_zero_crossings_of_a_sine():
    time, volts = record(0.35, 0.0, points=20000)
    assert crossing_slope(time, volts, FREQ, cycles=10) == pytest.approx(0.35 * OMEGA, rel=1e-3)
    assert crossing_slope(time, 2 * volts, FREQ, cycles=10) == pytest.approx(0.70 * OMEGA, rel=1e-3)


def test_slope_of_a_triangle_is_its_edge_rate():
    # 0.4 V peak, rising and falling in half a period each: 1.6 V a period.
    time = np.linspace(0, 6 / FREQ, 6001)
    share = (time * FREQ) % 1
    volts = 0.4 * (1 - 4 * np.abs(share - 0.5))
    assert crossing_slope(time, volts, FREQ, cycles=5) == pytest.approx(1.6 * FREQ, rel=1e-6)


@pytest.mark.parametrize("change", ["offset", "ringing"])
def test_slope_without_clean_crossings_fails(change):
    time, volts = record(0.1, 0.0, points=20000)
    if change == "offset":
        volts = volts + 0.2
    else:
        volts = volts + 0.2 * np.cos(7 * OMEGA * time)
    with pytest.raises(MeasurementError, match="crossings"):
        crossing_slope(time, volts, FREQ, cycles=10)


# ------------------------------------------------------------------------------
# Steps of a staircase
# ------------------------------------------------------------------------------

def two_steps(first, second):
    """Two 2 us steps, (amplitude, phase, mean) each, sampled every 0.5 ns."""
    time = np.arange(0, 4e-6 + 1e-13, 0.5e-9)
    volts = np.empty_like(time)
    for (amplitude, phase, mean), part in zip((first, second), (time < 2e-6, time >= 2e-6)):
        volts[part] = mean + amplitude * np.cos(OMEGA * time[part] + phase)
    return time, volts


@pytest.mark.parametrize("first, second", [((0.01, 0.3, 0.0), (0.02, -0.9, 0.1)),
                                           ((0.02, -0.9, 0.1), (0.01, 0.3, 0.0))])
def test_each_step_is_read_at_its_own_end(first, second):
    time, volts = two_steps(first, second)
    found = step_phasors(time, volts, [2e-6, 4e-6], FREQ)
    assert np.abs(found) == pytest.approx([first[0], second[0]], rel=2e-3)
    assert wrap(np.angle(found) - [first[1], second[1]]) == pytest.approx([0, 0], abs=2e-3)
    assert step_means(time, volts, [2e-6, 4e-6], FREQ) == pytest.approx([first[2], second[2]], abs=1e-4)


def test_window_outside_the_record_fails():
    time, volts = two_steps((0.01, 0, 0), (0.01, 0, 0))
    with pytest.raises(MeasurementError):
        window(time, volts, 5e-6, FREQ)


def test_staircase_ramps_at_each_step_start():
    times, points = staircase([1.0, 2.0, 5.0], [3e-6, 1.5e-6, 1e-6])
    assert times == pytest.approx([0, 3e-6, 3e-6 + blocks.RAMP, 4.5e-6, 4.5e-6 + blocks.RAMP])
    assert points == [1.0, 1.0, 2.0, 2.0, 5.0]
    assert blocks.step_ends([3e-6, 1.5e-6, 1e-6]) == pytest.approx([3e-6, 4.5e-6, 5.5e-6])
    assert blocks.step_ends([3e-6, 1.5e-6, 1e-6], scale=2) == pytest.approx([6e-6, 9e-6, 11e-6])
    with pytest.raises(ValueError):
        staircase([1.0, 2.0], [1e-6])


# ------------------------------------------------------------------------------
# Harmonics of a step
# ------------------------------------------------------------------------------

def harmonic_record(shares, freq=FREQ, phase=0.6, start=2e-6, points=4000):
    """A 12 mV fundamental at phase with each order's share, from start for 7 periods."""
    time = start + np.linspace(0, 7 / freq, points)
    theta = 2 * np.pi * freq * time
    first = 0.012 * np.exp(1j * phase)
    volts = 0.9 + np.real(first * np.exp(1j * theta))
    for order, share in shares.items():
        volts += np.real(share * 0.012 * np.exp(1j * order * phase) * np.exp(1j * order * theta))
    return time, volts


@pytest.mark.parametrize("phase", [0.0, 1.1, -2.7])
def test_harmonic_shares_are_read_against_the_fundamental(phase):
    h2, h3 = 0.04 * np.exp(2.9j), 0.016 * np.exp(-0.6j)
    time, volts = harmonic_record({2: h2, 3: h3}, phase=phase)
    found = blocks.harmonic_shares(time, volts, time[-1], FREQ)
    assert found == pytest.approx([h2, h3], abs=1e-5)


def test_harmonic_shares_catch_a_doubled_harmonic_and_a_reversed_sign():
    h3 = 0.016 * np.exp(-0.6j)
    time, volts = harmonic_record({3: h3})
    _, doubled = harmonic_record({3: 2 * h3})
    _, reversed_sign = harmonic_record({3: -h3})
    once = blocks.harmonic_shares(time, volts, time[-1], FREQ, orders=(3,))[0]
    assert blocks.harmonic_shares(time, doubled, time[-1], FREQ, orders=(3,))[0] == pytest.approx(2 * once, abs=1e-5)
    assert blocks.harmonic_shares(time, reversed_sign, time[-1], FREQ, orders=(3,))[0] == pytest.approx(-once,
                                                                                                        abs=1e-5)
    assert blocks.harmonic_shares(time, volts, time[-1], FREQ, orders=(2,))[0] == pytest.approx(0, abs=1e-5)


def test_harmonic_shares_of_a_flat_record_fail():
    time = np.linspace(0, 7 / FREQ, 2000)
    with pytest.raises(MeasurementError, match="no fundamental"):
        blocks.harmonic_shares(time, np.full(time.size, 0.9), time[-1], FREQ)


@pytest.mark.parametrize("freq", [10.625e6, 10.775e6])
def test_step_frequency_from_the_crossings(freq):
    time = np.linspace(0, 7 / freq, 5000)
    volts = 0.031 * np.sin(2 * np.pi * freq * time + 0.3)
    assert blocks.step_frequency(time, volts, time[-1], freq) == pytest.approx(freq, rel=1e-5)
    assert blocks.step_frequency(time, volts, time[-1], 10.7e6) == pytest.approx(freq, rel=1e-5)


def test_step_frequency_of_a_silent_step_fails():
    time = np.linspace(0, 7 / FREQ, 5000)
    with pytest.raises(MeasurementError, match="crossings"):
        blocks.step_frequency(time, np.zeros(time.size), time[-1], FREQ)


def test_limiter_plan_reads_the_centre_on_the_staircase_and_ends_in_the_band_edges():
    levels, freqs, lengths = blocks.limiter_plan()
    assert levels[:-2] == blocks.LEVELS_V and levels[-2:] == [31e-3, 31e-3]
    assert freqs[-2:] == [10.625e6, 10.775e6] and set(freqs[:-2]) == {blocks.CENTRE_HZ}
    assert len(lengths) == len(levels)
    steps = blocks.harmonic_steps()
    assert [freqs[step] for step in steps] == blocks.HARMONIC_HZ == [10.625e6, 10.700e6, 10.775e6]
    assert [levels[step] for step in steps] == [31e-3] * 3
    assert steps[1] == blocks.LEVELS_V.index(31e-3)


def test_limiter_plan_without_a_step_at_the_harmonic_level_fails(monkeypatch):
    monkeypatch.setattr(blocks, "HARMONIC_LEVEL_V", 30e-3)
    with pytest.raises(ValueError):
        blocks.harmonic_steps()


def test_limiter_deck_steps_the_frequency_with_a_continuous_phase():
    text = blocks.limiter_deck("* tt", "cells.spice", TT)
    source = next(line for line in text.splitlines() if line.startswith("bif"))
    start = sum(blocks.LIMITER_STEPS)
    assert f"1.07e+07*min(max(time-0,0),{start:.6g})" in source
    assert f"1.0625e+07*min(max(time-{start:.6g},0),{blocks.EDGE_STEPS[0]:.6g})" in source
    assert f"1.0775e+07*max(time-{start + blocks.EDGE_STEPS[0]:.6g},0)" in source


# ------------------------------------------------------------------------------
# Harmonics in the comparator run
# ------------------------------------------------------------------------------

def run_harmonics(top, res):
    steps = len(blocks.COMPARATOR_STEPS)
    return blocks.model.RunHarmonics(freq_hz=np.full(steps, 10.7e6),
                                     top={order: np.full(steps, value) for order, value in top.items()},
                                     res={order: np.full(steps, value) for order, value in res.items()})


def test_comparator_with_no_harmonics_is_the_pure_sine_run():
    # The stored deck is the comparator run as it stood before the harmonics.
    header = "* tt\n.temp 27\n.param vdd=1.8"
    pure = (CASES / "comparator_pure.sp").read_text()
    assert blocks.comparator_deck(header, "cells.spice", TT, 0.0145) == pure
    zeros = run_harmonics({2: 0j, 3: 0j}, {2: 0j, 3: 0j})
    assert blocks.comparator_deck(header, "cells.spice", TT, 0.0145, harmonics=zeros) == pure


def test_comparator_sources_carry_each_harmonic_part():
    harmonics = run_harmonics({2: 0j, 3: 0.02 - 0.01j}, {2: 0j, 3: -0.004 + 0.003j})
    text = blocks.comparator_deck("* tt", "cells.spice", TT, 0.0145, harmonics=harmonics)
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}

    assert "vt2c" not in lines and "vr2s" not in lines
    # Re(c exp(j 3 w t)) = Re(c) cos - Im(c) sin
    assert lines["vt3c"].startswith("vt3c t3c 0 pwl(0 0.02 ")
    assert lines["vt3s"].startswith("vt3s t3s 0 pwl(0 0.01 ")
    assert lines["vr3c"].startswith("vr3c r3c 0 pwl(0 -0.004 ")
    assert lines["vr3s"].startswith("vr3s r3s 0 pwl(0 -0.003 ")
    assert "0.0145*v(size)*(sin(67230082.79*time) + v(t3c)*cos(3*67230082.79*time) + " \
           "v(t3s)*sin(3*67230082.79*time))" in lines["btop"]
    assert "+ 0.0145*v(size)*(v(r3c)*cos(3*67230082.79*time) + v(r3s)*sin(3*67230082.79*time))" in lines["bres"]


def test_comparator_harmonics_of_the_wrong_length_fail():
    harmonics = run_harmonics({3: 0.01 + 0j}, {3: 0.01 + 0j})
    harmonics.top[3] = harmonics.top[3][:-1]
    with pytest.raises(MeasurementError, match="steps"):
        blocks.comparator_deck("* tt", "cells.spice", TT, 0.0145, harmonics=harmonics)


# ------------------------------------------------------------------------------
# Trim lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, high", [
    (0,  []),
    (15, ["th0", "th1", "th2", "b0", "b1"]),
    (16, ["th0", "th1", "th2", "th3"]),
    (2,  ["b1"]),
    (31, blocks.LINES),
])
def test_line_levels(code, high):
    levels = line_levels(code)
    assert list(levels) == blocks.LINES
    assert [line for line, level in levels.items() if level] == high


@pytest.mark.parametrize("code", [-1, 32, 15.0, True, "15"])
def test_line_levels_reject_a_bad_code(code):
    with pytest.raises(ValueError):
        line_levels(code)


# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

def test_table_reads_by_column():
    table = read_table(CASES / "table.txt", ["v(src)", "out"])
    assert table.shape == (4, 3)
    assert table[:, 0] == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert table[2, 2] == -0.4 and table[3, 1] == 0.0075


def test_complex_columns_pair_real_and_imaginary():
    table = read_table(CASES / "ratio.txt", ["shorted", "shorted"], least_rows=3)
    ratio = complex_columns(table, 1)
    assert ratio[1] == pytest.approx(-0.97 + 0.04j)
    assert ratio[0] != ratio[2]


@pytest.mark.parametrize("name, columns", [
    ("missing",    ["v(src)", "out"]),
    ("empty",      ["v(src)", "out"]),
    ("garbled",    ["v(src)", "out"]),
    ("truncated",  ["v(src)", "out"]),
    ("backwards",  ["v(src)", "out"]),
    ("not_finite", ["v(src)", "out"]),
    ("table",      ["out", "v(src)"]),
    ("table",      ["v(src)"]),
])
def test_bad_tables_fail(name, columns):
    with pytest.raises(MeasurementError):
        read_table(CASES / f"{name}.txt", columns)


def test_too_few_rows_fail():
    with pytest.raises(MeasurementError, match="rows"):
        read_table(CASES / "table.txt", ["v(src)", "out"], least_rows=5)


def test_noise_density_is_squared():
    freq, density = read_noise(CASES / "noise.txt")
    assert freq == pytest.approx([1e3, 1e4, 1e5])
    assert density == pytest.approx([16e-18, 4e-18, 1e-18], rel=1e-12)


@pytest.mark.parametrize("name", ["noise_negative", "table", "missing"])
def test_bad_noise_files_fail(name):
    with pytest.raises(MeasurementError):
        read_noise(CASES / f"{name}.txt")


def test_poly_ratio_against_4ktr():
    thermal = 4 * 1.380649e-23 * 300.15 * 10e3
    assert poly_ratio(thermal, 10e3, 27.0) == pytest.approx(1.0, rel=1e-12)
    assert poly_ratio(2 * thermal, 10e3, 27.0) == pytest.approx(2.0, rel=1e-12)
    assert poly_ratio(thermal, 20e3, 27.0) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(MeasurementError):
        poly_ratio(thermal, 0.0, 27.0)


# ------------------------------------------------------------------------------
# Runs that cannot be read
# ------------------------------------------------------------------------------

def fake_run(log, writes=()):
    def run_deck(text, folder, name, measures, timeout=900):
        (Path(folder) / f"{name}.log").write_text(log)
        for output in writes:
            (Path(folder) / output).write_text("fresh")
        return {}
    return run_deck


def test_stale_output_is_not_read(tmp_path, monkeypatch):
    (tmp_path / "limiter.txt").write_text("stale")
    monkeypatch.setattr(spice, "run_deck", fake_run("Using SPARSE 1.3 as Direct Linear Solver"))
    with pytest.raises(spice.SimulationError, match="limiter.txt"):
        blocks.run("* deck", tmp_path, "deck", ["limiter.txt"])
    assert not (tmp_path / "limiter.txt").exists()


def test_fresh_output_is_accepted(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_deck", fake_run("Using SPARSE 1.3 as Direct Linear Solver", ["out.txt"]))
    blocks.run("* deck", tmp_path, "deck", ["out.txt"], noise=True)
    assert (tmp_path / "out.txt").read_text() == "fresh"


@pytest.mark.parametrize("log", ["Using KLU as Direct Linear Solver", ""])
def test_noise_run_without_sparse_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(spice, "run_deck", fake_run(log, ["noise.txt"]))
    with pytest.raises(spice.SimulationError, match="Sparse"):
        blocks.run("* deck", tmp_path, "deck", ["noise.txt"], noise=True)


@pytest.mark.parametrize("top_v", [math.nan, 0.0, -0.01, 2.0])
def test_comparator_refuses_a_bad_drive(tmp_path, top_v):
    with pytest.raises(MeasurementError):
        blocks.comparator("* header", tmp_path / "cells.spice", tmp_path, TT, top_v)


@pytest.mark.parametrize("common_mode_v", [math.nan, 0.0, 1.9])
def test_buffer_refuses_a_bad_common_mode(tmp_path, common_mode_v):
    with pytest.raises(MeasurementError):
        blocks.buffer("* header", tmp_path / "cells.spice", tmp_path, TT, common_mode_v)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_decks_take_the_corner_and_the_listed_cells(tmp_path):
    header = "* tt\n.temp 27\n.param vdd=1.8\n.include models.spice"
    netlist = tmp_path / "cells.spice"
    slow = Conditions(vdd=1.62, temp=-20.0)
    decks = [blocks.limiter_deck(header, netlist, slow), blocks.bridge_deck(header, netlist, slow),
             blocks.comparator_deck(header, netlist, slow, 0.0145), blocks.buffer_deck(header, netlist, slow, 1.4),
             blocks.port_noise_deck(header, netlist, slow), blocks.limiter_noise_deck(header, netlist, slow),
             blocks.audio_noise_deck(header, netlist, slow, 1.4)]
    for text in decks:
        assert f'.include "{netlist}"' in text
        assert ".temp -20" in text and ".param vdd=1.62" in text and ".temp 27" not in text
        assert "neper_quad.spice" not in text
    for text in decks[4:]:
        assert blocks.SPARSE in text


def test_comparator_sources_set_the_rf_port_phase():
    text = blocks.comparator_deck("* tt", "cells.spice", TT, 0.0145)
    assert "btop   stop  0  v = 0.0145*v(size)*sin(" in text
    assert "bres   sres  0  v = 0.00725*v(size)*(sin(" in text
    phases = [phi for phi, _ in blocks.COMPARATOR_STEPS]
    assert phases[:13] == list(range(18, 163, 12))


def test_blocks_hold_every_field_once():
    parts = [blocks.Limiter, blocks.Bridge, blocks.Comparator, blocks.Noise, blocks.Buffer]
    names = [name for part in parts for name in part.__dataclass_fields__]
    assert len(names) == len(set(names))
    assert set(blocks.Blocks.__dataclass_fields__) == set(names)
    found = blocks.combine(*(part(**{name: index for index, name in enumerate(part.__dataclass_fields__)})
                             for part in parts))
    assert found.slew_v_per_s == 5 and found.r3_ohm == 1 and found.dc_out_v == 3


def test_summary_names_and_units():
    levels = np.array(blocks.LEVELS_V)
    steps = len(blocks.COMPARATOR_STEPS)
    freq = np.logspace(1, 8, 141)
    found = blocks.Blocks(
        input_v=levels, output_v=np.full(levels.size, 0.375), output_rad=np.full(levels.size, -1.5),
        top_v=np.full(levels.size, 0.017), top_rad=np.full(levels.size, 2.3), slew_v_per_s=2.3e7,
        harmonic_freq_hz=np.array(blocks.HARMONIC_HZ), top_h2=np.full(3, 0.04j),
        top_h3=np.array([0.018, 0.016, -0.014]),
        r_arm_ohm=10.4e3, r3_ohm=np.linspace(1360, 910, 32), ratio_shorted=-0.97 + 0.03j, ratio_open=0.99 - 0.05j,
        ratio_freq_hz=np.array(blocks.BRIDGE_HZ), ratio_shorted_sweep=np.zeros(3), ratio_open_sweep=np.zeros(3),
        y_res_s=9.1e-4 + 2.8e-5j, phi_set_rad=np.zeros(steps), scale=np.ones(steps), delta_rad=np.full(steps, 0.5),
        step_freq_hz=np.linspace(10.775e6, 10.625e6, steps), lo_in_h3=np.zeros(steps), rf_in_h3=np.full(steps, 0.007),
        lo_in_v=np.full(steps, 0.0067), rf_in_v=np.full(steps, 0.0061), gilbert_v=np.linspace(-0.2, 0.1, steps),
        audio_v=np.zeros(steps), lo_out_v=np.full(steps, 0.39), rf_out_v=np.full(steps, 0.38),
        lo_delay_rad=np.full(steps, -0.84), rf_delay_rad=np.full(steps, -0.86), lo_slew_v_per_s=3.1e7,
        rf_slew_v_per_s=2.9e7, gilbert_cm_v=1.6, freq_hz=freq, lo_v2_per_hz=np.full(freq.size, 4e-12),
        rf_v2_per_hz=np.full(freq.size, 1e-12), lo_in_v2_per_hz=np.full(freq.size, 1e-15), rf_in_v2_per_hz=np.full(freq.size, 1e-15), limiter_freq_hz=freq, limiter_v2_per_hz=np.full(freq.size, 1e-10), limiter_in_v2_per_hz=np.full(freq.size, 1e-16),
        input_v2_per_hz=5.2e-16, audio_freq_hz=freq, audio_v2_per_hz=np.full(freq.size, 1.7e-12),
        poly_noise_ratio=1.0, buffer_freq_hz=freq, buffer_response=np.full(freq.size, -0.675 + 0j),
        dc_in_v=np.linspace(-0.4, 0.4, 81), dc_out_v=np.linspace(-0.27, 0.27, 81))
    pairs = dict(blocks.summary(found))
    assert len(pairs) == len(blocks.summary(found))
    assert pairs["r3_code15_ohm"] == pytest.approx(np.linspace(1360, 910, 32)[15])
    assert pairs["limiter_out_10mv_mv"] == pytest.approx(375)
    assert pairs["top_phase_2mv_deg"] == pytest.approx(math.degrees(2.3))
    assert pairs["noise_lo_nv_rthz"] == pytest.approx(2000)
    assert pairs["noise_input_nv_rthz"] == pytest.approx(math.sqrt(5.2e-16) * 1e9)
    assert pairs["gilbert_138deg_mv"] == pytest.approx(found.gilbert_v[blocks.COMPARATOR_STEPS.index((138, 1.0))] * 1e3)
    assert pairs["gilbert_66deg_x0.7_mv"] == pytest.approx(found.gilbert_v[blocks.COMPARATOR_STEPS.index((66, 0.7))] * 1e3)
    assert pairs["top_h3_10625khz_pct"] == pytest.approx(1.8) and pairs["top_h3_10775khz_deg"] == pytest.approx(180)
    assert pairs["top_h2_10700khz_deg"] == pytest.approx(90)
    assert pairs["step_18deg_khz"] == pytest.approx(10775) and pairs["rf_in_h3_90deg_pct"] == pytest.approx(0.7)
    assert pairs["buffer_gain_1khz"] == pytest.approx(0.675)
    assert pairs["buffer_out_low_v"] == -0.27


# ------------------------------------------------------------------------------
# Block readback from prepared records
# ------------------------------------------------------------------------------

# The records in cases/blocks/readback hold the last 5.5 periods of three 1 us
# steps at 16 samples a period. phasor resamples them linearly and so reads a
# fundamental 1.2% low, which is why amplitudes are held to 2%. The block
# functions run on step plans cut to these three steps, so the records stay
# small.
#   limiter.txt     v(src)      5, 10, 20 mV, a sine
#                   v(top)      13.8, 14.5, 14.9 mV on 1.1 V, at 0.21, 0.05, -0.12 rad from v(src)
#                   out         375 mV at -1.42, -1.47, -1.50 rad from v(src)
#                   then two 1 us steps at 20 mV and 10.625 and 10.775 MHz. The third step
#                   and these two are held at 64 samples a period, and v(top) carries the
#                   shares TOP_H2 and TOP_H3 of its fundamental at 10.700, 10.625 and
#                   10.775 MHz, which the plan reads at 20 mV.
#   comparator.txt  steps       (78, 1.0), (90, 1.0), (90, 0.7)
#                   lo_in       6.7, 6.7, 4.69 mV
#                   rf_in       6.3, 6.1, 4.27 mV at 1.33, 1.54, 1.56 rad from lo_in
#                   lo_out      390 mV at -0.84, -0.84, -0.83 rad from lo_in
#                   rf_out      380 mV at -0.87, -0.86, -0.80 rad from rf_in
#                   gilbert     mean -21, 4, 3 mV under a ripple at twice the carrier
#                   audio_out   mean -14, 3, 2 mV under a ripple at twice the carrier
#   buffer_dc.txt   pins        0.92 of the -0.4 to 0.4 V source, less 3 mV
#                   out         -0.675 of the pins
#   buffer_ac.txt   response    -0.675 behind one pole at 50 kHz
READBACK = CASES / "readback"
SHORT_PLANS = {"LEVELS_V": [5e-3, 10e-3, 20e-3], "LIMITER_STEPS": [1e-6] * 3, "HARMONIC_LEVEL_V": 20e-3,
               "EDGE_STEPS": [1e-6] * 2,
               "COMPARATOR_STEPS": [(78, 1.0), (90, 1.0), (90, 0.7)], "COMPARATOR_TIMES": [1e-6] * 3}
TOP_H2 = 0.042 * np.exp(1j * np.radians([170, 175, -175])) * np.array([1, 43 / 42, 1])
TOP_H3 = np.array([0.018, 0.016, 0.0148]) * np.exp(1j * np.radians([-35, -24, -3]))
GILBERT_CM = 1.6


@pytest.fixture
def readback(tmp_path, monkeypatch):
    """A copy of the records, read through the block functions with the runs stood in for."""
    folder = tmp_path / "readback"
    shutil.copytree(READBACK, folder)

    def run(text, run_folder, name, outputs=(), measures=(), noise=False):
        for output in outputs:
            if not (Path(run_folder) / output).is_file():
                raise spice.SimulationError(f"{name}: no {output}")
        return {measure: {"gilbert_cm": GILBERT_CM}[measure] for measure in measures}

    monkeypatch.setattr(blocks, "run", run)
    monkeypatch.delenv("NQ_STEP_SCALE", raising=False)
    for name, value in SHORT_PLANS.items():
        monkeypatch.setattr(blocks, name, value)
    return folder


def test_limiter_reads_top_and_output_phase_against_the_source(readback):
    found = blocks.limiter("* tt", readback / "cells.spice", readback, TT)

    assert found.input_v == pytest.approx([5e-3, 10e-3, 20e-3], rel=0.02)
    assert found.top_v == pytest.approx([0.0138, 0.0145, 0.0149], rel=0.02)
    assert found.top_rad == pytest.approx([0.21, 0.05, -0.12], abs=1e-4)
    assert found.output_v == pytest.approx([0.375] * 3, rel=0.02)
    assert found.output_rad == pytest.approx([-1.42, -1.47, -1.50], abs=1e-4)
    assert found.slew_v_per_s == pytest.approx(0.375 * OMEGA, rel=0.02)


def test_limiter_reads_the_top_harmonics_at_each_frequency(readback):
    found = blocks.limiter("* tt", readback / "cells.spice", readback, TT)

    assert list(found.harmonic_freq_hz) == [10.625e6, 10.700e6, 10.775e6]
    assert found.top_h2 == pytest.approx(TOP_H2, abs=2e-4)
    assert found.top_h3 == pytest.approx(TOP_H3, abs=2e-4)


def test_limiter_with_a_swapped_pair_of_frequencies_fails(readback):
    shutil.copy(CASES / "limiter_swapped.txt", readback / "limiter.txt")
    with pytest.raises(MeasurementError, match="10.625 MHz runs at 10.7750"):
        blocks.limiter("* tt", readback / "cells.spice", readback, TT)


def test_limiter_record_missing_its_last_step_fails(readback):
    path = readback / "limiter.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40]) + "\n")
    with pytest.raises(MeasurementError, match="outside the record"):
        blocks.limiter("* tt", readback / "cells.spice", readback, TT)


def test_comparator_reads_port_phases_delays_and_means(readback):
    found = blocks.comparator("* tt", readback / "cells.spice", readback, TT, 0.0145)

    assert found.phi_set_rad == pytest.approx(np.radians([78, 90, 90]))
    assert list(found.scale) == [1.0, 1.0, 0.7]
    assert found.delta_rad == pytest.approx([1.33, 1.54, 1.56], abs=1e-4)
    assert found.lo_in_v == pytest.approx([6.7e-3, 6.7e-3, 4.69e-3], rel=0.02)
    assert found.rf_in_v == pytest.approx([6.3e-3, 6.1e-3, 4.27e-3], rel=0.02)
    assert found.lo_out_v == pytest.approx([0.39] * 3, rel=0.02)
    assert found.rf_out_v == pytest.approx([0.38] * 3, rel=0.02)
    assert found.lo_delay_rad == pytest.approx([-0.84, -0.84, -0.83], abs=1e-4)
    assert found.rf_delay_rad == pytest.approx([-0.87, -0.86, -0.80], abs=1e-4)
    assert found.gilbert_v == pytest.approx([-0.021, 0.004, 0.003], abs=1e-5)
    assert found.audio_v == pytest.approx([-0.014, 0.003, 0.002], abs=1e-5)
    assert found.lo_slew_v_per_s == pytest.approx(0.39 * OMEGA, rel=0.02)
    assert found.rf_slew_v_per_s == pytest.approx(0.38 * OMEGA, rel=0.02)
    assert found.gilbert_cm_v == GILBERT_CM


def test_buffer_static_input_is_read_at_its_pins(readback):
    found = blocks.buffer("* tt", readback / "cells.spice", readback, TT, GILBERT_CM)
    source = np.linspace(-0.4, 0.4, 81)
    freq = np.array([10.0, 1e3, 1e5, 1e7])

    assert found.dc_in_v == pytest.approx(0.92 * source - 0.003, abs=1e-9)
    assert found.dc_out_v == pytest.approx(-0.675 * (0.92 * source - 0.003), abs=1e-9)
    assert found.buffer_freq_hz == pytest.approx(freq)
    assert found.buffer_response == pytest.approx(-0.675 / (1 + 1j * freq / 50e3), rel=1e-8)


def test_buffer_sweep_missing_a_point_fails(readback):
    path = readback / "buffer_dc.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="81 expected"):
        blocks.buffer("* tt", readback / "cells.spice", readback, TT, GILBERT_CM)


def test_buffer_deck_reads_both_runs_at_the_buffer_pins():
    text = blocks.buffer_deck("* tt", "cells.spice", TT, GILBERT_CM)

    assert "let response = (v(audio) - v(audio_ref)) / (v(gil_p) - v(gil_n))" in text
    assert "let pins = v(gil_p) - v(gil_n)" in text
    assert "wrdata buffer_dc.txt pins out" in text
