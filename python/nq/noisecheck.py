# ==============================================================================
# noisecheck.py  port noise of the model against seeded transients
# ==============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nq import benches, blocks, macro, model, spice, trim
from nq.macro import Step
from nq.measure import MeasurementError

CARRIER_HZ    = macro.CENTRE_HZ
INPUT_V       = model.NOMINAL_INPUT
AUDIO_BAND_HZ = model.AUDIO_BAND_HZ
SKIP_S        = macro.FIRST_STEP
SEED          = 1789

# Records far longer than the audio band's 50 us cannot be afforded, so the
# density is read at the 8 kHz bins of five 125 us records from 8 to 64 kHz,
# where the buffer's response lies within 0.5 dB of its audio-band level.
# The 40 bins leave the figure a spread of about 0.6 dB.
RECORD_S      = 125e-6
SEGMENTS      = 5
READ_BAND_HZ  = (5e3, 65e3)
DROP_DB       = 30.0
AGREE_DB      = 1.0
SPREADS       = 2.0
FLAT_SIGMAS   = 3.0
WORKERS       = 2
PORTS         = ("lo", "rf")
PORT_INPUTS   = {"lo": "lo_p", "rf": "rf_p"}
SOURCE_NODES  = {"lo": "nq_noise_lo", "rf": "nq_noise_rf"}
CORE_CELL     = "nq_core"

# ngspice time-out, wall seconds per simulated microsecond and a fixed part
TIMEOUT_PER_US = 20.0
TIMEOUT_BASE   = 300.0


# ------------------------------------------------------------------------------
# Records and spectra
# ------------------------------------------------------------------------------

@dataclass
class Band:
    freq_hz: np.ndarray        # periodogram bins inside the band
    v2_per_hz: np.ndarray      # one-sided
    resolution_hz: float

    @property
    def count(self):
        return int(self.freq_hz.size)

    @property
    def density(self):
        return float(np.mean(self.v2_per_hz))

    @property
    def power(self):
        return float(np.sum(self.v2_per_hz) * self.resolution_hz)


def read_record(path):
    """Time and output difference from a wrdata file with one vector, vout."""
    table = blocks.read_table(path, ["vout"], least_rows=16)
    return table[:, 0], table[:, 1]


def _pair(first, second, what):
    """Two one-dimensional arrays of equal length, every value a finite number."""
    try:
        first = np.asarray(first, dtype=float)
        second = np.asarray(second, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} holds values that are not numbers") from None
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise MeasurementError(f"{what} must be two one-dimensional arrays of equal length")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(f"{what} holds a value that is not finite")
    return first, second


def _series(time_s, volts):
    time_s, volts = _pair(time_s, volts, "record")
    if not np.all(np.diff(time_s) > 0):
        raise MeasurementError("record time must rise at every sample")
    return time_s, volts


def period_means(time_s, volts, period_s, start_s):
    """Means of a piecewise-linear record over whole periods from start_s on.

    Averaging over one carrier period removes the carrier and all its
    harmonics, so the means can be read at audio frequencies without
    aliasing."""
    time_s, volts = _series(time_s, volts)
    if not (math.isfinite(period_s) and period_s > 0):
        raise MeasurementError(f"period {period_s!r} is not positive")
    if start_s < time_s[0] or start_s + period_s > time_s[-1]:
        raise MeasurementError(f"record {time_s[0]:.4g} to {time_s[-1]:.4g} s holds no whole period "
                               f"from {start_s:.4g} s")
    count = int(math.floor((time_s[-1] - start_s) / period_s + 1e-9))
    edges = start_s + period_s * np.arange(count + 1)

    # exact integral of the straight segments up to each edge
    steps = np.diff(time_s)
    slopes = np.diff(volts) / steps
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (volts[1:] + volts[:-1]) * steps)])
    index = np.clip(np.searchsorted(time_s, edges, side="right") - 1, 0, time_s.size - 2)
    into = edges - time_s[index]
    integral = cumulative[index] + volts[index] * into + 0.5 * slopes[index] * into ** 2
    return edges[:-1], np.diff(integral) / period_s


def band_spectrum(samples, interval_s, band_hz=READ_BAND_HZ):
    """One-sided periodogram of a uniform record, mean removed, at its bins inside band_hz."""
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("samples are not numbers") from None
    if samples.ndim != 1 or samples.size < 16:
        raise MeasurementError("record must be one-dimensional and hold at least 16 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("record holds a sample that is not finite")
    if not (math.isfinite(interval_s) and interval_s > 0):
        raise MeasurementError(f"sample interval {interval_s!r} is not positive")
    if not 0 < band_hz[0] < band_hz[1]:
        raise MeasurementError(f"band {band_hz} is not a rising pair of positive frequencies")

    count = samples.size
    spectrum = np.fft.rfft(samples - np.mean(samples))
    freq = np.fft.rfftfreq(count, interval_s)
    density = 2 * interval_s / count * np.abs(spectrum) ** 2
    keep = (freq >= band_hz[0]) & (freq <= band_hz[1]) & (freq < 0.5 / interval_s)
    if not np.any(keep):
        raise MeasurementError(f"a record of {count * interval_s:.4g} s holds no bin from {band_hz[0]:g} "
                               f"to {band_hz[1]:g} Hz")
    return Band(freq[keep], density[keep], 1 / (count * interval_s))


def audio_power(density_v2_per_hz, band_hz=AUDIO_BAND_HZ):
    """Power over the audio band of a density flat across it."""
    return density_v2_per_hz * (band_hz[1] - band_hz[0])


def tilt(lower, upper):
    """Upper half of a band over the lower, in dB, and one standard deviation of it.

    Each periodogram bin of Gaussian noise spreads by its own mean, so a
    mean over n bins spreads by 1/sqrt(n)."""
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    if lower.size < 2 or upper.size < 2:
        raise MeasurementError("each half of the band needs two bins or more")
    if not (np.mean(lower) > 0 and np.mean(upper) > 0):
        raise MeasurementError("a half of the band holds no noise")
    ratio = np.mean(upper) / np.mean(lower)
    sigma = math.sqrt(1 / lower.size + 1 / upper.size)
    return float(10 * math.log10(ratio)), sigma


# ------------------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------------------

def _density(freq_hz, v2_per_hz):
    freq, density = _pair(freq_hz, v2_per_hz, "noise density")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise MeasurementError("noise frequencies must be positive and rise at every point")
    if np.any(density <= 0):
        raise MeasurementError("noise density must be positive")
    return freq, density


def log_interp(freq_hz, v2_per_hz, at_hz):
    """Density at at_hz, straight on log-log axes and held beyond the ends."""
    freq, density = _density(freq_hz, v2_per_hz)
    at = np.clip(np.asarray(at_hz, dtype=float), freq[0], freq[-1])
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(density)))


def bandwidth_end(freq_hz, out_v2_per_hz, in_v2_per_hz, drop_db=DROP_DB):
    """Frequency of the gain peak, and the frequency above it where the
    output density has fallen drop_db below its value there."""
    freq, out = _density(freq_hz, out_v2_per_hz)
    _, referred = _density(freq_hz, in_v2_per_hz)
    if referred.shape != out.shape:
        raise MeasurementError("output and input-referred densities differ in length")
    peak = int(np.argmax(out / referred))
    level = out[peak] * 10 ** (-drop_db / 10)
    below = np.flatnonzero(out[peak:] < level)
    if below.size == 0:
        raise MeasurementError(f"the output density does not fall {drop_db:g} dB below its value at the gain "
                               f"peak before {freq[-1]:.3g} Hz")
    index = peak + int(below[0])
    end = np.interp(math.log(level), [math.log(out[index]), math.log(out[index - 1])],
                    [math.log(freq[index]), math.log(freq[index - 1])])
    return float(freq[peak]), float(math.exp(end))


def held_below(freq_hz, v2_per_hz, hold_hz):
    """The density, held at its value at hold_hz for every lower frequency."""
    freq, density = _density(freq_hz, v2_per_hz)
    held = float(log_interp(freq, density, hold_hz))
    return np.where(freq < hold_hz, held, density)


def shaped_noise(freq_hz, v2_per_hz, interval_s, count, seed):
    """Gaussian samples at interval_s whose straight-line interpolation has
    the given one-sided density up to 1/(2 interval_s).

    Joining the samples by straight lines filters them by sinc^4(f interval),
    so they are shaped by its inverse."""
    freq, density = _density(freq_hz, v2_per_hz)
    if not (math.isfinite(interval_s) and interval_s > 0):
        raise MeasurementError(f"sample interval {interval_s!r} is not positive")
    if isinstance(count, bool) or not isinstance(count, int) or count < 16:
        raise MeasurementError(f"sample count {count!r} must be a whole number of 16 or more")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MeasurementError(f"seed {seed!r} must be a whole number of 0 or more")

    white = np.random.default_rng(seed).standard_normal(count)
    bins = np.fft.rfftfreq(count, interval_s)
    target = log_interp(freq, density, bins)
    gain = np.sqrt(target / (2 * interval_s)) / np.sinc(bins * interval_s) ** 2
    return np.fft.irfft(np.fft.rfft(white) * gain, n=count)


def write_samples(path, interval_s, columns):
    """One line a sample: its time, then a value for each source."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    if not columns or any(column.ndim != 1 or column.size != columns[0].size for column in columns):
        raise MeasurementError("the sources need one or more sample columns of equal length")
    times = interval_s * np.arange(columns[0].size)
    np.savetxt(path, np.column_stack([times, *columns]), fmt="%.10g")


# ngspice's own pwl() sets a breakpoint at every corner, and with a corner
# every 5 ns a whole-macro run took 30% more CPU than a quiet one. The file
# source joins the same samples by the same straight lines without them,
# and its run cost no more than the quiet run.
def file_source(name, nodes, file_name):
    ports = " ".join(f"{node} 0" for node in nodes)
    zeros, ones = " ".join("0" for _ in nodes), " ".join("1" for _ in nodes)
    return [f"a{name} %vd([{ports}]) {name}",
            f'.model {name} filesource (file="{file_name}" amploffset=[{zeros}] amplscale=[{ones}] '
            "timeoffset=0 timescale=1 timerelative=false amplstep=false)"]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# .noise refers the port amplifiers' noise to the top node, which drives
# both ports, so a source there would reach both. Each source is placed in
# series with the coupling capacitor at its amplifier's positive input
# instead, as a controlled source driven from a global node, and its density
# is referred to that place by a second .noise run whose input is the source.
def insert_sources(netlist_text):
    lines = netlist_text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)^\s*\.subckt\s+{CORE_CELL}(\s|$)", line)]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist holds {len(starts)} definitions of {CORE_CELL}, one expected")
    end = next((index for index in range(starts[0] + 1, len(lines))
                if re.match(r"(?i)^\s*\.ends\b", lines[index])), None)
    if end is None:
        raise MeasurementError(f"{CORE_CELL} has no .ends")

    for port in PORTS:
        node = PORT_INPUTS[port]
        found = []
        for index in range(starts[0] + 1, end):
            tokens = lines[index].split()
            if not tokens or tokens[0][0] not in "xX":
                continue
            model_at = next((place for place, token in enumerate(tokens) if "cap_mim" in token.lower()), None)
            if model_at is not None and node in tokens[1:model_at]:
                found.append((index, tokens, model_at))
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} coupling capacitors reach {node} in {CORE_CELL}, one expected")
        index, tokens, model_at = found[0]
        tokens[1:model_at] = [f"{node}_series" if token == node else token for token in tokens[1:model_at]]
        lines[index] = " ".join(tokens)
        lines.insert(index + 1, f"e{port}noise {node} {node}_series {SOURCE_NODES[port]} 0 1")
        end += 1
    return "\n".join([f".global {' '.join(SOURCE_NODES[port] for port in PORTS)}", *lines]) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def sources_deck(header, netlist, conditions):
    """The port noise deck on the netlist with sources, referred to the sources."""
    text = blocks.port_noise_deck(header, netlist, conditions)
    for port in PORTS:
        pattern = rf"(?m)^(noise\s+v\(xcore\.{port}_qp,\s*xcore\.{port}_qn\)\s+)\S+"
        text, count = re.subn(pattern, rf"\g<1>vnoise_{port}", text)
        if count != 1:
            raise MeasurementError(f"the port noise deck holds {count} noise runs at the {port} port, one expected")
    # .noise takes its input only from a source with an AC value, and sets
    # it to one itself, so ac 0 serves.
    sources = "\n".join(f"vnoise_{port} {SOURCE_NODES[port]} 0 dc 0 ac 0" for port in PORTS)
    text, count = re.subn(r"(?m)^\.control\s*$", sources + "\n.control", text)
    if count != 1:
        raise MeasurementError(f"the port noise deck holds {count} control sections, one expected")
    return text


def transient_deck(header, netlist, conditions, code, end_s, sources):
    """The staircase deck's circuit at one step, 10 mV at the centre, with the given source lines."""
    base = macro.staircase_deck(header, netlist, conditions, [Step(CARRIER_HZ, code)], INPUT_V).splitlines()
    saves = [index for index, line in enumerate(base) if line.lower().startswith(".save")]
    if len(saves) != 1:
        raise MeasurementError(f"the staircase deck holds {len(saves)} .save lines, one expected")
    return "\n".join([
        "* neper-quad whole-macro port noise transient",
        *base[1:saves[0]],
        *sources,
        ".save v(audio) v(audio_ref)",
        ".control",
        *blocks.WRITE,
        f"tran {macro.MAX_STEP:g} {end_s:.9g} 0 {macro.MAX_STEP:g}",
        "let vout = v(audio) - v(audio_ref)",
        "wrdata output.txt vout",
        ".endc",
        ".end",
        "",
    ])


def run_timed(text, folder, name, outputs, timeout_s):
    """Run a deck as spice.run_deck does, and return its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log_path = folder / f"{name}.log"

    expired = threading.Event()
    with open(log_path, "wb") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise spice.SimulationError("ngspice is not on the PATH") from None

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout_s, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise spice.SimulationError(f"{name}: ngspice passed the {timeout_s:.0f} s time-out, log in {log_path}")

    lines = log_path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        if line.lstrip().startswith(spice.ERROR_STARTS) or any(mark in line for mark in spice.ERROR_MARKS):
            detail = " / ".join(text.strip() for text in lines[number:number + 3] if text.strip())
            raise spice.SimulationError(f"{name}: {detail} (log in {log_path})")
    if process.returncode != 0:
        raise spice.SimulationError(f"{name}: ngspice exited with {process.returncode}, log in {log_path}")
    for output in outputs:
        if not (folder / output).is_file():
            raise spice.SimulationError(f"{name}: ngspice wrote no {output}")
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# The model may lie AGREE_DB plus SPREADS times the transient figure's spread
# away before the two are taken to disagree, because the transient figure
# scatters by that spread itself.
@dataclass(frozen=True)
class Comparison:
    transient_v2: float
    model_v2: float
    spread_db: float
    limit_db: float = AGREE_DB

    @property
    def ratio_db(self):
        return 10 * math.log10(self.transient_v2 / self.model_v2)

    @property
    def allowed_db(self):
        return self.limit_db + SPREADS * self.spread_db

    @property
    def margin_db(self):
        return self.allowed_db - abs(self.ratio_db)

    @property
    def agrees(self):
        return self.margin_db >= 0


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{name} {value!r} is not a finite number")
    return float(value)


def compare(transient_v2, model_v2, spread_db, limit_db=AGREE_DB):
    for name, value in (("transient port noise", transient_v2), ("model port noise", model_v2)):
        if _finite(name, value) <= 0:
            raise MeasurementError(f"{name} is {value:g} V^2, not positive")
    for name, value in (("spread", spread_db), ("allowance", limit_db)):
        if _finite(name, value) < 0:
            raise MeasurementError(f"{name} is {value:g} dB, not zero or more")
    return Comparison(float(transient_v2), float(model_v2), float(spread_db), float(limit_db))


def read_droop_db(buffer, freq_hz, band_hz=AUDIO_BAND_HZ):
    """The buffer's mean power response at the bins read against its mean
    over the audio band, from the model's buffer run."""
    grid = np.geomspace(*band_hz, 400)
    audio = np.trapezoid(np.abs(buffer.poles(grid)) ** 2, grid) / (band_hz[1] - band_hz[0])
    return float(10 * math.log10(np.mean(np.abs(buffer.poles(freq_hz)) ** 2) / audio))


def spread_db(noisy_density, count, port_density):
    """One standard deviation of the port density from count independent bins, in dB."""
    if count < 1 or port_density <= 0:
        raise MeasurementError("no bins or no port noise to spread")
    return 10 * math.log10(1 + noisy_density / math.sqrt(count) / port_density)


@dataclass(frozen=True)
class Reading:
    freq_hz: np.ndarray
    quiet_density: float
    noisy_density: float
    port_density: float
    count: int
    scatter_db: float
    tilt_db: float
    tilt_limit_db: float
    comparison: Comparison


def read_port_noise(quiet, noisy, model_v2):
    """Port noise of the runs with sources less the quiet run's, against the model's."""
    noisy = list(noisy)
    if len(noisy) < 2:
        raise MeasurementError(f"{len(noisy)} runs with sources, two or more are needed for their scatter")
    for band in [quiet, *noisy]:
        if not isinstance(band, Band):
            raise MeasurementError(f"{band!r} is not a band spectrum")
        if not np.array_equal(band.freq_hz, quiet.freq_hz) or band.v2_per_hz.shape != quiet.freq_hz.shape:
            raise MeasurementError("the runs were not read at the same bins")
        if not np.all(np.isfinite(band.v2_per_hz)) or np.any(band.v2_per_hz < 0):
            raise MeasurementError("a band holds a density that is negative or not finite")

    # noise bins of every run with sources, less the quiet run's
    noisy_v2 = np.concatenate([band.v2_per_hz for band in noisy])
    noisy_density = float(np.mean(noisy_v2))
    port_density = noisy_density - quiet.density
    if port_density <= 0:
        raise MeasurementError("the runs with sources read no more noise than the quiet run")
    segment_densities = np.array([band.density for band in noisy]) - quiet.density
    scatter = float(np.std(segment_densities, ddof=1) / math.sqrt(len(noisy)))

    half = quiet.count // 2
    each = np.array([band.v2_per_hz - quiet.v2_per_hz for band in noisy])
    tilt_db, tilt_sigma = tilt(each[:, :half].ravel(), each[:, half:].ravel())

    spread = spread_db(noisy_density, noisy_v2.size, port_density)
    return Reading(freq_hz=quiet.freq_hz, quiet_density=quiet.density, noisy_density=noisy_density,
                   port_density=port_density, count=int(noisy_v2.size),
                   scatter_db=10 * math.log10(1 + scatter / port_density), tilt_db=tilt_db,
                   tilt_limit_db=10 * math.log10(1 + FLAT_SIGMAS * tilt_sigma),
                   comparison=compare(audio_power(port_density), model_v2, spread))


def conclude(reading):
    """Print the reading, then fail where the model disagrees or the band read is not flat."""
    result = reading.comparison
    say = benches.say
    say("bins", reading.count)
    say("quiet_density_nv_rthz", math.sqrt(reading.quiet_density) * 1e9)
    say("noisy_density_nv_rthz", math.sqrt(reading.noisy_density) * 1e9)
    say("quiet_audio_uv", math.sqrt(audio_power(reading.quiet_density)) * 1e6)
    say("noisy_audio_uv", math.sqrt(audio_power(reading.noisy_density)) * 1e6)
    say("port_noise_uv", math.sqrt(result.transient_v2) * 1e6)
    say("spread_db", result.spread_db)
    say("scatter_db", reading.scatter_db)
    say("tilt_db", reading.tilt_db)
    say("tilt_limit_db", reading.tilt_limit_db)
    say("model_port_uv", math.sqrt(result.model_v2) * 1e6)
    say("ratio_db", result.ratio_db)
    say("allowed_db", result.allowed_db)
    say("agree_margin_db", result.margin_db)
    say("agree", int(result.agrees))
    print("# port_noise_uv: audio-band power of the runs with sources less the quiet run's, from the mean "
          f"density over {reading.freq_hz[0] / 1e3:.3g} to {reading.freq_hz[-1] / 1e3:.3g} kHz times the "
          "audio band's width")

    failures = []
    if not result.agrees:
        failures.append(f"the transients read {result.ratio_db:+.2f} dB against the model, beyond the "
                        f"{result.allowed_db:.2f} dB allowed ({result.limit_db:g} dB and {SPREADS:g} times "
                        f"the {result.spread_db:.2f} dB spread)")
    if abs(reading.tilt_db) > reading.tilt_limit_db:
        failures.append(f"the output density is not flat over the band read: the upper half is "
                        f"{reading.tilt_db:+.2f} dB against the lower")
    if failures:
        raise MeasurementError(", and ".join(failures))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@dataclass
class Segment:
    name: str
    seeds: tuple
    cpu_s: float
    band: Band


@dataclass
class Sources:
    interval_s: float
    bandwidth_hz: float
    freq_hz: np.ndarray
    target: dict               # held density at each source, V^2/Hz
    top_referred: dict         # the port noise run's own, at the carrier
    at_source: dict


def port_densities(header, netlist, folder, conditions, edited):
    """Port noise as blocks.noise reads it, and referred to the series sources."""
    ports = folder / "ports"
    blocks.run(blocks.port_noise_deck(header, netlist, conditions), ports, "blocks_noise_ports",
               ["noise_lo.txt", "noise_rf.txt", "noise_lo_in.txt", "noise_rf_in.txt"], noise=True)
    placed = folder / "sources"
    blocks.run(sources_deck(header, edited, conditions), placed, "noise_sources",
               ["noise_lo.txt", "noise_rf.txt", "noise_lo_in.txt", "noise_rf_in.txt"], noise=True)

    found = {}
    for where in (ports, placed):
        for index, port in enumerate(PORTS):
            plot = f"noise{2 * index + 1}"
            freq, out = blocks.read_noise(where / f"noise_{port}.txt", f"{plot}.onoise_spectrum")
            in_freq, referred = blocks.read_noise(where / f"noise_{port}_in.txt", f"{plot}.inoise_spectrum")
            if not np.array_equal(freq, in_freq):
                raise MeasurementError(f"{where}: the {port} noise spectra differ in frequency")
            found[where.name, port] = (freq, out, referred)

    freq = found["ports", "lo"][0]
    ends, target, top, at_source = [], {}, {}, {}
    for port in PORTS:
        _, out, referred = found["ports", port]
        placed_freq, placed_out, placed_in = found["sources", port]
        if not np.array_equal(freq, placed_freq) or not np.allclose(out, placed_out, rtol=1e-3, atol=0):
            raise MeasurementError(f"the {port} port's output noise moves with the series sources in place")
        peak, end = bandwidth_end(freq, out, referred)
        ends.append(end)

        # Below the gain peak the referred density climbs with the couplings'
        # high-pass and the later stages' flicker noise, which no source at
        # the input stands for, so the source holds its level there.
        target[port] = held_below(freq, placed_in, peak)
        top[port] = float(log_interp(freq, referred, CARRIER_HZ))
        at_source[port] = float(log_interp(freq, placed_in, CARRIER_HZ))
    bandwidth = max(ends)
    return found, Sources(1 / (2 * bandwidth), bandwidth, freq, target, top, at_source)


def model_macro(header, netlist, folder, conditions, code):
    """The model with its comparator run built for the code that the transients run at."""
    found = blocks.simulate(header, netlist, folder, conditions, code)
    return found, model.Macro(model.from_blocks(found))


def trim_code(header, netlist, folder, conditions):
    code = benches.fixed_code()
    if code is not None:
        return code, True
    runs = benches.TrimRuns(header, netlist, folder, conditions)
    return trim.search(runs).code, False


def transient(header, netlist, folder, conditions, code, record_s, sources, segment):
    """One whole-macro run: quiet where segment is None, else with seeded sources."""
    end = SKIP_S + record_s
    if segment is None:
        name, seeds = "quiet", ()
        lines = [f"vnoise_{port} {SOURCE_NODES[port]} 0 0" for port in PORTS]
    else:
        name = f"noisy{segment + 1}"
        seeds = tuple(SEED + len(PORTS) * segment + index for index in range(len(PORTS)))
        count = int(math.ceil(end / sources.interval_s)) + 1
        samples = [shaped_noise(sources.freq_hz, sources.target[port], sources.interval_s, count, seed)
                   for port, seed in zip(PORTS, seeds)]
        (Path(folder) / name).mkdir(parents=True, exist_ok=True)
        write_samples(Path(folder) / name / "noise.txt", sources.interval_s, samples)
        lines = file_source("noise", [SOURCE_NODES[port] for port in PORTS], "noise.txt")
    where = Path(folder) / name
    text = transient_deck(header, netlist, conditions, code, end, lines)
    cpu = run_timed(text, where, name, ["output.txt"], TIMEOUT_BASE + TIMEOUT_PER_US * end * 1e6)

    # The raw record runs to tens of MB, so only the period means are kept.
    time_s, volts = read_record(where / "output.txt")
    starts, means = period_means(time_s, volts, 1 / CARRIER_HZ, SKIP_S)
    np.savetxt(where / "means.txt", np.column_stack([starts, means]), header="start_s mean_v")
    (where / "output.txt").unlink()
    return Segment(name, seeds, cpu, band_spectrum(means, 1 / CARRIER_HZ))


def bench(segments, record_s):
    header, netlist, folder, corner = benches.environment()
    folder = Path(folder)
    started = time.monotonic()
    edited = folder / "netlist_sources.spice"
    edited.write_text(insert_sources(netlist.read_text()))

    pool = ThreadPoolExecutor(WORKERS)
    try:
        # The block runs need the code, so they queue ahead of the transients.
        spectra, sources = port_densities(header, netlist, folder, corner, edited)
        code, fixed = trim_code(header, netlist, folder / "trim", corner)
        modelled = pool.submit(model_macro, header, netlist, folder / "model", corner, code)
        jobs = [pool.submit(transient, header, edited, folder, corner, code, record_s, sources, segment)
                for segment in [None, *range(segments)]]
        runs = [job.result() for job in jobs]
        found, macro_model = modelled.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    quiet, noisy = runs[0], runs[1:]

    # the model's own densities must be the ones the sources were sized from
    for port in PORTS:
        freq, out, referred = spectra["ports", port]
        if not (np.array_equal(found.freq_hz, freq)
                and np.allclose(getattr(found, f"{port}_v2_per_hz"), out, rtol=1e-9, atol=0)
                and np.allclose(getattr(found, f"{port}_in_v2_per_hz"), referred, rtol=1e-9, atol=0)):
            raise MeasurementError(f"the model's {port} port noise differs from the run that sized the sources")

    # model, at the transient's code and at its own
    budget = model.noise_budget(macro_model, code)
    reading = read_port_noise(quiet.band, [run.band for run in noisy], budget.lo_port + budget.rf_port)
    own_code = macro_model.trim_code()
    own = model.noise_budget(macro_model, own_code)
    freq = reading.freq_hz
    droop = read_droop_db(macro_model.buffer, freq)

    say = benches.say
    say("trim_code", code)
    say("trim_fixed", int(fixed))
    say("bandwidth_mhz", sources.bandwidth_hz / 1e6)
    say("sample_interval_ns", sources.interval_s * 1e9)
    for port in PORTS:
        say(f"{port}_top_nv_rthz", math.sqrt(sources.top_referred[port]) * 1e9)
        say(f"{port}_source_nv_rthz", math.sqrt(sources.at_source[port]) * 1e9)
    say("segments", len(noisy))
    say("record_us", record_s * 1e6)
    say("read_low_khz", freq[0] / 1e3)
    say("read_high_khz", freq[-1] / 1e3)
    say("read_droop_db", droop)
    say("model_lo_port_uv", math.sqrt(budget.lo_port) * 1e6)
    say("model_rf_port_uv", math.sqrt(budget.rf_port) * 1e6)
    say("model_trim_code", own_code)
    say("model_own_lo_port_uv", math.sqrt(own.lo_port) * 1e6)
    say("model_own_rf_port_uv", math.sqrt(own.rf_port) * 1e6)
    say("cpu_quiet_s", quiet.cpu_s)
    for run in noisy:
        say(f"cpu_{run.name}_s", run.cpu_s)
    say("cpu_transients_s", sum(run.cpu_s for run in runs))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say("cpu_all_s", usage.ru_utime + usage.ru_stime)
    say("wall_s", time.monotonic() - started)
    for run in noisy:
        print(f"# {run.name}: seeds {', '.join(str(seed) for seed in run.seeds)}")
    conclude(reading)


def main(argv):
    parser = argparse.ArgumentParser(prog="noisecheck.py")
    parser.add_argument("--segments", type=int, default=SEGMENTS)
    parser.add_argument("--record-us", type=float, default=RECORD_S * 1e6)
    options = parser.parse_args(argv)
    if not 2 <= options.segments <= 20 or not 20 <= options.record_us <= 1000:
        raise SystemExit("segments must lie between 2 and 20, and the record between 20 and 1000 us")
    try:
        bench(options.segments, options.record_us * 1e-6)
    except (spice.SimulationError, MeasurementError, model.ModelError, trim.TrimError) as error:
        raise SystemExit(f"noise check failed: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
