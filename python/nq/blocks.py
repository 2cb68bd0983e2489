# ==============================================================================
# blocks.py  block simulations that set the macro model's parameters
# ==============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nq import macro, model, spice
from nq.benches import environment, say
from nq.measure import MeasurementError, read_text
from nq.spectrum import crossing_slope, period_mean, phasor

CENTRE_HZ   = macro.CENTRE_HZ
MAX_STEP    = macro.MAX_STEP
SOURCE_OHM  = macro.SOURCE_OHM
RESONATOR   = macro.ROOT / "benches" / "models" / "bvd_resonator.spice"
CODE        = 15
LINES       = ["th0", "th1", "th2", "th3", "th4", "th5", "th6", "b0", "b1"]
WINDOW      = 5
RAMP        = 50e-9

# limiter staircase, peak levels and the length of each step
# From power-on the resonator rings up for about 6 us. The low levels get
# longer steps because at the fast corner the top grows by 25% from 1 mV to
# 2 mV, and its phase then takes 3.5 us to settle within 1 mrad. Against
# steps twice as long, the top agreed within 0.5% in amplitude and 1.6 mrad
# in phase at tt (0.7% and 2.5 mrad at slow, 0.5% and 1.8 mrad at fast), and
# the limiter output within 0.14% and 0.3 mrad at every corner.
LEVELS_V      = [2e-3, 3e-3, 5e-3, 7e-3, 10e-3, 13e-3, 20e-3, 31e-3, 50e-3, 100e-3]
LIMITER_STEPS = [6.0e-6, 2.5e-6, 2.0e-6, 1.5e-6] + [1.0e-6] * 6
SLEW_LEVEL_V  = 10e-3

# top harmonics at the THD row's level, at the band centre and edges
# The centre is read on the staircase's own 31 mV step and each edge on a
# frequency step of 3.5 us after it, 10.625 MHz first. A frequency step
# sets the resonator ringing and the top's shares take about 3 us to settle.
# In runs of this block alone (cells of commit 6fd7afc), 3.5 us steps agreed
# with 9 us steps within 0.02% of the fundamental and 0.5 deg at the fast and
# slow corners, while 1.5 us steps were off by up to 0.15% and 5.4 deg at
# fast. At fast the 31 mV step agreed with a 9 us step at 10.700 MHz within
# 0.006% and 0.1 deg.
HARMONIC_LEVEL_V  = 31e-3
HARMONIC_HZ       = [10.625e6, 10.700e6, 10.775e6]
EDGE_HZ           = [10.625e6, 10.775e6]
EDGE_STEPS        = [3.5e-6, 3.5e-6]
HARMONIC_ORDERS   = (2, 3)
STEP_HZ_TOLERANCE = 5e3

# comparator staircase, phase in degrees and scale of both sources
# Against steps twice as long, gilbert_v agreed within 0.29% of its range at
# tt, 0.39% at slow and 0.19% at fast. The buffer's low-pass and output load
# need about 4 us, so audio_v is not settled at these lengths (up to 36 mV
# off at slow) and serves as a check only. The buffer block gives the
# buffer's own transfer. With no resonator in the deck, a 1 ns time step
# moved gilbert_v by 0.14 mV and delta_rad by 7 urad against 0.5 ns at tt,
# in half the CPU time. The full-scale steps reach 18 and 162 degrees, so a
# 75 kHz deviation 5 kHz off the trimmed centre stays inside the run even
# where a large buffer offset moves the trimmed code.
COMPARATOR_STEPS = [(90 + 12 * index, 1.0) for index in range(-6, 7)] + [(114, 0.7), (90, 0.7), (66, 0.7)]
COMPARATOR_TIMES = [3.0e-6] + [1.5e-6] * (len(COMPARATOR_STEPS) - 1)
COMPARATOR_MAX   = 1e-9
SLEW_STEP        = (90, 1.0)
DRIVE_OHM        = 100

# bridge and noise
BRIDGE_VOLTS   = 1e-3
BRIDGE_HZ      = [10.6e6, 10.7e6, 10.8e6]
OPEN_OHM       = 1e12
SHORT_OHM      = 1e-3
POLY_LIMITS    = (0.8, 1.25)
POLY_HZ        = 1e3
BOLTZMANN      = 1.380649e-23
BUFFER_SWING_V = 0.4
BUFFER_STEP_V  = 0.01
GILBERT_OHM    = 20e3


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Limiter:
    input_v: np.ndarray
    output_v: np.ndarray
    output_rad: np.ndarray
    top_v: np.ndarray
    top_rad: np.ndarray
    slew_v_per_s: float
    harmonic_freq_hz: np.ndarray
    top_h2: np.ndarray
    top_h3: np.ndarray


@dataclass
class Bridge:
    r_arm_ohm: float
    r3_ohm: np.ndarray
    ratio_shorted: complex
    ratio_open: complex
    ratio_freq_hz: np.ndarray
    ratio_shorted_sweep: np.ndarray
    ratio_open_sweep: np.ndarray
    y_res_s: complex


@dataclass
class Comparator:
    phi_set_rad: np.ndarray
    scale: np.ndarray
    delta_rad: np.ndarray
    lo_in_v: np.ndarray
    rf_in_v: np.ndarray
    gilbert_v: np.ndarray
    audio_v: np.ndarray
    lo_out_v: np.ndarray
    rf_out_v: np.ndarray
    lo_delay_rad: np.ndarray
    rf_delay_rad: np.ndarray
    lo_slew_v_per_s: float
    rf_slew_v_per_s: float
    gilbert_cm_v: float
    step_freq_hz: np.ndarray
    lo_in_h3: np.ndarray
    rf_in_h3: np.ndarray


@dataclass
class Noise:
    freq_hz: np.ndarray
    lo_v2_per_hz: np.ndarray
    rf_v2_per_hz: np.ndarray
    lo_in_v2_per_hz: np.ndarray
    rf_in_v2_per_hz: np.ndarray
    limiter_freq_hz: np.ndarray
    limiter_v2_per_hz: np.ndarray
    limiter_in_v2_per_hz: np.ndarray
    input_v2_per_hz: float
    audio_freq_hz: np.ndarray
    audio_v2_per_hz: np.ndarray
    poly_noise_ratio: float


@dataclass
class Buffer:
    buffer_freq_hz: np.ndarray
    buffer_response: np.ndarray
    dc_in_v: np.ndarray
    dc_out_v: np.ndarray


@dataclass
class Blocks(Limiter, Bridge, Comparator, Noise, Buffer):
    """Every block's fields in one record."""


def combine(*parts):
    values = {}
    for part in parts:
        values.update(vars(part))
    return Blocks(**values)


# ------------------------------------------------------------------------------
# Readback
# ------------------------------------------------------------------------------

def read_table(path, columns, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    columns names every column after the scale as the header gives it, so a
    complex vector is named twice (real, then imaginary part)."""
    path = Path(path)
    text = read_text(path, "simulation data")
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: file is empty")
    header = [name.lower() for name in rows[0][1:]]
    if header != [name.lower() for name in columns]:
        raise MeasurementError(f"{path}: columns are {rows[0][1:]}, expected {list(columns)}")
    width = len(columns) + 1
    if len(rows) - 1 < least_rows:
        raise MeasurementError(f"{path}: {len(rows) - 1} rows, at least {least_rows} expected")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != width:
            raise MeasurementError(f"{path}: line {number} has {len(row)} fields, expected {width}")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        bad = next(row for row in rows[1:] if not all(_is_number(field) for field in row))
        raise MeasurementError(f"{path}: a line does not parse: {' '.join(bad)}") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise MeasurementError(f"{path}: the scale does not rise at every line")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_noise(path, name="noise1.onoise_spectrum"):
    """Frequencies and one-sided density in V^2/Hz from a noise spectrum in V/sqrt(Hz).

    name is the vector as wrdata heads it, with its plot."""
    table = read_table(path, [name], least_rows=1)
    if np.any(table[:, 1] < 0):
        raise MeasurementError(f"{path}: a noise density is negative")
    return table[:, 0], table[:, 1] ** 2


def complex_columns(table, first):
    return table[:, first] + 1j * table[:, first + 1]


def wrap(angle):
    """Angle in radians folded into [-pi, pi)."""
    return (np.asarray(angle, dtype=float) + math.pi) % (2 * math.pi) - math.pi


def relative_phase(phasors, reference):
    """Phase of each phasor less that of its reference, in [-pi, pi)."""
    return wrap(np.angle(phasors) - np.angle(reference))


def window(time_s, volts, end, freq_hz, cycles=WINDOW):
    """The samples of whole periods ending at end, with one period spare."""
    time_s = np.asarray(time_s, dtype=float)
    if not time_s[0] <= end <= time_s[-1] * (1 + 1e-12):
        raise MeasurementError(f"step end {end:g} s lies outside the record")
    keep = (time_s >= end - (cycles + 1) / freq_hz) & (time_s <= end * (1 + 1e-12))
    return time_s[keep], np.asarray(volts, dtype=float)[keep]


def step_phasors(time_s, volts, ends, freq_hz, cycles=WINDOW):
    return np.array([phasor(*window(time_s, volts, end, freq_hz, cycles), freq_hz, cycles) for end in ends])


def step_means(time_s, volts, ends, freq_hz, cycles=WINDOW):
    return np.array([period_mean(*window(time_s, volts, end, freq_hz, cycles), freq_hz, cycles) for end in ends])


def step_ends(lengths, scale=1.0):
    return list(scale * np.cumsum(lengths))


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def line_levels(code):
    macro.check_code(code)
    high = [code >> 2 > segment for segment in range(7)] + [bool(code & 1), bool(code & 2)]
    return dict(zip(LINES, high))


def line_sources(code, vdd):
    """Trim lines through the decoder's 1 kOhm output resistance."""
    lines = []
    for line, high in line_levels(code).items():
        lines.append(f"vline_{line}  drv_{line}  0  {vdd if high else 0:g}")
        lines.append(f"rline_{line}  drv_{line}  {line}  1k")
    return lines


def line_alters(code, vdd):
    return [f"alter vline_{line} dc = {vdd if high else 0:g}" for line, high in line_levels(code).items()]


def deck_head(title, header, netlist, conditions, resonator=False):
    lines = [f"* {title}", macro.corner_header(header, conditions), f'.include "{netlist}"']
    if resonator:
        lines.append(f'.include "{RESONATOR}"')
    lines += [
        "",
        "vsup   vdd  0  {vdd}",
        "iref   vdd  iref  1u",
        "xbias  vdd 0 iref vbn_lim vbn  nq_bias",
    ]
    return lines


CORE    = "xcore  vdd 0 vbn top res th0 th1 th2 th3 th4 th5 th6 b0 b1 gil_p gil_n  nq_core"
LOADS   = ["cload  audio 0 10p", "rload  audio audio_ref 1meg", "cref   audio_ref 0 10p"]
BUFFER  = "xbuf   vdd 0 gil_p gil_n vbn audio audio_ref  nq_buffer"
GILBERT = ["rgilp  gil_p vdd 1meg", "rgiln  gil_n vdd 1meg"]
WRITE   = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10"]


def limiter_circuit(conditions, source):
    """Limiter, follower and the drawn core on the resonator, from source behind 1 kOhm."""
    return [
        *source,
        f"rsrc   src  if_in  {SOURCE_OHM}",
        "xlim   vdd 0 if_in vbn_lim lim_p lim_n  nq_limiter",
        "xfol   vdd 0 lim_p lim_n vbn top  nq_follower",
        *line_sources(CODE, conditions.vdd),
        CORE,
        "xres   res 0 bvd_resonator",
        *GILBERT,
    ]


def comparator_circuit(conditions, sources):
    """The drawn core and the buffer, top and res each driven through 100 Ohm."""
    return [
        *sources,
        f"rtop   stop  top  {DRIVE_OHM}",
        f"rres   sres  res  {DRIVE_OHM}",
        *line_sources(CODE, conditions.vdd),
        CORE,
        BUFFER,
        *LOADS,
    ]


def run(text, folder, name, outputs=(), measures=(), noise=False):
    """Run a deck after clearing its outputs, so no stale file is read."""
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    values = spice.run_deck(text, folder, name, list(measures))
    if noise:
        log = (folder / f"{name}.log").read_text()
        if "Using SPARSE" not in log or "Using KLU" in log:
            raise spice.SimulationError(f"{name}: the noise run did not use the Sparse solver")
    for output in outputs:
        if not (folder / output).is_file():
            raise spice.SimulationError(f"{name}: ngspice wrote no {output}")
    return values


def pwl(times, values):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in zip(times, values)) + ")"


def staircase(values, lengths, scale=1.0):
    """Corner points of a staircase that ramps to each new value over RAMP."""
    if len(values) != len(lengths):
        raise ValueError(f"{len(values)} steps and {len(lengths)} step lengths")
    times, points = [0.0], [values[0]]
    for index, start in enumerate(step_ends(lengths, scale)[:-1], start=1):
        times += [start, start + RAMP]
        points += [values[index - 1], values[index]]
    return times, points


# ------------------------------------------------------------------------------
# Limiter
# ------------------------------------------------------------------------------

def limiter_plan():
    """Level, frequency and length of every step of the limiter run."""
    levels = LEVELS_V + [HARMONIC_LEVEL_V] * len(EDGE_HZ)
    freqs = [CENTRE_HZ] * len(LEVELS_V) + EDGE_HZ
    return levels, freqs, LIMITER_STEPS + EDGE_STEPS


def harmonic_steps():
    """The step of the limiter run that each of HARMONIC_HZ is read from."""
    levels, freqs, _ = limiter_plan()
    found = []
    for freq in HARMONIC_HZ:
        if freq == CENTRE_HZ:
            found.append(LEVELS_V.index(HARMONIC_LEVEL_V))
        else:
            found.append(len(LEVELS_V) + EDGE_HZ.index(freq))
        if levels[found[-1]] != HARMONIC_LEVEL_V or freqs[found[-1]] != freq:
            raise ValueError(f"no step of the limiter run holds {HARMONIC_LEVEL_V * 1e3:g} mV "
                             f"at {freq / 1e6:.3f} MHz")
    return found


def limiter_deck(header, netlist, conditions, scale=1.0):
    levels, freqs, lengths = limiter_plan()
    times, points = staircase(levels, lengths, scale)
    ends = step_ends(lengths, scale)
    starts = [0.0] + ends[:-1]
    changes = [index for index in range(len(freqs)) if index == 0 or freqs[index] != freqs[index - 1]]
    phase = macro.phase_expression([freqs[index] for index in changes], [starts[index] for index in changes])
    source = [
        f"vlevel level 0 {pwl(times, points)}",
        f"bif    src  0  v = v(level)*sin({phase})",
    ]
    lines = deck_head("neper-quad limiter block, amplitude and frequency staircase", header, netlist, conditions,
                      True)
    lines += limiter_circuit(conditions, source)
    lines += [
        ".save v(src) v(lim_p) v(lim_n) v(top)",
        ".control",
        *WRITE,
        f"tran {MAX_STEP:g} {ends[-1]:.9g} 0 {MAX_STEP:g}",
        "let out = v(lim_p) - v(lim_n)",
        "wrdata limiter.txt v(src) out v(top)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def step_frequency(time_s, volts, end, freq_hz, cycles=WINDOW):
    """Frequency of a step from its rising zero crossings over the window."""
    time_s, volts = window(time_s, volts, end, freq_hz, cycles)
    rising = np.nonzero((volts[:-1] < 0) & (volts[1:] >= 0))[0]
    if rising.size < 3:
        raise MeasurementError(f"the step ending at {end:g} s holds {rising.size} rising crossings")
    share = -volts[rising] / (volts[rising + 1] - volts[rising])
    crossings = time_s[rising] + share * (time_s[rising + 1] - time_s[rising])
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def harmonic_shares(time_s, volts, end, freq_hz, orders=HARMONIC_ORDERS, cycles=WINDOW):
    """Harmonics of a step as complex shares of its fundamental.

    The angle of each share is the harmonic's phase less n times the
    fundamental's, so it does not depend on where the record's time starts."""
    time_s, volts = window(time_s, volts, end, freq_hz, cycles)
    first = phasor(time_s, volts, freq_hz, cycles)
    if np.ptp(volts) == 0 or abs(first) < 0.1 * np.ptp(volts):
        raise MeasurementError(f"the step ending at {end:g} s holds no fundamental")
    unit = first / abs(first)
    return [phasor(time_s, volts, order * freq_hz, order * cycles) / (abs(first) * unit ** order)
            for order in orders]


def limiter(header, netlist, folder, conditions):
    scale = macro.step_scale()
    run(limiter_deck(header, netlist, conditions, scale), folder, "blocks_limiter", ["limiter.txt"])
    table = read_table(Path(folder) / "limiter.txt", ["v(src)", "out", "v(top)"])
    time, source, output, top = table.T

    # amplitude staircase
    _, freqs, lengths = limiter_plan()
    ends = step_ends(lengths, scale)
    levels = len(LEVELS_V)
    reference = step_phasors(time, source, ends[:levels], CENTRE_HZ)
    outputs = step_phasors(time, output, ends[:levels], CENTRE_HZ)
    tops = step_phasors(time, top, ends[:levels], CENTRE_HZ)
    slew_end = ends[LEVELS_V.index(SLEW_LEVEL_V)]
    slew = crossing_slope(*window(time, output, slew_end, CENTRE_HZ), CENTRE_HZ, WINDOW)

    # top harmonics, each step read at the frequency that its source shows
    shares = []
    for step in harmonic_steps():
        end, freq = ends[step], freqs[step]
        found = step_frequency(time, source, end, freq)
        if abs(found - freq) > STEP_HZ_TOLERANCE:
            raise MeasurementError(f"the harmonic step planned at {freq / 1e6:.3f} MHz runs at "
                                   f"{found / 1e6:.4f} MHz")
        shares.append(harmonic_shares(time, top, end, freq))
    shares = np.array(shares).T
    return Limiter(input_v=np.abs(reference), output_v=np.abs(outputs),
                   output_rad=relative_phase(outputs, reference),
                   top_v=np.abs(tops), top_rad=relative_phase(tops, reference),
                   slew_v_per_s=slew, harmonic_freq_hz=np.array(HARMONIC_HZ),
                   top_h2=shares[HARMONIC_ORDERS.index(2)], top_h3=shares[HARMONIC_ORDERS.index(3)])


# ------------------------------------------------------------------------------
# Bridge
# ------------------------------------------------------------------------------

def bridge_deck(header, netlist, conditions):
    vdd = conditions.vdd
    lines = deck_head("neper-quad bridge block, R3 law and port ratios", header, netlist, conditions)
    lines += [
        *line_sources(0, vdd),
        CORE,
        *GILBERT,
        f"vtop   top   0  dc {BRIDGE_VOLTS:g}  ac 0",
        f"vres   rdrv  0  dc {BRIDGE_VOLTS:g}  ac 0",
        f"rlink  rdrv  res  {SHORT_OHM:g}",
        ".control",
        *WRITE,
    ]

    # Arm alone. R3 with no voltage across it carries no current, as with res
    # open, so the whole current of vtop flows in R1 + R2.
    lines += [
        "op",
        "let r_arm_ohm = v(top) / -i(vtop)",
        "print r_arm_ohm",
        "alter vres dc = 0",
    ]

    # R3 at every code
    for code in range(32):
        lines += line_alters(code, vdd)
        lines += ["op", f"let r3_{code} = (v(top) - v(res)) / i(vres)", f"print r3_{code}"]

    # port ratios at code 15, res shorted and open
    lines += line_alters(CODE, vdd)
    lines += [
        "alter vtop dc = 0",
        "alter vtop acmag = 1",
        f"ac lin 3 {BRIDGE_HZ[0]:g} {BRIDGE_HZ[-1]:g}",
        "let shorted = (v(xcore.rf_p) - v(xcore.rf_n)) / (v(xcore.lo_p) - v(xcore.lo_n))",
        "wrdata bridge_shorted.txt shorted",

        # A source cannot leave the circuit between runs, so 1e12 Ohm in
        # series with it stands for res left open.
        f"alter rlink = {OPEN_OHM:g}",
        f"ac lin 3 {BRIDGE_HZ[0]:g} {BRIDGE_HZ[-1]:g}",
        "let open = (v(xcore.rf_p) - v(xcore.rf_n)) / (v(xcore.lo_p) - v(xcore.lo_n))",
        "wrdata bridge_open.txt open",

        # admittance into res with top grounded
        f"alter rlink = {SHORT_OHM:g}",
        "alter vtop acmag = 0",
        "alter vres acmag = 1",
        f"ac lin 1 {CENTRE_HZ:g} {CENTRE_HZ:g}",
        "let y_res = -i(vres) / v(res)",
        "wrdata bridge_y.txt y_res",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bridge(header, netlist, folder, conditions):
    outputs = ["bridge_shorted.txt", "bridge_open.txt", "bridge_y.txt"]
    measures = ["r_arm_ohm"] + [f"r3_{code}" for code in range(32)]
    values = run(bridge_deck(header, netlist, conditions), folder, "blocks_bridge", outputs, measures)
    folder = Path(folder)
    shorted = read_table(folder / "bridge_shorted.txt", ["shorted", "shorted"], least_rows=3)
    opened = read_table(folder / "bridge_open.txt", ["open", "open"], least_rows=3)
    admittance = read_table(folder / "bridge_y.txt", ["y_res", "y_res"], least_rows=1)
    for table in (shorted, opened):
        if not np.allclose(table[:, 0], BRIDGE_HZ, rtol=1e-9):
            raise MeasurementError(f"port ratios were read at {table[:, 0]} Hz, not {BRIDGE_HZ}")

    r3 = np.array([values[f"r3_{code}"] for code in range(32)])
    if values["r_arm_ohm"] <= 0 or np.any(r3 <= 0):
        raise MeasurementError("a bridge resistance reads zero or negative")
    centre = BRIDGE_HZ.index(CENTRE_HZ)
    shorted, opened = complex_columns(shorted, 1), complex_columns(opened, 1)
    return Bridge(r_arm_ohm=values["r_arm_ohm"], r3_ohm=r3,
                  ratio_shorted=complex(shorted[centre]), ratio_open=complex(opened[centre]),
                  ratio_freq_hz=np.array(BRIDGE_HZ), ratio_shorted_sweep=shorted, ratio_open_sweep=opened,
                  y_res_s=complex(complex_columns(admittance, 1)[0]))


# ------------------------------------------------------------------------------
# Phase comparator
# ------------------------------------------------------------------------------

def harmonic_sources(harmonics, scale=1.0):
    """PWL staircases of each harmonic's cosine and sine parts, and the terms of both sources.

    An order that is zero at every step is left out, so a run with no
    harmonics is the pure-sine run exactly."""
    lines, top_terms, res_terms = [], [], []
    if harmonics is None:
        return lines, top_terms, res_terms
    for order in sorted(harmonics.top):
        top, res = np.asarray(harmonics.top[order]), np.asarray(harmonics.res[order])
        if top.size != len(COMPARATOR_STEPS) or res.size != len(COMPARATOR_STEPS):
            raise MeasurementError(f"harmonic {order} has {top.size} and {res.size} steps, "
                                   f"{len(COMPARATOR_STEPS)} expected")
        if not (np.any(top) or np.any(res)):
            continue
        angle = f"{order}*{2 * math.pi * CENTRE_HZ:.10g}*time"
        for pin, values, terms in (("t", top, top_terms), ("r", res, res_terms)):
            # Re(c exp(j n w t)) = Re(c) cos(n w t) - Im(c) sin(n w t)
            for part, numbers, wave in (("c", values.real, "cos"), ("s", -values.imag, "sin")):
                node = f"{pin}{order}{part}"
                lines.append(f"v{node} {node} 0 {pwl(*staircase(list(numbers), COMPARATOR_TIMES, scale))}")
                terms.append(f"v({node})*{wave}({angle})")
    return lines, top_terms, res_terms


def comparator_deck(header, netlist, conditions, top_v, scale=1.0, harmonics=None):
    phases = [math.radians(phi) for phi, _ in COMPARATOR_STEPS]
    sizes = [size for _, size in COMPARATOR_STEPS]
    end = step_ends(COMPARATOR_TIMES, scale)[-1]
    omega = f"{2 * math.pi * CENTRE_HZ:.10g}*time"

    # The res source is top/2 + (top/2) exp(j phi), so that with tap A near
    # top/2 the RF port sees the LO port's amplitude at phi from it. Phase and
    # scale ramp between steps, so neither source jumps. The drive's
    # harmonics ride on both sources, in proportion to the scale.
    parts, top_terms, res_terms = harmonic_sources(harmonics, scale)
    top_wave = f"sin({omega})" if not top_terms else f"(sin({omega}) + {' + '.join(top_terms)})"
    res_wave = f"{top_v / 2:.9g}*v(size)*(sin({omega}) + sin({omega} + v(phase)))"
    if res_terms:
        res_wave += f" + {top_v:.9g}*v(size)*({' + '.join(res_terms)})"
    sources = [
        f"vphase phase 0 {pwl(*staircase(phases, COMPARATOR_TIMES, scale))}",
        f"vscale size  0 {pwl(*staircase(sizes, COMPARATOR_TIMES, scale))}",
        *parts,
        f"btop   stop  0  v = {top_v:.9g}*v(size)*{top_wave}",
        f"bres   sres  0  v = {res_wave}",
    ]
    nodes = ["lo_p", "lo_n", "rf_p", "rf_n", "lo_qp", "lo_qn", "rf_qp", "rf_qn"]
    lines = deck_head("neper-quad phase comparator block, phase staircase", header, netlist, conditions)
    lines += comparator_circuit(conditions, sources)
    lines += [
        ".save " + " ".join(f"v(xcore.{node})" for node in nodes) + " v(gil_p) v(gil_n) v(audio) v(audio_ref)",
        ".control",
        *WRITE,
        f"tran {COMPARATOR_MAX:g} {end:.9g} 0 {COMPARATOR_MAX:g}",
        "let gilbert_cm = (v(gil_p)[0] + v(gil_n)[0]) / 2",
        "print gilbert_cm",
        "let lo_in = v(xcore.lo_p) - v(xcore.lo_n)",
        "let rf_in = v(xcore.rf_p) - v(xcore.rf_n)",
        "let lo_out = v(xcore.lo_qp) - v(xcore.lo_qn)",
        "let rf_out = v(xcore.rf_qp) - v(xcore.rf_qn)",
        "let gilbert = v(gil_p) - v(gil_n)",
        "let audio_out = v(audio) - v(audio_ref)",
        "wrdata comparator.txt lo_in rf_in lo_out rf_out gilbert audio_out",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def comparator(header, netlist, folder, conditions, top_v, harmonics=None):
    """The comparator run, with the drive's harmonics (model.RunHarmonics) where given."""
    if not (math.isfinite(top_v) and 0 < top_v < conditions.vdd):
        raise MeasurementError(f"top amplitude {top_v!r} V is not a drive level")
    scale = macro.step_scale()
    columns = ["lo_in", "rf_in", "lo_out", "rf_out", "gilbert", "audio_out"]
    values = run(comparator_deck(header, netlist, conditions, top_v, scale, harmonics), folder,
                 "blocks_comparator", ["comparator.txt"], ["gilbert_cm"])
    table = read_table(Path(folder) / "comparator.txt", columns)
    time = table[:, 0]
    wave = {name: table[:, index + 1] for index, name in enumerate(columns)}

    ends = step_ends(COMPARATOR_TIMES, scale)
    found = {name: step_phasors(time, wave[name], ends, CENTRE_HZ) for name in columns[:4]}
    slew_end = ends[COMPARATOR_STEPS.index(SLEW_STEP)]
    slews = {name: crossing_slope(*window(time, wave[name], slew_end, CENTRE_HZ), CENTRE_HZ, WINDOW)
             for name in ("lo_out", "rf_out")}
    thirds = {name: np.array([harmonic_shares(time, wave[name], end, CENTRE_HZ, orders=(3,))[0] for end in ends])
              for name in ("lo_in", "rf_in")}
    return Comparator(
        phi_set_rad=np.radians([phi for phi, _ in COMPARATOR_STEPS]),
        scale=np.array([size for _, size in COMPARATOR_STEPS]),
        delta_rad=relative_phase(found["rf_in"], found["lo_in"]),
        lo_in_v=np.abs(found["lo_in"]), rf_in_v=np.abs(found["rf_in"]),
        gilbert_v=step_means(time, wave["gilbert"], ends, CENTRE_HZ),
        audio_v=step_means(time, wave["audio_out"], ends, CENTRE_HZ),
        lo_out_v=np.abs(found["lo_out"]), rf_out_v=np.abs(found["rf_out"]),
        lo_delay_rad=relative_phase(found["lo_out"], found["lo_in"]),
        rf_delay_rad=relative_phase(found["rf_out"], found["rf_in"]),
        lo_slew_v_per_s=slews["lo_out"], rf_slew_v_per_s=slews["rf_out"],
        gilbert_cm_v=values["gilbert_cm"],
        step_freq_hz=np.array([]) if harmonics is None else np.asarray(harmonics.freq_hz, dtype=float),
        lo_in_h3=thirds["lo_in"], rf_in_h3=thirds["rf_in"])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# ngspice 45 stops a noise run under ".options klu" with "Noise simulation is
# not (yet) supported with 'option KLU'", so these decks ask for the Sparse
# solver and run() checks the log for it. All four ran so at tt, slow and
# fast, and the poly resistor gave 1.000 of 4kTR at each.
# A swept noise run leaves two plots, the spectrum and its integral, so the
# spectrum of a second run in the same deck is noise3.
SPARSE = ".options sparse"


def port_noise_deck(header, netlist, conditions):
    lines = deck_head("neper-quad port amplifier noise", header, netlist, conditions, True)
    lines += [
        SPARSE,
        *line_sources(CODE, conditions.vdd),
        CORE,
        "xres   res 0 bvd_resonator",
        *GILBERT,
        "vtop   top 0  dc 0  ac 1",
        ".control",
        *WRITE,
        "noise v(xcore.lo_qp,xcore.lo_qn) vtop dec 20 1k 2g",
        "wrdata noise_lo.txt noise1.onoise_spectrum",
        "wrdata noise_lo_in.txt noise1.inoise_spectrum",
        "noise v(xcore.rf_qp,xcore.rf_qn) vtop dec 20 1k 2g",
        "wrdata noise_rf.txt noise3.onoise_spectrum",
        "wrdata noise_rf_in.txt noise3.inoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# The first stage's output is where the limiter's own noise turns into
# jitter: that stage is still linear at its crossings, while the later ones
# cross on edges tens of times steeper.
def limiter_noise_deck(header, netlist, conditions):
    lines = deck_head("neper-quad limiter noise", header, netlist, conditions, True)
    lines += [SPARSE, *limiter_circuit(conditions, ["vsrc   src 0  dc 0  ac 1"])]
    lines += [
        ".control",
        *WRITE,
        "noise v(xlim.o1p,xlim.o1n) vsrc dec 20 1k 2g",
        "wrdata noise_limiter.txt noise1.onoise_spectrum",
        "wrdata noise_limiter_in.txt noise1.inoise_spectrum",
        f"noise v(lim_p,lim_n) vsrc lin 1 {CENTRE_HZ:g} {CENTRE_HZ:g}",
        "wrdata noise_input.txt noise3.inoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# In use the Gilbert cell switches, so its quad and lower pair add noise only
# at their crossings, where the port noise above counts it, and their 1/f
# noise is chopped away from the audio band. With no signal they sit
# balanced and would pass it straight to the output, so the audio band's
# own noise is taken from the buffer behind the Gilbert loads alone.
def audio_noise_deck(header, netlist, conditions, common_mode_v):
    lines = deck_head("neper-quad audio noise of the buffer and Gilbert loads", header, netlist, conditions)
    lines += [SPARSE, *buffer_circuit(common_mode_v)]
    lines += [
        ".control",
        *WRITE,
        "noise v(audio,audio_ref) vdiff dec 20 10 100k",
        "wrdata noise_audio.txt noise1.onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def poly_noise_deck(header, conditions):
    lines = [
        "* neper-quad poly resistor noise against 4kTR",
        macro.corner_header(header, conditions),
        SPARSE,
        "",
        "ibias  0 a  dc 1u  ac 1",
        "xpoly  a 0 0  sky130_fd_pr__res_high_po  w=0.35 l=50",
        ".control",
        *WRITE,
        "op",
        "let poly_ohm = v(a) / 1u",
        "print poly_ohm",
        f"noise v(a) ibias lin 1 {POLY_HZ:g} {POLY_HZ:g}",
        "wrdata noise_poly.txt noise1.onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def poly_ratio(volts2_per_hz, resistance_ohm, temp_c):
    """Noise density over 4kTR at the given temperature."""
    if not (math.isfinite(resistance_ohm) and resistance_ohm > 0):
        raise MeasurementError(f"resistance {resistance_ohm!r} is not positive")
    return volts2_per_hz / (4 * BOLTZMANN * (temp_c + 273.15) * resistance_ohm)


def noise(header, netlist, folder, conditions, common_mode_v):
    folder = Path(folder)
    run(port_noise_deck(header, netlist, conditions), folder, "blocks_noise_ports",
        ["noise_lo.txt", "noise_rf.txt", "noise_lo_in.txt", "noise_rf_in.txt"], noise=True)
    freq, lo = read_noise(folder / "noise_lo.txt")
    rf_freq, rf = read_noise(folder / "noise_rf.txt", "noise3.onoise_spectrum")
    lo_in_freq, lo_in = read_noise(folder / "noise_lo_in.txt", "noise1.inoise_spectrum")
    rf_in_freq, rf_in = read_noise(folder / "noise_rf_in.txt", "noise3.inoise_spectrum")
    if not all(np.array_equal(freq, other) for other in (rf_freq, lo_in_freq, rf_in_freq)):
        raise MeasurementError("the port noise runs differ in frequency")

    run(limiter_noise_deck(header, netlist, conditions), folder, "blocks_noise_limiter",
        ["noise_limiter.txt", "noise_limiter_in.txt", "noise_input.txt"], noise=True)
    limiter_freq, limiter_v2 = read_noise(folder / "noise_limiter.txt")
    limiter_in_freq, limiter_in = read_noise(folder / "noise_limiter_in.txt", "noise1.inoise_spectrum")
    if not np.array_equal(limiter_freq, limiter_in_freq):
        raise MeasurementError("the limiter noise spectra differ in frequency")
    input_freq, input_v2 = read_noise(folder / "noise_input.txt", "noise3.inoise_spectrum")
    if input_freq.size != 1 or not math.isclose(input_freq[0], CENTRE_HZ, rel_tol=1e-9):
        raise MeasurementError(f"input noise was read at {input_freq} Hz")

    run(audio_noise_deck(header, netlist, conditions, common_mode_v), folder, "blocks_noise_audio",
        ["noise_audio.txt"], noise=True)
    audio_freq, audio_v2 = read_noise(folder / "noise_audio.txt")

    values = run(poly_noise_deck(header, conditions), folder, "blocks_noise_poly", ["noise_poly.txt"],
                 ["poly_ohm"], noise=True)
    _, poly_v2 = read_noise(folder / "noise_poly.txt")
    ratio = poly_ratio(float(poly_v2[0]), values["poly_ohm"], conditions.temp)
    if not POLY_LIMITS[0] <= ratio <= POLY_LIMITS[1]:
        raise spice.SimulationError(f"poly resistor noise is {ratio:.3f} of 4kTR, outside {POLY_LIMITS}")

    return Noise(freq_hz=freq, lo_v2_per_hz=lo, rf_v2_per_hz=rf, lo_in_v2_per_hz=lo_in, rf_in_v2_per_hz=rf_in,
                 limiter_freq_hz=limiter_freq, limiter_v2_per_hz=limiter_v2, limiter_in_v2_per_hz=limiter_in,
                 input_v2_per_hz=float(input_v2[0]),
                 audio_freq_hz=audio_freq, audio_v2_per_hz=audio_v2, poly_noise_ratio=ratio)


# ------------------------------------------------------------------------------
# Buffer
# ------------------------------------------------------------------------------

def buffer_circuit(common_mode_v):
    """The buffer driven differentially behind the Gilbert cell's two loads."""
    return [
        f"vcm    cm    0  {common_mode_v:.9g}",
        "vdiff  diff  0  dc 0  ac 1",
        "einp   dp    cm  diff 0  0.5",
        "einn   dn    cm  diff 0  -0.5",
        f"rgilp  dp    gil_p  {GILBERT_OHM:g}",
        f"rgiln  dn    gil_n  {GILBERT_OHM:g}",
        BUFFER,
        *LOADS,
    ]


# The model feeds the buffer the Gilbert output as it stands with the buffer
# attached, so both runs are read against the voltage at the buffer's pins.
def buffer_deck(header, netlist, conditions, common_mode_v):
    lines = deck_head("neper-quad audio buffer block", header, netlist, conditions)
    lines += [
        *buffer_circuit(common_mode_v),
        ".control",
        *WRITE,
        "ac dec 20 10 100meg",
        "let response = (v(audio) - v(audio_ref)) / (v(gil_p) - v(gil_n))",
        "wrdata buffer_ac.txt response",
        f"dc vdiff {-BUFFER_SWING_V:g} {BUFFER_SWING_V:g} {BUFFER_STEP_V:g}",
        "let out = v(audio) - v(audio_ref)",
        "let pins = v(gil_p) - v(gil_n)",
        "wrdata buffer_dc.txt pins out",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def buffer(header, netlist, folder, conditions, common_mode_v):
    if not (math.isfinite(common_mode_v) and 0 < common_mode_v < conditions.vdd):
        raise MeasurementError(f"Gilbert common mode {common_mode_v!r} V lies outside the supply")
    folder = Path(folder)
    run(buffer_deck(header, netlist, conditions, common_mode_v), folder, "blocks_buffer",
        ["buffer_ac.txt", "buffer_dc.txt"])
    response = read_table(folder / "buffer_ac.txt", ["response", "response"])
    transfer = read_table(folder / "buffer_dc.txt", ["pins", "out"])
    points = round(2 * BUFFER_SWING_V / BUFFER_STEP_V) + 1
    if transfer.shape[0] != points:
        raise MeasurementError(f"the DC sweep holds {transfer.shape[0]} points, {points} expected")
    return Buffer(buffer_freq_hz=response[:, 0], buffer_response=complex_columns(response, 1),
                  dc_in_v=transfer[:, 1], dc_out_v=transfer[:, 2])


# ------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------

def simulate(header_text, netlist_path, folder, conditions, code):
    """Every block at one corner, the comparator carrying the top's harmonics at the trimmed code.

    The comparator takes its drive level and harmonics from the limiter run
    and carries them to res through the bridge run's tap B."""
    found_limiter = limiter(header_text, netlist_path, folder, conditions)
    found_bridge = bridge(header_text, netlist_path, folder, conditions)
    top_v = float(found_limiter.top_v[LEVELS_V.index(SLEW_LEVEL_V)])
    drive = model.Drive(freq_hz=found_limiter.harmonic_freq_hz,
                        shares={2: found_limiter.top_h2, 3: found_limiter.top_h3})
    harmonics = model.run_harmonics(model.bridge_from_blocks(found_bridge), drive, code,
                                    np.radians([phi for phi, _ in COMPARATOR_STEPS]), DRIVE_OHM, CODE)
    found_comparator = comparator(header_text, netlist_path, folder, conditions, top_v, harmonics)
    found_buffer = buffer(header_text, netlist_path, folder, conditions, found_comparator.gilbert_cm_v)
    found_noise = noise(header_text, netlist_path, folder, conditions, found_comparator.gilbert_cm_v)
    return combine(found_limiter, found_bridge, found_comparator, found_noise, found_buffer)


def summary(blocks):
    """Main parameters as (name, value) pairs, in the units their names give."""
    pairs = []
    for level, out, out_rad, top, top_rad in zip(LEVELS_V, blocks.output_v, blocks.output_rad,
                                                 blocks.top_v, blocks.top_rad):
        label = f"{level * 1e3:g}mv"
        pairs += [(f"limiter_out_{label}_mv", out * 1e3), (f"limiter_phase_{label}_deg", math.degrees(out_rad)),
                  (f"top_{label}_mv", top * 1e3), (f"top_phase_{label}_deg", math.degrees(top_rad))]
    pairs.append(("limiter_slew_v_per_us", blocks.slew_v_per_s * 1e-6))
    for freq, h2, h3 in zip(blocks.harmonic_freq_hz, blocks.top_h2, blocks.top_h3):
        label = f"{freq / 1e3:.0f}khz"
        pairs += [(f"top_h2_{label}_pct", 100 * abs(h2)), (f"top_h2_{label}_deg", math.degrees(np.angle(h2))),
                  (f"top_h3_{label}_pct", 100 * abs(h3)), (f"top_h3_{label}_deg", math.degrees(np.angle(h3)))]

    pairs += [("r_arm_kohm", blocks.r_arm_ohm / 1e3)]
    pairs += [(f"r3_code{code}_ohm", blocks.r3_ohm[code]) for code in (0, 15, 31)]
    for name in ("ratio_shorted", "ratio_open", "y_res_s"):
        value = getattr(blocks, name)
        pairs += [(f"{name}_re", value.real), (f"{name}_im", value.imag)]

    for index, (phi, size) in enumerate(COMPARATOR_STEPS):
        label = f"{phi}deg" + ("" if size == 1.0 else f"_x{size:g}")
        pairs += [(f"delta_{label}_deg", math.degrees(blocks.delta_rad[index])),
                  (f"gilbert_{label}_mv", blocks.gilbert_v[index] * 1e3),
                  (f"audio_{label}_mv", blocks.audio_v[index] * 1e3),
                  (f"rf_in_h3_{label}_pct", 100 * abs(blocks.rf_in_h3[index]))]
        if len(blocks.step_freq_hz):
            pairs.append((f"step_{label}_khz", blocks.step_freq_hz[index] / 1e3))
    middle = COMPARATOR_STEPS.index(SLEW_STEP)
    pairs += [("port_lo_in_mv", blocks.lo_in_v[middle] * 1e3), ("port_rf_in_mv", blocks.rf_in_v[middle] * 1e3),
              ("port_lo_out_mv", blocks.lo_out_v[middle] * 1e3), ("port_rf_out_mv", blocks.rf_out_v[middle] * 1e3),
              ("port_lo_delay_deg", math.degrees(blocks.lo_delay_rad[middle])),
              ("port_rf_delay_deg", math.degrees(blocks.rf_delay_rad[middle])),
              ("port_lo_slew_v_per_us", blocks.lo_slew_v_per_s * 1e-6),
              ("port_rf_slew_v_per_us", blocks.rf_slew_v_per_s * 1e-6),
              ("gilbert_cm_v", blocks.gilbert_cm_v)]

    def near(freq, density, hz):
        return math.sqrt(float(np.interp(math.log(hz), np.log(freq), density)))

    pairs += [("noise_lo_nv_rthz", 1e9 * near(blocks.freq_hz, blocks.lo_v2_per_hz, CENTRE_HZ)),
              ("noise_rf_nv_rthz", 1e9 * near(blocks.freq_hz, blocks.rf_v2_per_hz, CENTRE_HZ)),
              ("noise_limiter_uv_rthz", 1e6 * near(blocks.limiter_freq_hz, blocks.limiter_v2_per_hz, CENTRE_HZ)),
              ("noise_input_nv_rthz", 1e9 * math.sqrt(blocks.input_v2_per_hz)),
              ("noise_audio_1khz_nv_rthz", 1e9 * near(blocks.audio_freq_hz, blocks.audio_v2_per_hz, 1e3)),
              ("poly_noise_ratio", blocks.poly_noise_ratio)]

    gain = np.abs(blocks.buffer_response)
    pairs += [("buffer_gain_1khz", float(np.interp(3.0, np.log10(blocks.buffer_freq_hz), gain))),
              ("buffer_out_low_v", blocks.dc_out_v[0]), ("buffer_out_high_v", blocks.dc_out_v[-1])]
    return pairs


def main():
    header, netlist, folder, corner = environment()
    try:
        blocks = simulate(header, netlist, folder, corner, CODE)
    except (spice.SimulationError, MeasurementError, model.ModelError) as error:
        raise SystemExit(f"block simulation failed: {error}")
    for name, value in summary(blocks):
        say(name, value)


if __name__ == "__main__":
    sys.exit(main())
