# ==============================================================================
# test_decoder.py  known answers for the decoder's benches and flow reports
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from nq import decoder
from nq.decoder import (ToolError, flow_figures, read_drc_report, read_limit_counts, read_route_log,
                        read_slack, read_summary)
from nq.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "decoder"
BENCH = ("checked", "failures", "unknowns")


# ------------------------------------------------------------------------------
# Bench summaries
# ------------------------------------------------------------------------------

def test_clean_summary():
    assert read_summary(CASES / "bench_pass.log", BENCH) == {"checked": 64, "failures": 0, "unknowns": 0}


def test_failing_summary_keeps_each_count():
    assert read_summary(CASES / "bench_fail.log", BENCH) == {"checked": 64, "failures": 3, "unknowns": 1}


@pytest.mark.parametrize("name", ["bench_no_summary", "bench_two_summaries", "bench_garbled",
                                  "bench_missing_field", "empty", "absent"])
def test_bad_summary_fails(name):
    with pytest.raises(MeasurementError):
        read_summary(CASES / f"{name}.log", BENCH)


# ------------------------------------------------------------------------------
# Logic benches on the RTL
# ------------------------------------------------------------------------------

def rtl_copy(folder, old, new):
    text = (decoder.ROOT / decoder.RTL).read_text()
    assert old in text
    path = folder / "nq_trim_decode.sv"
    path.write_text(text.replace(old, new))
    return path


def test_project_rtl_passes(tmp_path):
    assert decoder.logic(tmp_path) == {"failures": 0, "unknowns": 0}


@pytest.mark.parametrize("old, new, failures, unknowns", [
    # a segment on one step early fails codes 0 to 27, both ways
    ("code[4:2] > 3'(segment)", "code[4:2] >= 3'(segment)", 56, 0),
    # swapped binary lines fail the codes ending 01 and 10
    ("assign bin = code[1:0];", "assign bin = {code[0], code[1]};", 32, 0),
    # a floating binary line is unknown at all 64 checks and 640 reset samples
    ("assign bin = code[1:0];", "assign bin = {code[1], 1'bz};", 64, 704),
])
def test_faulty_rtl_gives_its_counts(tmp_path, monkeypatch, old, new, failures, unknowns):
    monkeypatch.setattr(decoder, "RTL", str(rtl_copy(tmp_path, old, new)))
    assert decoder.logic(tmp_path) == {"failures": failures, "unknowns": unknowns}


def test_rtl_that_does_not_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(decoder, "RTL", str(rtl_copy(tmp_path, "assign bin = code[1:0];", "assign bin = ;")))
    with pytest.raises(ToolError):
        decoder.logic(tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError):
        decoder.logic(tmp_path)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_known_slack_at_each_corner():
    assert read_slack(CASES / "slack_both.log", "slow") == pytest.approx(1.3228, abs=1e-12)
    assert read_slack(CASES / "slack_both.log", "fast") == pytest.approx(0.4752, abs=1e-12)


@pytest.mark.parametrize("name, corner, expected", [
    ("slack_setup_first", "slow", 0.75),
    ("slack_hold_first",  "slow", 0.75),
    ("slack_setup_worst", "fast", 0.30),
    ("slack_negative",    "slow", -0.25),
])
def test_worst_of_setup_and_hold_in_either_order(name, corner, expected):
    assert read_slack(CASES / f"{name}.log", corner) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("name, corner", [
    ("slack_missing_hold", "slow"),
    ("slack_garbled",      "slow"),
    ("slack_no_path",      "slow"),
    ("slack_wrong_kind",   "slow"),
    ("slack_setup_first",  "fast"),
    ("empty",              "slow"),
    ("absent",             "slow"),
])
def test_bad_slack_report_fails(name, corner):
    with pytest.raises(MeasurementError):
        read_slack(CASES / f"{name}.log", corner)


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_route_log_gives_the_last_counts():
    assert read_route_log(CASES / "route_clean.log") == (0, 0)
    assert read_route_log(CASES / "route_violations.log") == (2, 1)


@pytest.mark.parametrize("name", ["route_missing_antenna", "route_garbled", "empty", "absent"])
def test_bad_route_log_fails(name):
    with pytest.raises(MeasurementError):
        read_route_log(CASES / f"{name}.log")


def test_drc_report_lists_each_violation():
    assert read_drc_report(CASES / "drc_two.rpt") == 2
    assert read_drc_report(CASES / "drc_clean.rpt") == 0


@pytest.mark.parametrize("name", ["drc_garbled", "absent"])
def test_bad_drc_report_fails(name):
    with pytest.raises(MeasurementError):
        read_drc_report(CASES / f"{name}.rpt")


def test_limit_counts():
    assert read_limit_counts(CASES / "finish_clean.rpt") == {"slew": 0, "fanout": 0, "cap": 0}
    assert read_limit_counts(CASES / "finish_violations.rpt") == {"slew": 2, "fanout": 1, "cap": 4}


@pytest.mark.parametrize("name", ["finish_missing_cap.rpt", "finish_garbled.rpt", "empty.log", "absent.rpt"])
def test_bad_final_report_fails(name):
    with pytest.raises(MeasurementError):
        read_limit_counts(CASES / name)


# ------------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------------

def run_folder(folder, route, drc, finish, slack="slack_both"):
    logs = folder / "logs" / "sky130hd" / "nq_trim_decode" / "base"
    reports = folder / "reports" / "sky130hd" / "nq_trim_decode" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / f"{route}.log", logs / "5_2_route.log")
    shutil.copy(CASES / f"{drc}.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / f"{finish}.rpt", reports / "6_finish.rpt")
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"{slack}.log", folder / f"slack_{corner}.log")
    return folder


def test_clean_run(tmp_path):
    figures = flow_figures(run_folder(tmp_path, "route_clean", "drc_clean", "finish_clean"))
    assert figures == {"violations": 0, "slack_slow_ns": pytest.approx(1.3228, abs=1e-12),
                       "slack_fast_ns": pytest.approx(0.4752, abs=1e-12)}


def test_violations_add_up(tmp_path):
    # 2 routing, 1 antenna net, 2 slew, 1 fanout and 4 capacitance
    figures = flow_figures(run_folder(tmp_path, "route_violations", "drc_two", "finish_violations"))
    assert figures["violations"] == 10


def test_router_and_its_report_must_agree(tmp_path):
    with pytest.raises(MeasurementError):
        flow_figures(run_folder(tmp_path, "route_clean", "drc_two", "finish_clean"))


def test_run_without_a_corner_fails(tmp_path):
    folder = run_folder(tmp_path, "route_clean", "drc_clean", "finish_clean")
    (folder / "slack_fast.log").unlink()
    with pytest.raises(MeasurementError):
        flow_figures(folder)


def test_slack_of_the_other_corner_is_not_taken(tmp_path):
    folder = run_folder(tmp_path, "route_clean", "drc_clean", "finish_clean", slack="slack_negative")
    with pytest.raises(MeasurementError):
        flow_figures(folder)
