# ==============================================================================
# macro.py  whole-macro transient decks and their readback
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nq import spice
from nq.spectrum import harmonics

ROOT = Path(__file__).resolve().parents[2]

CENTRE_HZ   = 10.700e6
BAND_HZ     = (10.625e6, 10.775e6)
SOURCE_OHM  = 1000
MAX_STEP    = 0.5e-9
FIRST_STEP  = 7.0e-6
NEXT_STEP   = 4.0e-6
AVERAGE     = 1.5e-6
PROBE_NODES = {
    "top":   "xdut.top",
    "tapa":  "xdut.tapa",
    "gate":  "xdut.xfol.gate",
    "lo_qp": "xdut.lo_qp",
    "lo_qn": "xdut.lo_qn",
    "rf_qp": "xdut.rf_qp",
    "rf_qn": "xdut.rf_qn",
}


@dataclass(frozen=True)
class Conditions:
    vdd: float
    temp: float


@dataclass
class Staircase:
    freq_hz: list
    volts: list
    idd_ua: float
    probes: dict


def corner_header(header_text, conditions):
    """The corner's models with its own temperature and supply replaced."""
    lines = []
    for line in header_text.splitlines():
        if re.match(r"(?i)^\s*\.temp\b", line) or re.match(r"(?i)^\s*\.param\s+vdd\s*=", line):
            continue
        lines.append(line)
    lines += [f".temp {conditions.temp:g}", f".param vdd={conditions.vdd:g}"]
    return "\n".join(lines)


def step_times(count):
    return [0.0] + [FIRST_STEP + index * NEXT_STEP for index in range(count - 1)]


def phase_expression(freqs):
    """Phase of a frequency staircase, continuous at every step."""
    starts = step_times(len(freqs))
    terms = []
    for index, (freq, start) in enumerate(zip(freqs, starts)):
        if index + 1 < len(starts):
            span = starts[index + 1] - start
            terms.append(f"{freq:.6g}*min(max(time-{start:.6g},0),{span:.6g})")
        else:
            terms.append(f"{freq:.6g}*max(time-{start:.6g},0)")
    return "6.283185307179586*(" + "+".join(terms) + ")"


def code_sources(code, vdd):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0.0
        lines.append(f"vcode{bit} cdrv{bit} 0 {level:g}")
        lines.append(f"rcode{bit} cdrv{bit} code{bit} 1k")
    return lines


def staircase_deck(header, netlist, conditions, code, freqs, amp, probes=False):
    stop = step_times(len(freqs))[-1] + (FIRST_STEP if len(freqs) == 1 else NEXT_STEP)
    ends = step_times(len(freqs))[1:] + [stop]
    lines = [
        "* neper-quad whole-macro staircase",
        corner_header(header, conditions),
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells" / "neper_quad.spice"}"',
        f'.include "{ROOT / "benches" / "models" / "bvd_resonator.spice"}"',
        "",
        "vsup   vdd  0  {vdd}",
        "iref   vdd  iref  1u",
        f"bif    src  0  v = {amp:g}*sin({phase_expression(freqs)})",
        f"rsrc   src  if_in  {SOURCE_OHM}",
        *code_sources(code, conditions.vdd),
        "xdut   vdd 0 iref if_in res code0 code1 code2 code3 code4 audio audio_ref neper_quad",
        "xres   res 0 bvd_resonator",
        "cload  audio 0 10p",
        "rload  audio audio_ref 1meg",
        "cref   audio_ref 0 10p",
        ".save v(audio) v(audio_ref) i(vsup) " + " ".join(f"v({node})" for node in PROBE_NODES.values()),
        ".control",
        f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
        "let vout = v(audio) - v(audio_ref)",
        "let isup = -i(vsup)",
    ]
    for index, end in enumerate(ends):
        lines.append(f"meas tran vout{index} avg vout from={end - AVERAGE:.6g} to={end:.6g}")
    lines.append(f"meas tran idd avg isup from={ends[0] - AVERAGE:.6g} to={ends[0]:.6g}")
    if probes:
        lines.append("wrdata probes.txt " + " ".join(f"v({node})" for node in PROBE_NODES.values()))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), len(ends)


def run_staircase(header, netlist, folder, name, conditions, code, freqs, amp=0.010, probe_step=None):
    text, count = staircase_deck(header, netlist, conditions, code, freqs, amp, probe_step is not None)
    names = [f"vout{index}" for index in range(count)] + ["idd"]
    values = spice.run_deck(text, folder, name, names)
    probes = {}
    if probe_step is not None:
        probes = read_probes(Path(folder) / "probes.txt", freqs[probe_step], step_times(len(freqs)) + [math.inf], probe_step)
    return Staircase(list(freqs), [values[f"vout{index}"] for index in range(count)], values["idd"] * 1e6, probes)


def read_probes(path, freq_hz, starts, step):
    """Harmonics of the probed nodes over the last 20 periods of one step."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(PROBE_NODES):
        raise spice.SimulationError(f"{path} does not hold the {len(PROBE_NODES)} probed nodes")
    time = data[:, 0]
    end = min(starts[step + 1], time[-1])
    keep = (time > end - 21 / freq_hz) & (time <= end)
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(PROBE_NODES)}
    columns["lo_q"] = columns["lo_qp"] - columns["lo_qn"]
    columns["rf_q"] = columns["rf_qp"] - columns["rf_qn"]
    columns["lo_in"] = columns["top"] - columns["tapa"]
    found = {}
    for name in ("top", "gate", "lo_in", "lo_q", "rf_q"):
        found[name] = harmonics(time[keep], columns[name][keep], freq_hz, cycles=20)
        found[name]["peak"] = float(np.ptp(columns[name][keep])) / 2
    return found
