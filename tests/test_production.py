# ==============================================================================
# test_production.py  known answers for the production trim
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from nq import macro, production
from nq.macro import Step

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "production"
CENTRE, ABOVE = 10.700e6, 10.725e6


def law(code):
    return 1.0 / (1.0 / 1.242 + code / 77.0)


def run(capsys, *argv):
    status = production.main(list(argv))
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed, captured.err


def read_report(path):
    report = {}
    for line in path.read_text().splitlines():
        name, value = line.split("=")
        report[name.strip()] = value.strip()
    return report


# ------------------------------------------------------------------------------
# Straight dies
# ------------------------------------------------------------------------------

# Every die below is v = 0.152 V ln(R3 / R3 at its zero) at 10.700 MHz, with a
# slope of -1.2 mV/kHz unless said otherwise. A zero at code 9.3 lies nearest
# code 9 on the law, where the output is +0.641 mV, so the residual is
# -0.641 / -1.2 = +0.53417 kHz. Codes 15 and 23 swapped move the secant's zero
# to code 29.7, nearest code 30, where that file holds +0.338 mV. Zeros at
# code -3 and 35 pin the code at 0 and 31, with -7.539 mV and +6.401 mV.
@pytest.mark.parametrize("name, code, pinned, residual_mv, slope_mv", [
    ("straight",          9,  "",     +0.641, -1.2),
    ("straight_shuffled", 9,  "",     +0.641, -1.2),
    ("steep",             9,  "",     +0.641, -2.4),
    ("swapped",           30, "",     +0.338, -1.2),
    ("pinned_low",        0,  "low",  -7.539, -1.2),
    ("pinned_high",       31, "high", +6.401, -1.2),
])
def test_measured_die(capsys, tmp_path, name, code, pinned, residual_mv, slope_mv):
    out = tmp_path / "trim.txt"

    status, printed, _ = run(capsys, "measured", str(CASES / f"{name}.csv"), "--out", str(out))

    residual_khz = -residual_mv / slope_mv
    assert status == 0
    assert printed["trim_code"] == code
    assert printed["trim_pinned"] == (1 if pinned else 0)
    assert printed["error_signed_khz"] == pytest.approx(residual_khz, rel=1e-4)
    assert printed["error_khz"] == pytest.approx(abs(residual_khz), rel=1e-4)
    assert printed["trim_residual_mv"] == pytest.approx(residual_mv, rel=1e-4)
    assert printed["slope_mv_per_khz"] == pytest.approx(slope_mv, rel=1e-4)

    report = read_report(out)
    assert int(report["code"]) == code
    assert report["pinned"] == (pinned or "no")
    assert float(report["residual_mv"]) == pytest.approx(residual_mv, rel=1e-4)
    assert float(report["residual_khz"]) == pytest.approx(residual_khz, rel=1e-4)
    assert [int(report[f"run_{index}_code"]) for index in (1, 2, 3)] == [15, 23, code]
    assert float(report["run_3_mv"]) == pytest.approx(residual_mv, rel=1e-4)
    assert sorted(os.listdir(tmp_path)) == ["trim.txt"]


def test_twice_the_slope_halves_the_residual(capsys):
    _, usual, _ = run(capsys, "measured", str(CASES / "straight.csv"))
    _, steep, _ = run(capsys, "measured", str(CASES / "steep.csv"))
    assert steep["error_signed_khz"] == pytest.approx(usual["error_signed_khz"] / 2, rel=1e-5)
    assert steep["trim_residual_mv"] == usual["trim_residual_mv"]


def test_residuals_of_either_sign(capsys):
    _, low, _ = run(capsys, "measured", str(CASES / "pinned_low.csv"))
    _, high, _ = run(capsys, "measured", str(CASES / "pinned_high.csv"))
    assert low["error_signed_khz"] == pytest.approx(-6.2825, rel=1e-4)
    assert high["error_signed_khz"] == pytest.approx(+5.33417, rel=1e-4)
    assert low["error_khz"] == pytest.approx(6.2825, rel=1e-4)


def test_report_replaces_the_last_die(capsys, tmp_path):
    out = tmp_path / "trim.txt"
    out.write_text("code = 4\n")
    assert run(capsys, "measured", str(CASES / "straight.csv"), "--out", str(out))[0] == 0
    assert read_report(out)["code"] == "9"


# ------------------------------------------------------------------------------
# Bad measurements
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("rising",                 "must be negative"),
    ("flat",                   "must be negative"),
    ("garbled_number",         "line 3"),
    ("not_finite",             "not finite"),
    ("conflicting_rows",       "line 4"),
    ("output_too_large",       "beyond"),
    ("frequency_out_of_range", "10750000"),
    ("code_out_of_range",      "code 32"),
    ("code_fraction",          "15.5"),
    ("short_row",              "2 fields"),
    ("wrong_header",           "header"),
    ("header_only",            "no measurements"),
    ("empty",                  "empty"),
    ("equal_codes",            "no slope"),
    ("absent",                 "cannot read"),
])
def test_bad_file_fails_and_writes_nothing(capsys, tmp_path, name, words):
    out = tmp_path / "trim.txt"
    out.write_text("code = 4\n")

    status, printed, error = run(capsys, "measured", str(CASES / f"{name}.csv"), "--out", str(out))

    assert status != 0
    assert printed == {}
    assert words in error
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("name, code, freq", [
    ("no_confirmation", 9,  "10.700"),
    ("no_slope_row",    9,  "10.725"),
    ("no_second_code",  23, "10.700"),
])
def test_missing_code_is_named(capsys, tmp_path, name, code, freq):
    out = tmp_path / "trim.txt"

    status, printed, error = run(capsys, "measured", str(CASES / f"{name}.csv"), "--out", str(out))

    assert status != 0
    assert printed == {}
    assert f"measure code {code} next" in error and f"{freq} MHz" in error
    assert os.listdir(tmp_path) == []


def test_missing_code_error_carries_the_code():
    die = production.MeasuredDie(CASES / "no_confirmation.csv")
    with pytest.raises(production.MissingCode) as raised:
        production.trim_die(die)
    assert raised.value.code == 9


def test_command_line_exit_status(tmp_path):
    out = tmp_path / "trim.txt"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    command = [sys.executable, "-m", "nq.production", "measured"]

    good = subprocess.run(command + [str(CASES / "straight.csv"), "--out", str(out)], env=environment,
                          capture_output=True, text=True)
    assert good.returncode == 0 and "trim_code = 9" in good.stdout

    bad = subprocess.run(command + [str(CASES / "empty.csv"), "--out", str(out)], env=environment,
                         capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == "" and not out.exists()


# ------------------------------------------------------------------------------
# Simulated die
# ------------------------------------------------------------------------------

class FakeRuns:
    """Stands in for macro.run_staircase with a die that is straight in ln(R3)."""

    def __init__(self, zero_code, slope_v_per_khz=-1.2e-3):
        self.zero_code = zero_code
        self.slope = slope_v_per_khz
        self.calls = []

    def volts(self, step):
        return (self.slope * (step.freq_hz - CENTRE) / 1e3
                + 0.152 * math.log(law(step.code) / law(self.zero_code)))

    def __call__(self, header, netlist, folder, name, conditions, steps, amp=0.010, probe_steps=(),
                 freq_step=macro.FREQ_STEP):
        self.calls.append((name, conditions, list(steps)))
        return macro.Staircase(list(steps), [self.volts(step) for step in steps], 210.0, [0.3] * len(steps), {})


@pytest.fixture
def bench(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "netlist.spice").write_text("* cells\n")
    for name, value in [("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "netlist.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.62"), ("SIGNOFF_TEMP", "-20")]:
        monkeypatch.setenv(name, str(value))
    return tmp_path


@pytest.mark.parametrize("zero_code, code", [(9.3, 9), (15.0, 15), (23.2, 23)])
def test_simulated_die_runs_at_the_trim_conditions(capsys, monkeypatch, bench, zero_code, code):
    fake = FakeRuns(zero_code)
    monkeypatch.setattr(macro, "run_staircase", fake)

    status, printed, _ = run(capsys, "simulate", "--out", str(bench / "trim.txt"))

    trim_conditions = macro.Conditions(vdd=1.8, temp=27.0)
    residual = 0.152 * math.log(law(code) / law(zero_code))
    assert status == 0
    assert fake.calls == [
        ("trim_first", trim_conditions, [Step(CENTRE, 15), Step(CENTRE, 23)]),
        ("trim_confirm", trim_conditions, [Step(CENTRE, code), Step(ABOVE, code)]),
    ]
    assert printed["trim_code"] == code
    assert printed["trim_residual_mv"] == pytest.approx(residual * 1e3, rel=1e-5, abs=1e-9)
    assert printed["error_signed_khz"] == pytest.approx(residual / 1.2e-3, rel=1e-5, abs=1e-9)
    assert read_report(bench / "trim.txt")["code"] == str(code)


def test_simulated_rising_slope_fails(capsys, monkeypatch, bench):
    monkeypatch.setattr(macro, "run_staircase", FakeRuns(9.3, slope_v_per_khz=+1.2e-3))

    status, printed, error = run(capsys, "simulate", "--out", str(bench / "trim.txt"))

    assert status != 0 and printed == {} and "must be negative" in error
    assert not (bench / "trim.txt").exists()


def test_simulate_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as raised:
        production.main(["simulate", "--out", str(tmp_path / "trim.txt")])
    assert raised.value.code not in (0, None)
    assert not (tmp_path / "trim.txt").exists()
