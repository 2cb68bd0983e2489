# ==============================================================================
# test_macro.py  known answers for the whole-macro deck builder
# ==============================================================================

import math

import numpy as np
import pytest

from nq import macro
from nq.macro import Step


def phase_at(expression, time):
    text = expression.replace("min(", "_min(").replace("max(", "_max(")
    return eval(text, {"_min": min, "_max": max, "time": time})


def test_staircase_frequency_of_each_step():
    freqs = [10.625e6, 10.700e6, 10.775e6]
    starts = macro.step_times([macro.FIRST_STEP, macro.FREQ_STEP, macro.FREQ_STEP])
    expression = macro.phase_expression(freqs, starts)
    for freq, start in zip(freqs, starts):
        time = start + 2e-6
        rate = (phase_at(expression, time + 1e-9) - phase_at(expression, time - 1e-9)) / 2e-9
        assert rate / (2 * math.pi) == pytest.approx(freq, rel=1e-6)


def test_staircase_phase_is_continuous():
    starts = macro.step_times([macro.FIRST_STEP, macro.FREQ_STEP])
    expression = macro.phase_expression([10.700e6, 10.725e6], starts)
    edge = starts[1]
    jump = phase_at(expression, edge + 1e-12) - phase_at(expression, edge - 1e-12)
    assert abs(jump) < 1e-3


def test_step_lengths_by_kind():
    steps = [Step(10.7e6, 15), Step(10.725e6, 15), Step(10.725e6, 23), Step(10.75e6, 23)]
    assert macro.durations(steps) == [9e-6, 7e-6, 6e-6, 7e-6]
    assert macro.durations(steps, macro.SWEEP_STEP) == [9e-6, 8.5e-6, 6e-6, 8.5e-6]


def test_step_times_add_up_and_scale():
    assert macro.step_times([9e-6, 7e-6, 6e-6]) == pytest.approx([0, 9e-6, 16e-6, 22e-6])
    assert macro.step_times([9e-6, 7e-6], 3.0) == pytest.approx([0, 27e-6, 48e-6])


def test_step_scale_from_environment(monkeypatch):
    monkeypatch.setenv("NQ_STEP_SCALE", "3")
    assert macro.step_scale() == 3.0
    for bad in ("three", "0.5", "nan"):
        monkeypatch.setenv("NQ_STEP_SCALE", bad)
        with pytest.raises(ValueError):
            macro.step_scale()


def levels(lines, bit):
    return next(line for line in lines if line.startswith(f"vcode{bit} "))


def test_code_bits_in_order():
    lines = macro.code_sources([0b00110], [0.0, 9e-6], 1.8)
    found = [float(levels(lines, bit).split()[3]) for bit in range(5)]
    assert found == [0.0, 1.8, 1.8, 0.0, 0.0]


def test_code_step_is_a_real_edge():
    starts = macro.step_times([9e-6, 7e-6, 6e-6])
    lines = macro.code_sources([15, 15, 23], starts, 1.8)
    # 15 = 01111 and 23 = 10111: bits 3 and 4 move at the third step
    assert "pwl" not in levels(lines, 0)
    edge = f"{starts[2]:.6g} 1.8 {starts[2] + macro.CODE_EDGE:.6g} 0"
    assert edge in levels(lines, 3)
    assert f"{starts[2]:.6g} 0 {starts[2] + macro.CODE_EDGE:.6g} 1.8" in levels(lines, 4)


@pytest.mark.parametrize("code", [-1, 32, 3.0, True])
def test_code_outside_span_fails(code):
    with pytest.raises(ValueError):
        macro.code_sources([code], [0.0, 9e-6], 1.8)


def test_corner_header_takes_trim_conditions():
    header = "* ss\n.include models.spice\n.option seed=3\n.temp -20\n.param vdd=1.62\n"
    text = macro.corner_header(header, macro.Conditions(vdd=1.8, temp=27.0))
    assert ".temp -20" not in text and ".param vdd=1.62" not in text
    assert text.splitlines()[-2:] == [".temp 27", ".param vdd=1.8"]
    assert ".option seed=3" in text and ".include models.spice" in text


def test_probe_reader_fails_on_missing_column(tmp_path):
    path = tmp_path / "probes.txt"
    time = np.linspace(0, 4e-6, 2000)
    np.savetxt(path, np.column_stack([time, np.sin(time)] * 3))
    with pytest.raises(Exception):
        macro.read_probes(path, 10.7e6, math.inf)


def test_deck_measures_every_step_over_its_last_microsecond():
    conditions = macro.Conditions(vdd=1.8, temp=27.0)
    steps = [Step(10.7e6, 15), Step(10.725e6, 15)]
    asked = macro.staircase_deck("* h", "c.spice", conditions, steps, 0.01, True)
    plain = macro.staircase_deck("* h", "c.spice", conditions, steps, 0.01, False)
    assert "wrdata probes.txt" in asked and "wrdata" not in plain
    assert "meas tran vout1 avg vout from=1.5e-05 to=1.6e-05" in plain
    assert "meas tran vout0 avg vout from=8e-06 to=9e-06" in plain
    assert "tran 5e-10 1.6e-05 0 5e-10" in plain
