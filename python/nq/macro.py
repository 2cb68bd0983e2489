# ==============================================================================
# macro.py  whole-macro transient decks and their readback
# ==============================================================================

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nq import spice
from nq.spectrum import harmonics

ROOT = Path(__file__).resolve().parents[2]

CENTRE_HZ   = 10.700e6
BAND_HZ     = (10.625e6, 10.775e6)
SOURCE_OHM  = 1000
MAX_STEP    = 0.5e-9
CODE_EDGE   = 2e-9
RUN_TIMEOUT = 900

# ------------------------------------------------------------------------------
# Step timing
# ------------------------------------------------------------------------------

# From power-on the resonator rings up and the chain's coupling capacitors
# settle to 0.06 mV in 9 us. A code step settles to 0.13 mV in 6 us and a
# 25 kHz step near the centre to 0.06 mV in 7 us at typical. Near 10.775 MHz,
# closer to the resonator's parallel resonance, a step needs 8.5 us to
# 0.1 mV at the slow corner, so the sweep's steps are longer. The output is
# averaged over the last 1 us of each step, and NQ_STEP_SCALE stretches
# every step for the settling check.
FIRST_STEP  = 9.0e-6
CODE_STEP   = 6.0e-6
FREQ_STEP   = 7.0e-6
SWEEP_STEP  = 8.5e-6
AVERAGE     = 1.0e-6

PROBE_NODES = {
    "top":   "xdut.top",
    "lo_p":  "xdut.xcore.lo_p",
    "lo_n":  "xdut.xcore.lo_n",
    "rf_p":  "xdut.xcore.rf_p",
    "rf_n":  "xdut.xcore.rf_n",
    "gate":  "xdut.xfol.gate",
    "lo_qp": "xdut.xcore.lo_qp",
    "lo_qn": "xdut.xcore.lo_qn",
    "rf_qp": "xdut.xcore.rf_qp",
    "rf_qn": "xdut.xcore.rf_qn",
}
TAIL_NODE = "xdut.xcore.gilbert_tail"


@dataclass(frozen=True)
class Conditions:
    vdd: float
    temp: float


@dataclass(frozen=True)
class Step:
    freq_hz: float
    code: int


@dataclass
class Staircase:
    steps: list
    volts: list
    idd_ua: float
    tail_v: list
    probes: dict = field(default_factory=dict)


def step_scale():
    text = os.environ.get("NQ_STEP_SCALE", "1")
    try:
        scale = float(text)
    except ValueError:
        raise ValueError(f"NQ_STEP_SCALE must be a number, got {text!r}") from None
    if not 1 <= scale <= 10:
        raise ValueError(f"NQ_STEP_SCALE must lie between 1 and 10, got {scale}")
    return scale


def durations(steps, freq_step=FREQ_STEP):
    """Length of each step: a frequency step takes freq_step, a code step alone CODE_STEP."""
    lengths = []
    for index, step in enumerate(steps):
        if index == 0:
            lengths.append(FIRST_STEP)
        elif step.freq_hz != steps[index - 1].freq_hz:
            lengths.append(freq_step)
        else:
            lengths.append(CODE_STEP)
    return lengths


def step_times(lengths, scale=1.0):
    """Start of each step and the end of the last."""
    starts = [0.0]
    for length in lengths:
        starts.append(starts[-1] + scale * length)
    return starts


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def corner_header(header_text, conditions):
    """The corner's models with its own temperature and supply replaced."""
    lines = []
    for line in header_text.splitlines():
        if re.match(r"(?i)^\s*\.temp\b", line) or re.match(r"(?i)^\s*\.param\s+vdd\s*=", line):
            continue
        lines.append(line)
    lines += [f".temp {conditions.temp:g}", f".param vdd={conditions.vdd:g}"]
    return "\n".join(lines)


def phase_expression(freqs, starts):
    """Phase of a frequency staircase, continuous at every step."""
    terms = []
    for index, freq in enumerate(freqs):
        start = starts[index]
        if index + 1 < len(freqs):
            span = starts[index + 1] - start
            terms.append(f"{freq:.6g}*min(max(time-{start:.6g},0),{span:.6g})")
        else:
            terms.append(f"{freq:.6g}*max(time-{start:.6g},0)")
    return "6.283185307179586*(" + "+".join(terms) + ")"


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to 31")


def code_sources(codes, starts, vdd):
    """Code pins through 1 kOhm, with real edges where the code steps."""
    for code in codes:
        check_code(code)
    lines = []
    for bit in range(5):
        levels = [vdd if code >> bit & 1 else 0.0 for code in codes]
        if all(level == levels[0] for level in levels):
            lines.append(f"vcode{bit} cdrv{bit} 0 {levels[0]:g}")
        else:
            points = [f"0 {levels[0]:g}"]
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    edge = starts[index]
                    points.append(f"{edge:.6g} {levels[index - 1]:g}")
                    points.append(f"{edge + CODE_EDGE:.6g} {levels[index]:g}")
            lines.append(f"vcode{bit} cdrv{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rcode{bit} cdrv{bit} code{bit} 1k")
    return lines


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def macro_circuit(title, header, netlist, conditions, phase, amp, codes, starts):
    """Title, models and the macro on its bench loads, fed by a sine of the given phase expression."""
    return [
        f"* {title}",
        corner_header(header, conditions),
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells" / "neper_quad.spice"}"',
        f'.include "{ROOT / "benches" / "models" / "bvd_resonator.spice"}"',
        "",
        "vsup   vdd  0  {vdd}",
        "iref   vdd  iref  1u",
        f"bif    src  0  v = {amp:g}*sin({phase})",
        f"rsrc   src  if_in  {SOURCE_OHM}",
        *code_sources(codes, starts, conditions.vdd),
        "xdut   vdd 0 iref if_in res code0 code1 code2 code3 code4 audio audio_ref neper_quad",
        "xres   res 0 bvd_resonator",
        "cload  audio 0 10p",
        "rload  audio audio_ref 1meg",
        "cref   audio_ref 0 10p",
    ]


def staircase_deck(header, netlist, conditions, steps, amp, probes=False, scale=1.0, freq_step=FREQ_STEP):
    starts = step_times(durations(steps, freq_step), scale)
    ends = starts[1:]
    average = scale * AVERAGE
    phase = phase_expression([step.freq_hz for step in steps], starts)
    lines = [
        *macro_circuit("neper-quad whole-macro staircase", header, netlist, conditions, phase, amp,
                       [step.code for step in steps], starts),
        f".save v(audio) v(audio_ref) i(vsup) v({TAIL_NODE}) "
        + " ".join(f"v({node})" for node in PROBE_NODES.values()),
        ".control",
        f"tran {MAX_STEP:g} {ends[-1]:.6g} 0 {MAX_STEP:g}",
        "let vout = v(audio) - v(audio_ref)",
        "let isup = -i(vsup)",
    ]
    for index, end in enumerate(ends):
        lines.append(f"meas tran vout{index} avg vout from={end - average:.6g} to={end:.6g}")
        lines.append(f"meas tran tail{index} avg v({TAIL_NODE}) from={end - average:.6g} to={end:.6g}")
    lines.append(f"meas tran idd avg isup from={ends[0] - average:.6g} to={ends[0]:.6g}")
    if probes:
        lines.append("wrdata probes.txt " + " ".join(f"v({node})" for node in PROBE_NODES.values()))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_staircase(header, netlist, folder, name, conditions, steps, amp=0.010, probe_steps=(),
                  freq_step=FREQ_STEP):
    scale = step_scale()
    text = staircase_deck(header, netlist, conditions, steps, amp, bool(probe_steps), scale, freq_step)
    count = len(steps)
    names = [f"vout{index}" for index in range(count)] + [f"tail{index}" for index in range(count)] + ["idd"]
    # Stretched steps for the settling check take proportionally longer.
    values = spice.run_deck(text, folder, name, names, timeout=RUN_TIMEOUT * scale)
    probes = {}
    starts = step_times(durations(steps, freq_step), scale)
    for index in probe_steps:
        probes[index] = read_probes(Path(folder) / "probes.txt", steps[index].freq_hz, starts[index + 1])
    return Staircase(list(steps), [values[f"vout{index}"] for index in range(count)], values["idd"] * 1e6,
                     [values[f"tail{index}"] for index in range(count)], probes)


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

def read_probes(path, freq_hz, end):
    """Harmonics of the probed nodes over the last 20 periods before end."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(PROBE_NODES):
        raise spice.SimulationError(f"{path} does not hold the {len(PROBE_NODES)} probed nodes")
    time = data[:, 0]
    end = min(end, time[-1])
    keep = (time > end - 21 / freq_hz) & (time <= end)
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(PROBE_NODES)}
    columns["lo_q"] = columns["lo_qp"] - columns["lo_qn"]
    columns["rf_q"] = columns["rf_qp"] - columns["rf_qn"]
    columns["lo_in"] = columns["lo_p"] - columns["lo_n"]
    columns["rf_in"] = columns["rf_p"] - columns["rf_n"]
    found = {}
    for name in ("top", "gate", "lo_in", "rf_in", "lo_q", "rf_q"):
        found[name] = harmonics(time[keep], columns[name][keep], freq_hz, cycles=20)
        found[name]["peak"] = float(np.ptp(columns[name][keep])) / 2
    return found


# ------------------------------------------------------------------------------
# FM tone
# ------------------------------------------------------------------------------

# The tone starts with the supply, and 150 us take the coupling capacitors,
# the drive's gate couplings and the buffer well past their settling before
# the last whole period of the tone. The record starts 2 us early, because
# its first saved point falls just after the start that tran is given.
TONE_HZ     = 1e3
TONE_SETTLE = 150e-6
TONE_MARGIN = 2e-6


def tone_phase(carrier_hz, deviation_hz, tone_hz=TONE_HZ):
    """Phase whose frequency is carrier + deviation * sin(2 pi tone t)."""
    return (f"6.283185307179586*{carrier_hz:.9g}*time"
            f"-{deviation_hz / tone_hz:.9g}*cos(6.283185307179586*{tone_hz:.9g}*time)")


def tone_deck(header, netlist, conditions, code, amp, deviation_hz, carrier_hz=CENTRE_HZ, tone_hz=TONE_HZ,
              settle=TONE_SETTLE):
    end = settle + 1 / tone_hz
    lines = [
        *macro_circuit("neper-quad whole-macro FM tone", header, netlist, conditions,
                       tone_phase(carrier_hz, deviation_hz, tone_hz), amp, [code], [0.0]),
        ".save v(audio) v(audio_ref)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran {MAX_STEP:g} {end:.9g} {settle - TONE_MARGIN:.9g} {MAX_STEP:g}",
        "let vout = v(audio) - v(audio_ref)",
        "wrdata tone.txt vout",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
