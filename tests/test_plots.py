# ==============================================================================
# test_plots.py  known answers for the datasheet curves' readers
# ==============================================================================

import struct
from pathlib import Path

import pytest

from nq import montecarlo, plots
from nq.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "plots"
MONTECARLO = Path(__file__).parent / "cases" / "montecarlo"


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def check_png(path):
    assert png_size(path) == (640, 400)
    assert Path(path).stat().st_size < 100_000


# ------------------------------------------------------------------------------
# S-curve
# ------------------------------------------------------------------------------

def test_scurves_of_the_three_corners():
    # 150 tanh(-(f - 10700 kHz) / 120 kHz) mV at tt, 140 at slow and 160 at fast
    curves = plots.read_scurves(CASES / "scurve")

    assert list(curves) == ["tt", "slow", "fast"]
    freqs, volts = curves["tt"]
    assert freqs == [10550 + 25 * index for index in range(13)]
    assert volts[0] == 127.243 and volts[6] == 0 and volts[-1] == -127.243
    assert curves["fast"][1][0] == pytest.approx(160 / 150 * 127.243, rel=1e-5)


def test_missing_corner_fails():
    with pytest.raises(MeasurementError, match="fast"):
        plots.read_scurves(CASES / "scurve_no_fast")


def test_scurve_drawing(tmp_path):
    plots.draw_scurve(plots.read_scurves(CASES / "scurve"), "plots.toml", tmp_path / "scurve.png")
    check_png(tmp_path / "scurve.png")


# ------------------------------------------------------------------------------
# Limiter levels
# ------------------------------------------------------------------------------

def test_limiter_levels_by_input():
    # 376 tanh(input / 1.2 mV) mV at tt
    curves = plots.read_limiter(CASES / "limiter")

    inputs, outputs = curves["tt"]
    assert inputs[0] == 0.5 and inputs[-1] == 100.0 and len(inputs) == 12
    assert outputs[0] == 148.189 and outputs[-1] == 376
    assert all(later > earlier for earlier, later in zip(inputs, inputs[1:]))


@pytest.mark.parametrize("name", ["levels_garbled", "levels_two", "levels_negative", "levels_conflict", "levels_nan",
                                  "absent"])
def test_bad_limiter_log_fails(name):
    with pytest.raises(MeasurementError):
        plots.read_levels(CASES / f"{name}.log")


def test_limiter_drawing(tmp_path):
    plots.draw_limiter(plots.read_limiter(CASES / "limiter"), "plots.toml", tmp_path / "limiter.png")
    check_png(tmp_path / "limiter.png")


# ------------------------------------------------------------------------------
# Model curves
# ------------------------------------------------------------------------------

def test_model_curves_in_order():
    ordered = plots.read_model_curves(CASES / "model_curves.json")
    shuffled = plots.read_model_curves(CASES / "model_shuffled.json")

    assert ordered["corner"] == "tt" and ordered["code"] == 16
    assert ordered["input_mv"][0] == 2 and ordered["thd_pct"][0] == 0.92 and ordered["snr_db"][-1] == 78.1
    for key in plots.MODEL_KEYS:
        assert shuffled[key] == ordered[key]
    assert shuffled["code"] is None


@pytest.mark.parametrize("name", ["model_no_snr", "model_unequal", "model_no_corner", "model_nan", "model_text",
                                  "model_zero_input", "model_garbled", "absent"])
def test_bad_model_curves_fail(name):
    with pytest.raises(MeasurementError):
        plots.read_model_curves(CASES / f"{name}.json")


def test_model_drawing(tmp_path):
    plots.draw_model(plots.read_model_curves(CASES / "model_curves.json"), tmp_path / "model.png")
    check_png(tmp_path / "model.png")


# ------------------------------------------------------------------------------
# Centre-error histogram
# ------------------------------------------------------------------------------

def test_histogram_drawing(tmp_path):
    _, samples, _ = montecarlo.read_run(MONTECARLO / "worst_first", montecarlo.Row("production_error", 15.0, 3))
    montecarlo.write_samples(tmp_path / "samples.csv", samples)

    status = plots.main(["draw-histogram", str(MONTECARLO / "montecarlo.toml"), str(tmp_path / "samples.csv"),
                         str(tmp_path / "histogram.png")])

    assert status == 0
    check_png(tmp_path / "histogram.png")


def test_histogram_of_a_bad_table_fails(tmp_path):
    status = plots.main(["draw-histogram", str(MONTECARLO / "montecarlo.toml"),
                         str(MONTECARLO / "samples_garbled.csv"), str(tmp_path / "histogram.png")])
    assert status != 0 and not (tmp_path / "histogram.png").exists()


def test_drawing_from_a_missing_run_fails(tmp_path):
    status = plots.main(["draw-scurve", "plots.toml", str(tmp_path), str(tmp_path / "scurve.png")])
    assert status != 0 and not (tmp_path / "scurve.png").exists()
