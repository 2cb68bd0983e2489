# ==============================================================================
# test_spice.py  ngspice runner on resistor dividers
# ==============================================================================

from pathlib import Path

import pytest

from nq.spice import SimulationError, run_deck

CASES = Path(__file__).parent / "cases" / "spice"


def deck(name):
    return (CASES / f"{name}.sp").read_text()


def test_divider_measures_and_log(tmp_path):
    values = run_deck(deck("divider"), tmp_path, "divider", ["vout", "iin"])

    assert values == {"vout": pytest.approx(0.600, rel=1e-6), "iin": pytest.approx(-0.6e-3, rel=1e-6)}
    assert (tmp_path / "divider.sp").read_text() == deck("divider")
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert "vout" in (tmp_path / "divider.log").read_text()


@pytest.mark.parametrize("name, measures", [
    ("syntax_error", ["vout"]),
    ("late_window",  ["vout", "vlate"]),
    ("divider",      ["vout", "vnever"]),
])
def test_failures_raise(tmp_path, name, measures):
    with pytest.raises(SimulationError):
        run_deck(deck(name), tmp_path, name, measures)
    assert (tmp_path / f"{name}.log").exists()


def test_time_out_raises(tmp_path):
    with pytest.raises(SimulationError, match="time-out"):
        run_deck(deck("long_run"), tmp_path, "long_run", ["vout"], timeout=2)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="PATH"):
        run_deck(deck("divider"), tmp_path, "divider", ["vout"])
