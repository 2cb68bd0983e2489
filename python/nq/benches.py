# ==============================================================================
# benches.py  sweep and centre benches of the whole macro
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from nq import macro, measure, trim

TRIM_CONDITIONS = macro.Conditions(vdd=1.8, temp=27.0)
SWEEP_HZ        = [10.625e6 + 25e3 * index for index in range(7)]
SLOPE_STEP_HZ   = 25e3
BOLTZMANN_Q     = 8.617333e-5
SLOPE_FACTOR    = 1.4


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = macro.Conditions(vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SystemExit(f"the bench runs under signoff, and {missing} is not set")
    if not netlist.is_file():
        raise SystemExit(f"netlist {netlist} is missing")
    return header, netlist, folder, corner


def centre_run(header, netlist, folder, name, conditions, code, probe=False):
    """Centre error in kHz from one run at 10.700 MHz and a step of 25 kHz above."""
    run = macro.run_staircase(header, netlist, folder, name, conditions, code,
                              [macro.CENTRE_HZ, macro.CENTRE_HZ + SLOPE_STEP_HZ], probe_step=0 if probe else None)
    slope = (run.volts[1] - run.volts[0]) / (SLOPE_STEP_HZ / 1e3)
    if probe:
        return measure.centre_error_khz(run.volts[0], slope), slope, run.probes
    return measure.centre_error_khz(run.volts[0], slope), slope


def trim_search(header, netlist, folder):
    def error_at(code):
        return centre_run(header, netlist, folder, f"trim_code{code}", TRIM_CONDITIONS, code)[0]

    return trim.search(error_at)


def say(name, value):
    print(f"{name} = {value:.6g}")


def sweep():
    header, netlist, folder, corner = environment()
    found = trim_search(header, netlist, folder)

    # static sweep at the corner
    middle = SWEEP_HZ.index(macro.CENTRE_HZ)
    run = macro.run_staircase(header, netlist, folder, "sweep", corner, found.code, SWEEP_HZ, probe_step=middle)
    freqs, volts = np.array(run.freq_hz), np.array(run.volts)
    for freq, value in zip(freqs, volts):
        say(f"out_{freq / 1e3:.0f}khz_mv", value * 1e3)
    say("monotonic", measure.monotonic(freqs, volts))
    say("linearity_pct", measure.linearity_pct(freqs, volts))
    say("slope_mv_per_khz", measure.slope_v_per_khz(freqs, volts) * 1e3)
    say("trim_code", found.code)
    say("trim_error_khz", found.error_khz)
    say("trim_pinned", int(bool(found.pinned)))
    say("idd_ua", run.idd_ua)

    drive_levels(run.probes, corner)


def drive_levels(probes, corner):
    """Bridge drive and port levels at 10.700 MHz."""
    top, gate = probes["top"], probes["gate"]
    say("top_mv", top[1] * 1e3)
    say("top_h2_pct", 100 * top[2] / top[1])
    say("top_h3_pct", 100 * top[3] / top[1])
    say("gate_h3_pct", 100 * gate[3] / gate[1])
    say("port_in_mv", probes["lo_in"][1] * 1e3)
    say("port_lo_mv", probes["lo_q"]["peak"] * 1e3)
    say("port_rf_mv", probes["rf_q"]["peak"] * 1e3)
    thermal = 2 * SLOPE_FACTOR * BOLTZMANN_Q * (corner.temp + 273.15)
    say("port_margin", min(probes["lo_q"]["peak"], probes["rf_q"]["peak"]) / thermal)


def centre():
    header, netlist, folder, corner = environment()
    found = trim_search(header, netlist, folder)
    error, slope, probes = centre_run(header, netlist, folder, "corner_trimmed", corner, found.code, probe=True)
    untrimmed, _ = centre_run(header, netlist, folder, "corner_nominal", corner, trim.NOMINAL)
    say("error_khz", abs(error))
    say("error_signed_khz", error)
    say("untrimmed_khz", abs(untrimmed))
    say("untrimmed_signed_khz", untrimmed)
    say("trim_code", found.code)
    say("trim_pinned", int(bool(found.pinned)))
    say("slope_mv_per_khz", slope * 1e3)
    drive_levels(probes, corner)


if __name__ == "__main__":
    commands = {"sweep": sweep, "centre": centre}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        raise SystemExit(f"usage: benches.py {{{' | '.join(commands)}}}")
    commands[sys.argv[1]]()
