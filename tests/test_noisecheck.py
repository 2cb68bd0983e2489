# ==============================================================================
# test_noisecheck.py  known answers for the transient port-noise check
# ==============================================================================

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from nq import noisecheck
from nq.macro import Conditions
from nq.measure import MeasurementError
from nq.noisecheck import (audio_power, band_spectrum, bandwidth_end, compare, held_below, insert_sources,
                           period_means, read_record, shaped_noise, spread_db, tilt, write_samples)
from nq.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "noisecheck"
CARRIER = 10.7e6
TT = Conditions(vdd=1.8, temp=27.0)
FAST = Conditions(vdd=1.98, temp=70.0)

# white record: 2^16 samples at the carrier period put about 370 bins in the
# band read, so its mean density spreads by about 5%
INTERVAL = 1 / CARRIER
COUNT = 2 ** 16
DENSITY = 4e-14
TOLERANCE = 0.2


def near(expected, rel):
    """Relative tolerance alone, because the densities lie far below pytest's 1e-12 absolute default."""
    return pytest.approx(expected, rel=rel, abs=0)


def white(density, seed, count=COUNT, interval=INTERVAL):
    return np.random.default_rng(seed).standard_normal(count) * math.sqrt(density / (2 * interval))


def interpolated_density(samples, interval, freqs, fine=8, share=0.05):
    """Periodogram of the straight-line interpolation, averaged within
    +-share of each frequency."""
    times = interval * np.arange(samples.size)
    grid = np.arange(samples.size * fine) * interval / fine
    wave = np.interp(grid, times, samples)
    step = interval / fine
    bins = np.fft.rfftfreq(wave.size, step)
    density = 2 * step / wave.size * np.abs(np.fft.rfft(wave - wave.mean())) ** 2
    return np.array([np.mean(density[np.abs(bins - freq) <= share * freq]) for freq in freqs])


# ------------------------------------------------------------------------------
# Band power
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_white_record_reads_its_density(seed):
    band = band_spectrum(white(DENSITY, seed), INTERVAL)
    assert band.count > 300
    assert band.freq_hz[0] >= 5e3 and band.freq_hz[-1] <= 65e3
    assert band.density == near(DENSITY, TOLERANCE)
    assert audio_power(band.density) == near(DENSITY * (15e3 - 20), TOLERANCE)


def test_twice_the_density_reads_twice_the_power():
    once = band_spectrum(white(DENSITY, 4), INTERVAL)
    twice = band_spectrum(white(2 * DENSITY, 4), INTERVAL)
    assert twice.power == near(2 * once.power, 1e-12)
    assert twice.density != near(DENSITY, TOLERANCE)


def test_sine_inside_the_band_reads_its_power():
    times = INTERVAL * np.arange(COUNT)
    resolution = 1 / (COUNT * INTERVAL)
    tone = 0.003 * np.cos(2 * np.pi * 120 * resolution * times + 0.4) + 0.7
    band = band_spectrum(tone, INTERVAL)
    assert band.power == near(0.003 ** 2 / 2, 1e-9)
    assert band.resolution_hz == near(resolution, 1e-12)


def test_sine_outside_the_band_reads_nothing():
    times = INTERVAL * np.arange(COUNT)
    tone = 0.003 * np.sin(2 * np.pi * 600 / (COUNT * INTERVAL) * times)
    assert band_spectrum(tone, INTERVAL).power < 1e-9 * 0.003 ** 2


def test_tilt_of_a_flat_and_a_rising_band():
    assert tilt([1.0, 1.0, 1.0], [1.0, 1.0])[0] == pytest.approx(0.0, abs=1e-12)
    found, sigma = tilt([1.0] * 8, [2.0] * 2)
    assert found == near(10 * math.log10(2), 1e-12)
    assert sigma == near(math.sqrt(1 / 8 + 1 / 2), 1e-12)
    assert tilt([2.0] * 4, [1.0] * 4)[0] == near(-10 * math.log10(2), 1e-12)


def test_spread_from_the_count_of_bins():
    assert spread_db(1.0, 100, 1.0) == near(10 * math.log10(1.1), 1e-12)
    assert spread_db(2.0, 100, 1.0) == near(10 * math.log10(1.2), 1e-12)


@pytest.mark.parametrize("samples, band", [
    (np.zeros(8), (5e3, 65e3)),
    (np.r_[np.zeros(100), np.nan], (5e3, 65e3)),
    (np.zeros((20, 2)), (5e3, 65e3)),
    (np.zeros(100), (65e3, 5e3)),
    (np.zeros(100), (1.0, 2.0)),
])
def test_bad_records_and_bands_fail(samples, band):
    with pytest.raises(MeasurementError):
        band_spectrum(samples, INTERVAL, band)


# ------------------------------------------------------------------------------
# Means over carrier periods
# ------------------------------------------------------------------------------

def uneven_times(end, seed=5):
    steps = np.random.default_rng(seed).uniform(0.1e-9, 0.5e-9, int(end / 0.2e-9))
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_means_remove_the_carrier_and_keep_a_tone():
    time = uneven_times(60e-6)
    carrier = 0.4 * np.sin(2 * np.pi * CARRIER * time) + 0.1 * np.cos(2 * np.pi * 3 * CARRIER * time)
    tone = 0.002 * np.cos(2 * np.pi * 50e3 * time)
    starts, means = period_means(time, carrier + tone, 1 / CARRIER, 9e-6)
    assert starts[0] == near(9e-6, 1e-12) and np.diff(starts) == near(np.ones(starts.size - 1) / CARRIER, 1e-9)
    middle = starts + 0.5 / CARRIER
    assert np.max(np.abs(means - 0.002 * np.cos(2 * np.pi * 50e3 * middle))) < 2e-5


def test_means_of_a_ramp_are_its_midpoints():
    time = uneven_times(5e-6)
    starts, means = period_means(time, 3.0 * time - 1.0, 1 / CARRIER, 1e-6)
    assert means == pytest.approx(3.0 * (starts + 0.5 / CARRIER) - 1.0, abs=1e-12)


@pytest.mark.parametrize("time, volts, start", [
    (np.linspace(0, 1e-6, 10), np.zeros(10), 0.95e-6),
    (np.linspace(0, 1e-6, 10), np.zeros(9), 0.0),
    (np.linspace(1e-6, 0, 10), np.zeros(10), 0.0),
    (np.linspace(0, 1e-6, 10), np.r_[np.zeros(9), np.inf], 0.0),
])
def test_bad_means_fail(time, volts, start):
    with pytest.raises(MeasurementError):
        period_means(time, volts, 1 / CARRIER, start)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_reads_a_record():
    time, volts = read_record(CASES / "record.txt")
    assert time.size == 20 and time[1] == near(1e-9, 1e-9) and volts[0] == near(-5e-3, 1e-9)


@pytest.mark.parametrize("name", ["record_missing.txt", "record_empty.txt", "record_garbled.txt",
                                  "record_other_vector.txt", "record_short.txt"])
def test_missing_empty_or_garbled_records_fail(name):
    with pytest.raises(MeasurementError):
        read_record(CASES / name)


# ------------------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------------------

BANDWIDTH = 100e6
STEP = 1 / (2 * BANDWIDTH)
FLAT = (np.array([1e3, 1e9]), np.array([1e-15, 1e-15]))


def test_generator_variance_against_its_integral():
    # The samples carry the density times the inverse of the straight
    # lines' sinc^4 up to the band's end.
    share, _ = quad(lambda u: np.sinc(u) ** -4, 0, 0.5)
    expected = 1e-15 / (2 * STEP) * 2 * share
    samples = shaped_noise(*FLAT, STEP, 2 ** 17, seed=11)
    assert np.var(samples) == near(expected, 0.02)
    assert np.var(samples) != near(2 * expected, 0.2)


@pytest.mark.parametrize("scale", [1, 2])
def test_straight_lines_carry_the_density_up_to_the_band_end(scale):
    samples = shaped_noise(FLAT[0], scale * FLAT[1], STEP, 2 ** 14, seed=12)
    found = interpolated_density(samples, STEP, [10e6, 30e6, 60e6, 90e6])
    assert found == near(scale * 1e-15 * np.ones(4), 0.15)


def test_shaped_density_keeps_its_step():
    freq = np.array([1e3, 39.9e6, 40.1e6, 1e9])
    density = np.array([1e-15, 1e-15, 4e-15, 4e-15])
    samples = shaped_noise(freq, density, STEP, 2 ** 14, seed=13)
    low, high = interpolated_density(samples, STEP, [20e6, 70e6])
    assert high / low == near(4.0, 0.2)


def test_seeded_sources_repeat_exactly():
    first = shaped_noise(*FLAT, STEP, 1000, seed=7)
    assert np.array_equal(first, shaped_noise(*FLAT, STEP, 1000, seed=7))
    assert not np.allclose(first, shaped_noise(*FLAT, STEP, 1000, seed=8))


def test_sample_file_holds_the_interval(tmp_path):
    lo = shaped_noise(*FLAT, STEP, 500, seed=1)
    rf = shaped_noise(*FLAT, STEP, 500, seed=2)
    write_samples(tmp_path / "noise.txt", STEP, [lo, rf])
    table = np.loadtxt(tmp_path / "noise.txt")
    assert table.shape == (500, 3)
    assert np.diff(table[:, 0]) == near(STEP * np.ones(499), 1e-8)
    assert table[:, 1] == pytest.approx(lo, rel=1e-9, abs=1e-20)
    assert table[:, 2] == pytest.approx(rf, rel=1e-9, abs=1e-20)


@pytest.mark.parametrize("arguments", [
    (FLAT[0], -FLAT[1], STEP, 100, 1),
    (FLAT[0][::-1], FLAT[1], STEP, 100, 1),
    (*FLAT, 0.0, 100, 1),
    (*FLAT, STEP, 8, 1),
    (*FLAT, STEP, 100, -1),
    (*FLAT, STEP, 100, 1.5),
])
def test_bad_generator_arguments_fail(arguments):
    with pytest.raises(MeasurementError):
        shaped_noise(*arguments)


# ------------------------------------------------------------------------------
# Port amplifier bandwidth
# ------------------------------------------------------------------------------

FREQ = np.geomspace(1e3, 2e9, 1261)


def gain2(freq):
    """A coupling high-pass at 300 kHz and a fourth-order roll-off at 10 MHz."""
    high = (freq / 300e3) ** 2
    return 1e3 * high / (1 + high) / (1 + (freq / 10e6) ** 4)


def referred(freq):
    return 1e-15 * (1 + (1e6 / freq) ** 3)


def test_bandwidth_end_of_a_known_roll_off():
    # The flicker hump at the output stands above its in-band level, so
    # only the gain peak can set the reference.
    out = gain2(FREQ) * referred(FREQ)
    assert np.argmax(out) == 0
    peak, end = bandwidth_end(FREQ, out, referred(FREQ), drop_db=30)
    assert peak == FREQ[np.argmax(gain2(FREQ))]
    level = gain2(peak) * referred(peak)
    expected = brentq(lambda freq: gain2(freq) * referred(freq) - 1e-3 * level, 20e6, 1e9)
    assert end == near(expected, 0.01)
    twenty = brentq(lambda freq: gain2(freq) * referred(freq) - 1e-2 * level, 10e6, 1e9)
    assert bandwidth_end(FREQ, out, referred(FREQ), drop_db=20)[1] == near(twenty, 0.01)


def test_bandwidth_that_never_ends_fails():
    with pytest.raises(MeasurementError):
        bandwidth_end(FREQ, 1e-12 * np.ones(FREQ.size), 1e-15 * np.ones(FREQ.size))


def test_density_held_below_a_frequency():
    out = gain2(FREQ) * referred(FREQ)
    held = held_below(FREQ, out, 1e6)
    below = FREQ < 1e6
    assert held[below] == near(gain2(1e6) * referred(1e6) * np.ones(np.sum(below)), 0.01)
    assert np.array_equal(held[~below], out[~below])


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("transient, model, spread, ratio, agrees", [
    (2e-8, 1e-8, 0.0, 10 * math.log10(2), False),
    (1e-8, 2e-8, 0.0, -10 * math.log10(2), False),
    (2e-8, 1e-8, 1.0, 10 * math.log10(2), False),
    (2e-8, 1e-8, 1.01, 10 * math.log10(2), True),
    (1e-8, 2e-8, 1.01, -10 * math.log10(2), True),
    (1.2e-8, 1e-8, 0.0, 10 * math.log10(1.2), True),
    (1e-8, 1.2e-8, 0.0, -10 * math.log10(1.2), True),
])
def test_comparison_in_both_orders(transient, model, spread, ratio, agrees):
    found = compare(transient, model, spread)
    assert found.ratio_db == near(ratio, 1e-12)
    assert found.allowed_db == near(1.0 + 2 * spread, 1e-12)
    assert found.margin_db == pytest.approx(1.0 + 2 * spread - abs(ratio), abs=1e-12)
    assert found.agrees is agrees


@pytest.mark.parametrize("transient, model, spread", [
    (0.0, 1e-8, 0.5), (1e-8, -1e-8, 0.5), (math.nan, 1e-8, 0.5), ("1e-8", 1e-8, 0.5),
    (1e-8, 1e-8, math.nan), (1e-8, 1e-8, -0.1), (1e-8, 1e-8, None),
])
def test_garbled_powers_fail(transient, model, spread):
    with pytest.raises(MeasurementError):
        compare(transient, model, spread)


# ------------------------------------------------------------------------------
# Verdict of the bench
# ------------------------------------------------------------------------------

# Five runs of eight bins each, as the bench reads them, with densities near
# those of the run at tt: 1.1e-13 V^2/Hz with the sources, 1e-16 without.
BINS = 8e3 * np.arange(1, 9)
QUIET = 1e-16
NOISY = 1.1e-13
RUNS = 5
PORT = (NOISY - QUIET) * (15e3 - 20)
SPREAD = 10 * math.log10(1 + NOISY / math.sqrt(RUNS * BINS.size) / (NOISY - QUIET))
ALLOWED = 1.0 + 2 * SPREAD


def flat_band(density, bins=BINS):
    return noisecheck.Band(bins.copy(), np.full(bins.size, density, dtype=float), 8e3)


def reading_at(ratio_db, noisy=None, quiet=None):
    """A reading whose transient lies ratio_db above the model."""
    noisy = [flat_band(NOISY) for _ in range(RUNS)] if noisy is None else noisy
    return noisecheck.read_port_noise(quiet or flat_band(QUIET), noisy, PORT / 10 ** (ratio_db / 10))


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_reading_of_known_densities():
    found = reading_at(0.0)
    assert SPREAD == near(0.638, 0.01)
    assert found.count == 40
    assert found.port_density == near(NOISY - QUIET, 1e-12)
    assert found.comparison.transient_v2 == near(PORT, 1e-12)
    assert found.comparison.spread_db == near(SPREAD, 1e-12)
    assert found.comparison.allowed_db == near(ALLOWED, 1e-12)
    assert found.tilt_db == pytest.approx(0.0, abs=1e-12) and found.scatter_db == pytest.approx(0.0, abs=1e-12)


# Just outside and just inside the allowance on both sides, the transient at
# twice and at half the model, and the points that a missing spread term, a
# single spread and three spreads would each judge otherwise.
@pytest.mark.parametrize("ratio, agrees", [
    (ALLOWED + 0.02, False),
    (-ALLOWED - 0.02, False),
    (ALLOWED - 0.02, True),
    (-ALLOWED + 0.02, True),
    (10 * math.log10(2), False),
    (-10 * math.log10(2), False),
    (1.5, True),
    (1.0 + 1.5 * SPREAD, True),
    (-1.0 - 1.5 * SPREAD, True),
    (1.0 + 2.5 * SPREAD, False),
])
def test_bench_fails_where_the_transient_and_the_model_disagree(ratio, agrees, capsys):
    reading = reading_at(ratio)
    if agrees:
        noisecheck.conclude(reading)
    else:
        with pytest.raises(MeasurementError, match="against the model"):
            noisecheck.conclude(reading)
    figures = printed(capsys.readouterr().out)
    assert figures["ratio_db"] == pytest.approx(ratio, abs=1e-5)
    assert figures["allowed_db"] == pytest.approx(ALLOWED, abs=1e-5)
    assert figures["agree_margin_db"] == pytest.approx(ALLOWED - abs(ratio), abs=1e-5)
    assert figures["agree"] == int(agrees)
    assert figures["port_noise_uv"] == near(math.sqrt(PORT) * 1e6, 1e-5)
    assert figures["bins"] == 40


def test_disagreement_ends_the_command_with_an_error(monkeypatch):
    monkeypatch.setattr(noisecheck, "bench", lambda segments, record_s: noisecheck.conclude(reading_at(3.0)))
    with pytest.raises(SystemExit) as stop:
        noisecheck.main([])
    assert "noise check failed" in str(stop.value.code)
    monkeypatch.setattr(noisecheck, "bench", lambda segments, record_s: noisecheck.conclude(reading_at(0.3)))
    assert noisecheck.main([]) == 0


def test_configuration_judges_the_printed_margin_at_the_locked_corners(capsys):
    root = Path(__file__).parent.parent
    config = tomllib.loads((root / "signoff" / "macro" / "noisecheck.toml").read_text())
    locked = tomllib.loads((root / "signoff" / "neper_quad.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert sorted(corners) == ["fast", "tt"]
    for corner in locked["corner"]:
        if corner["name"] in corners:
            assert corners[corner["name"]] == corner

    noisecheck.conclude(reading_at(0.0))
    figures = printed(capsys.readouterr().out)
    judged = [row for row in config["spec"] if not row.get("stretch")]
    assert [(row["figure"], row["min"]) for row in judged] == [("noisecheck.agree_margin_db", 0)]
    assert "agree_margin_db" in figures and "corners" not in judged[0]


def test_bench_fails_on_a_tilted_band():
    rising = [noisecheck.Band(BINS.copy(), np.r_[np.full(4, NOISY), np.full(4, 3 * NOISY)], 8e3)
              for _ in range(RUNS)]
    reading = noisecheck.read_port_noise(flat_band(QUIET), rising, 2 * NOISY * (15e3 - 20))
    assert reading.comparison.agrees
    with pytest.raises(MeasurementError, match="not flat"):
        noisecheck.conclude(reading)


def garbled(band, index, value):
    density = band.v2_per_hz.copy()
    density[index] = value
    return noisecheck.Band(band.freq_hz, density, band.resolution_hz)


@pytest.mark.parametrize("noisy, quiet, model", [
    ([], None, PORT),
    ([flat_band(NOISY)], None, PORT),
    ([flat_band(NOISY)] * 4 + [garbled(flat_band(NOISY), 3, math.nan)], None, PORT),
    ([flat_band(NOISY)] * 4 + [garbled(flat_band(NOISY), 3, -1e-13)], None, PORT),
    ([flat_band(NOISY)] * 4 + [flat_band(NOISY, BINS + 8e3)], None, PORT),
    ([flat_band(NOISY)] * 4 + [None], None, PORT),
    ([flat_band(QUIET)] * RUNS, None, PORT),
    (None, flat_band(2 * NOISY), PORT),
    (None, None, math.nan),
    (None, None, 0.0),
    (None, None, "1e-9"),
])
def test_missing_or_garbled_readings_fail(noisy, quiet, model):
    noisy = [flat_band(NOISY) for _ in range(RUNS)] if noisy is None else noisy
    with pytest.raises(MeasurementError):
        noisecheck.read_port_noise(quiet or flat_band(QUIET), noisy, model)


# ------------------------------------------------------------------------------
# Netlist and decks
# ------------------------------------------------------------------------------

def test_sources_sit_in_series_with_the_couplings():
    text = insert_sources((CASES / "core.spice").read_text())
    lines = text.splitlines()
    assert lines[0] == ".global nq_noise_lo nq_noise_rf"
    assert "X299 top lo_p_series sky130_fd_pr__cap_mim_m3_1 l=22 w=22" in lines
    assert "X302 res rf_p_series sky130_fd_pr__cap_mim_m3_1 l=22 w=22" in lines
    assert lines[lines.index("X299 top lo_p_series sky130_fd_pr__cap_mim_m3_1 l=22 w=22") + 1] == \
        "elonoise lo_p lo_p_series nq_noise_lo 0 1"
    assert "erfnoise rf_p rf_p_series nq_noise_rf 0 1" in lines
    assert "C27 lo_p nq_portamp_0/m2_10523_5743# 0.43624f" in lines
    assert "X300 tapa lo_n sky130_fd_pr__cap_mim_m3_1 l=22 w=22" in lines
    assert lines.index("erfnoise rf_p rf_p_series nq_noise_rf 0 1") < lines.index(".ends nq_core")


@pytest.mark.parametrize("old, new", [
    ("X302 res rf_p", "X302 res rf_x"),
    ("X300 tapa lo_n", "X300 tapa lo_p"),
    (".subckt nq_core", ".subckt nq_other"),
    (".ends nq_core", "* no end"),
])
def test_netlist_without_one_coupling_a_port_fails(old, new):
    text = (CASES / "core.spice").read_text().replace(old, new)
    with pytest.raises(MeasurementError):
        insert_sources(text)


def test_sources_deck_refers_both_runs_to_the_sources():
    text = noisecheck.sources_deck("* header", "/nowhere/netlist.spice", TT)
    assert "noise v(xcore.lo_qp,xcore.lo_qn) vnoise_lo dec" in text
    assert "noise v(xcore.rf_qp,xcore.rf_qn) vnoise_rf dec" in text
    assert "vnoise_lo nq_noise_lo 0 dc 0 ac 0" in text and text.count("vtop dec") == 0


@pytest.mark.parametrize("corner", [TT, FAST])
def test_decks_take_the_corner_supply_and_temperature(corner):
    sources = noisecheck.file_source("noise", ["nq_noise_lo", "nq_noise_rf"], "noise.txt")
    for text in (noisecheck.sources_deck("* header", "/nowhere/netlist.spice", corner),
                 noisecheck.transient_deck("* header", "/nowhere/netlist.spice", corner, 17, 134e-6, sources)):
        assert re.search(rf"(?m)^\.temp {corner.temp:g}$", text)
        assert re.search(rf"(?m)^\.param vdd={corner.vdd:g}$", text)
        other = FAST if corner == TT else TT
        assert not re.search(rf"(?m)^\.temp {other.temp:g}$", text)
    assert re.search(rf"(?m)^vcode0\s+cdrv0\s+0\s+{corner.vdd:g}$", text)


def test_transient_deck_runs_one_step_with_its_sources():
    sources = noisecheck.file_source("noise", ["nq_noise_lo", "nq_noise_rf"], "noise.txt")
    text = noisecheck.transient_deck("* header", "/nowhere/netlist.spice", TT, 17, 134e-6, sources)
    assert sources[0] == "anoise %vd([nq_noise_lo 0 nq_noise_rf 0]) noise"
    assert 'file="noise.txt"' in sources[1] and "amplscale=[1 1]" in sources[1]
    assert "tran 5e-10 0.000134 0 5e-10" in text
    assert '.include "/nowhere/netlist.spice"' in text
    assert text.count(".save") == 1 and ".save v(audio) v(audio_ref)" in text
    assert "1.07e+07*max(time-0,0)" in text and "0.01*sin(" in text
    assert re.search(r"(?m)^vcode0\s+cdrv0\s+0\s+1\.8$", text)
    assert re.search(r"(?m)^vcode1\s+cdrv1\s+0\s+0$", text)


def test_timed_run_reports_cpu_and_fails_on_errors(tmp_path):
    deck = (Path(__file__).parent / "cases" / "spice" / "divider.sp").read_text()
    assert noisecheck.run_timed(deck, tmp_path / "good", "divider", [], 60) >= 0
    with pytest.raises(SimulationError):
        noisecheck.run_timed(deck, tmp_path / "missing", "divider", ["never.txt"], 60)
    broken = (Path(__file__).parent / "cases" / "spice" / "syntax_error.sp").read_text()
    with pytest.raises(SimulationError):
        noisecheck.run_timed(broken, tmp_path / "broken", "syntax_error", [], 60)


# ------------------------------------------------------------------------------
# Model of the same code
# ------------------------------------------------------------------------------

def test_model_is_built_for_the_transients_code(monkeypatch):
    seen = {}

    def simulate(header, netlist, folder, conditions, code):
        seen["code"] = code
        return "blocks"

    monkeypatch.setattr(noisecheck.blocks, "simulate", simulate)
    monkeypatch.setattr(noisecheck.model, "from_blocks", lambda found: found)
    monkeypatch.setattr(noisecheck.model, "Macro", lambda params: ("macro", params))

    found, macro_model = noisecheck.model_macro("header", "netlist", "folder", "conditions", 23)

    assert seen["code"] == 23
    assert found == "blocks" and macro_model == ("macro", "blocks")
