# ==============================================================================
# test_montecarlo.py  known answers for the Monte Carlo summary
# ==============================================================================

import csv
from pathlib import Path

import pytest

from nq import montecarlo
from nq.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "montecarlo"
CONFIG = CASES / "montecarlo.toml"
ROW = montecarlo.Row("production_error", 15.0, 3)


def run_main(tmp_path, name, capsys):
    # main reads RUN_DIR/spec, so the case folder is linked in as a run's spec folder.
    run = tmp_path / "run"
    run.mkdir()
    (run / "spec").symlink_to(CASES / name)
    status = montecarlo.main([str(CONFIG), str(run), str(tmp_path / "out")])
    return status, capsys.readouterr()


# ------------------------------------------------------------------------------
# Row and samples
# ------------------------------------------------------------------------------

def test_row_comes_from_the_configuration():
    assert montecarlo.read_row(CONFIG) == ROW


def test_samples_read_with_their_seeds():
    corner, samples, unread = montecarlo.read_run(CASES / "worst_first", ROW)
    assert corner == "tt" and unread == {}
    assert [(sample.sample, sample.seed, sample.code, sample.error_khz, sample.pinned) for sample in samples] == [
        (1, 11, 14, -3.6, 0), (2, 12, 16, 1.2, 0), (3, 13, 16, 0.3, 0)]


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

# Errors -3.6, +1.2 and +0.3 kHz: mean -0.7, deviations -2.9, +1.9 and +1.0,
# so sigma = sqrt(13.02 / 2) = 2.55147 kHz. The worst is -3.6 by magnitude.
@pytest.mark.parametrize("name, worst_sample", [("worst_first", 1), ("worst_last", 3)])
def test_summary_in_either_order(name, worst_sample):
    _, samples, _ = montecarlo.read_run(CASES / name, ROW)

    summary = montecarlo.summarise(samples, ROW.limit_khz)

    assert summary["count"] == 3
    assert summary["mean_khz"] == pytest.approx(-0.7, rel=1e-9)
    assert summary["sigma_khz"] == pytest.approx(2.551470, rel=1e-6)
    assert summary["worst_khz"] == -3.6 and summary["worst_sample"] == worst_sample
    assert summary["codes"] == {14: 1, 16: 2}
    assert summary["pinned"] == [] and summary["failures"] == []


def test_both_signs_beyond_the_limit_are_listed(tmp_path, capsys):
    status, captured = run_main(tmp_path, "failing", capsys)

    assert status != 0
    assert "worst_khz = +17.5000 (sample 2)" in captured.out
    assert "failures  = sample 1 (-16.000 kHz), sample 2 (+17.500 kHz)" in captured.out
    assert "pinned    = 2" in captured.out
    with open(tmp_path / "out" / "samples.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    assert [row["seed"] for row in rows] == ["1", "2", ""]
    assert [row["error_khz"] for row in rows] == ["-16", "17.5", "0.4"]


def test_passing_run_writes_both_files(tmp_path, capsys):
    status, captured = run_main(tmp_path, "worst_last", capsys)

    assert status == 0
    assert (tmp_path / "out" / "summary.txt").read_text() == captured.out
    samples = montecarlo.read_samples(tmp_path / "out" / "samples.csv")
    assert [sample.error_khz for sample in samples] == [0.3, 1.2, -3.6]
    assert [sample.seed for sample in samples] == [13, 12, 11]


# ------------------------------------------------------------------------------
# Unreadable runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, sample, words", [
    ("missing_sample", 3, "no run folder"),
    ("garbled", 2, "does not parse"),
    ("no_code", 3, "no trim_code"),
    ("disagrees", 2, "signoff judged 2.4 kHz"),
])
def test_unreadable_sample_fails_the_run(tmp_path, capsys, name, sample, words):
    _, samples, unread = montecarlo.read_run(CASES / name, ROW)
    assert len(samples) == 2 and list(unread) == [sample] and words in unread[sample]

    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "samples.csv").write_text("stale\n")
    status, captured = run_main(tmp_path, name, capsys)

    assert status != 0
    assert "2 of 3 samples could be read" in captured.err
    assert list((tmp_path / "out").iterdir()) == []


def test_missing_values_table_fails(tmp_path, capsys):
    with pytest.raises(MeasurementError):
        montecarlo.read_run(CASES / "no_values", ROW)
    assert run_main(tmp_path, "no_values", capsys)[0] != 0


def test_missing_run_fails(tmp_path, capsys):
    status = montecarlo.main([str(CONFIG), str(tmp_path / "absent"), str(tmp_path / "out")])
    assert status != 0


@pytest.mark.parametrize("name", ["samples_not_finite", "samples_garbled", "samples_wrong_header", "samples_empty",
                                  "samples_one", "absent"])
def test_bad_samples_table_fails(name):
    with pytest.raises(MeasurementError):
        montecarlo.read_samples(CASES / f"{name}.csv")


def test_configuration_without_the_row_fails():
    with pytest.raises(MeasurementError):
        montecarlo.read_row(CASES / "other_row.toml")


def test_corners_come_from_the_configuration():
    assert montecarlo.read_corners(CONFIG) == ["tt"]
    with pytest.raises(MeasurementError):
        montecarlo.read_corners(CASES / "other_row.toml")
