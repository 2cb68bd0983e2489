# ==============================================================================
# test_macro.py  known answers for the whole-macro deck builder
# ==============================================================================

import math

import numpy as np
import pytest

from nq import macro


def phase_at(expression, time):
    text = expression.replace("min(", "_min(").replace("max(", "_max(")
    return eval(text, {"_min": min, "_max": max, "time": time})


def test_staircase_frequency_of_each_step():
    freqs = [10.625e6, 10.700e6, 10.775e6]
    expression = macro.phase_expression(freqs)
    starts = macro.step_times(len(freqs))
    for freq, start in zip(freqs, starts):
        time = start + 2e-6
        rate = (phase_at(expression, time + 1e-9) - phase_at(expression, time - 1e-9)) / 2e-9
        assert rate / (2 * math.pi) == pytest.approx(freq, rel=1e-6)


def test_staircase_phase_is_continuous():
    freqs = [10.700e6, 10.725e6]
    expression = macro.phase_expression(freqs)
    edge = macro.step_times(2)[1]
    jump = phase_at(expression, edge + 1e-12) - phase_at(expression, edge - 1e-12)
    assert abs(jump) < 1e-3


def test_code_bits_in_order():
    lines = macro.code_sources(0b00110, 1.8)
    levels = [float(line.split()[3]) for line in lines if line.startswith("vcode")]
    assert levels == [0.0, 1.8, 1.8, 0.0, 0.0]


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_span_fails(code):
    with pytest.raises(ValueError):
        macro.code_sources(code, 1.8)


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
        macro.read_probes(path, 10.7e6, [0.0, math.inf], 0)


def test_probes_written_only_when_asked():
    conditions = macro.Conditions(vdd=1.8, temp=27.0)
    asked, _ = macro.staircase_deck("* h", "c.spice", conditions, 15, [10.7e6, 10.725e6], 0.01, True)
    plain, count = macro.staircase_deck("* h", "c.spice", conditions, 15, [10.7e6, 10.725e6], 0.01, False)
    assert "wrdata probes.txt" in asked and "wrdata" not in plain
    assert count == 2 and "meas tran vout1 avg vout" in plain
