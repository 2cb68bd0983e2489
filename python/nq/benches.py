# ==============================================================================
# benches.py  sweep and centre benches of the whole macro
# ==============================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

from nq import drive, macro, measure, trim
from nq.macro import Step

TRIM_CONDITIONS = macro.Conditions(vdd=1.8, temp=27.0)
SWEEP_HZ        = [10.625e6 + 25e3 * index for index in range(7)]
SLOPE_STEP_HZ   = 25e3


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


def say(name, value):
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

class TrimRuns:
    """Output voltages at 10.700 MHz that the search asks for, at 27 C and 1.8 V.

    The first two codes share one run, the second as a code step. Where the
    corner's conditions are the trim's own and corner_steps is given, the
    confirmation run is the corner's first step, so that run serves both."""

    def __init__(self, header, netlist, folder, corner, corner_steps=None):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.corner_steps = corner_steps if corner == TRIM_CONDITIONS else None
        self.known = {}
        self.corner_run = None

    def __call__(self, code):
        if code in self.known:
            return self.known[code]
        if not self.known:
            pair = [trim.NOMINAL, trim.SECOND]
            run = macro.run_staircase(self.header, self.netlist, self.folder, "trim_first", TRIM_CONDITIONS,
                                      [Step(macro.CENTRE_HZ, first) for first in pair])
            self.known.update(zip(pair, run.volts))
            if code in self.known:
                return self.known[code]
        if self.corner_steps is not None:
            steps = self.corner_steps(code)
            if steps[0] != Step(macro.CENTRE_HZ, code):
                raise ValueError("a shared corner run must start with the confirmation step")
            self.corner_run = macro.run_staircase(self.header, self.netlist, self.folder, "corner",
                                                  TRIM_CONDITIONS, steps)
            self.known[code] = self.corner_run.volts[0]
        else:
            run = macro.run_staircase(self.header, self.netlist, self.folder, "trim_confirm", TRIM_CONDITIONS,
                                      [Step(macro.CENTRE_HZ, code)])
            self.known[code] = run.volts[0]
        return self.known[code]


def trim_and_run(corner_steps, probe_steps=(), freq_step=macro.FREQ_STEP, confirm=True):
    """Trim search, then the corner's staircase at the code found.

    Only a corner run of the usual steps and no probes can serve as the
    confirmation run. Where it cannot, confirm=False leaves the confirmation
    out, for a bench that reads no residual."""
    header, netlist, folder, corner = environment()
    shared = not probe_steps and freq_step == macro.FREQ_STEP
    runs = TrimRuns(header, netlist, folder, corner, corner_steps if shared else None)
    found = trim.search(runs, confirm=confirm or runs.corner_steps is not None)
    if runs.corner_run is not None:
        return found, runs.corner_run, corner
    run = macro.run_staircase(header, netlist, folder, "corner", corner, corner_steps(found.code),
                              probe_steps=probe_steps, freq_step=freq_step)
    return found, run, corner


def say_distortion(prefix, distortion):
    say(f"{prefix}h2_pct", distortion.h2_pct)
    say(f"{prefix}h3_pct", distortion.h3_pct)
    say(f"{prefix}thd_pct", distortion.thd_pct)


def say_trim(found):
    say("trim_code", found.code)
    if found.residual is not None:
        say("trim_residual_mv", found.residual * 1e3)
    say("trim_pinned", int(bool(found.pinned)))


# ------------------------------------------------------------------------------
# Sweep bench
# ------------------------------------------------------------------------------

def sweep_steps(code):
    return [Step(freq, code) for freq in SWEEP_HZ]


def drive_at(probes, freq_hz):
    return drive.Drive(freq_hz=freq_hz,
                       top=probes["top"][1], top_h2=probes["top"][2], top_h3=probes["top"][3],
                       gate=probes["gate"][1], gate_h3=probes["gate"][3],
                       lo_in=probes["lo_in"][1], rf_in=probes["rf_in"][1],
                       port_lo=probes["lo_q"]["peak"], port_rf=probes["rf_q"]["peak"])


def fixed_code():
    """A code given in NQ_TRIM_CODE, which the settling check uses in place of the search."""
    text = os.environ.get("NQ_TRIM_CODE")
    if text is None:
        return None
    try:
        code = int(text)
    except ValueError:
        raise ValueError(f"NQ_TRIM_CODE must be a whole number, got {text!r}") from None
    macro.check_code(code)
    return code


def sweep():
    edges = (0, SWEEP_HZ.index(macro.CENTRE_HZ), len(SWEEP_HZ) - 1)
    code = fixed_code()
    if code is None:
        found, run, corner = trim_and_run(sweep_steps, probe_steps=edges, freq_step=macro.SWEEP_STEP)
    else:
        header, netlist, folder, corner = environment()
        run = macro.run_staircase(header, netlist, folder, "corner", corner, sweep_steps(code), probe_steps=edges,
                                  freq_step=macro.SWEEP_STEP)
        found = None
    freqs, volts = np.array([step.freq_hz for step in run.steps]), np.array(run.volts)

    for freq, value in zip(freqs, volts):
        say(f"out_{freq / 1e3:.0f}khz_mv", value * 1e3)
    say("monotonic", measure.monotonic(freqs, volts))
    say("linearity_pct", measure.linearity_pct(freqs, volts))
    say_distortion("", measure.static_thd(freqs, volts))
    say("slope_mv_per_khz", measure.slope_v_per_khz(freqs, volts) * 1e3)
    if found is None:
        say("trim_code", code)
        say("trim_fixed", 1)
    else:
        say_trim(found)
    say("idd_ua", run.idd_ua)
    say("gilbert_tail_v", run.tail_v[edges[1]])

    drives = [drive_at(run.probes[index], SWEEP_HZ[index]) for index in edges]
    for item in drives:
        khz = f"{item.freq_hz / 1e3:.0f}khz"
        say(f"top_h3_{khz}_pct", 100 * item.top_h3 / item.top)
        say(f"lo_in_{khz}_mv", item.lo_in * 1e3)
        say(f"rf_in_{khz}_mv", item.rf_in * 1e3)
        say(f"port_lo_{khz}_mv", item.port_lo * 1e3)
        say(f"port_rf_{khz}_mv", item.port_rf * 1e3)
    for name, value in drive.worst(drives, corner.temp).items():
        say(name, value)


# ------------------------------------------------------------------------------
# Centre bench
# ------------------------------------------------------------------------------

def centre_steps(code):
    """Trimmed code at 10.700 and 10.725 MHz, then the nominal code at 10.700 MHz."""
    return [Step(macro.CENTRE_HZ, code), Step(macro.CENTRE_HZ + SLOPE_STEP_HZ, code),
            Step(macro.CENTRE_HZ, trim.NOMINAL)]


def centre_errors(volts):
    """Centre errors after and before trim, in kHz, and the slope in V/kHz.

    The nominal code is read at 10.700 MHz alone, with the trimmed code's
    slope, because the untrimmed figure is reported only."""
    trimmed, above, nominal = volts
    slope = (above - trimmed) / (SLOPE_STEP_HZ / 1e3)
    return (measure.centre_error_khz(trimmed, slope), measure.centre_error_khz(nominal, slope), slope)


def centre():
    # The corner run reads the error after trim, so the search's confirmation
    # run at 27 C and 1.8 V, whose residual no row reads, is left out where
    # the corner run cannot serve as it.
    found, run, corner = trim_and_run(centre_steps, confirm=False)
    error, untrimmed, slope = centre_errors(run.volts)
    say("error_khz", abs(error))
    say("error_signed_khz", error)
    say("untrimmed_khz", abs(untrimmed))
    say("untrimmed_signed_khz", untrimmed)
    say("slope_mv_per_khz", slope * 1e3)
    say_trim(found)
    say("gilbert_tail_v", run.tail_v[0])


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

SLOPE_HZ      = [macro.CENTRE_HZ - SLOPE_STEP_HZ, macro.CENTRE_HZ + SLOPE_STEP_HZ]
THD_INPUT     = 0.031
OFF_CENTRE_HZ = 5e3
CURVE_LEVELS  = [0.002, 0.003, 0.005, 0.007, 0.010, 0.020, 0.031, 0.050, 0.100]


def model_bench():
    # Imported here so that the other benches do not load scipy.
    from nq import blocks, model

    header, netlist, folder, corner = environment()

    # The product's trim: the same search at 27 C and 1.8 V on this corner's
    # process and passives. The model is read at the code that it chooses;
    # its residual is not read, so the confirmation run is left out.
    found = trim.search(TrimRuns(header, netlist, folder, corner), confirm=False)

    # The comparator run carries the top's harmonics at the frequency that
    # each of its steps stands for at this code.
    found_blocks = blocks.simulate(header, netlist, folder, corner, found.code)
    params = model.from_blocks(found_blocks)
    macro_model = model.Macro(params)

    # The transistors' own S-curve at the product's code and the THD row's
    # input level. Its secant over 10.675 to 10.725 MHz is the slope that the
    # model is compared on, and its fitted distortion the THD that the
    # model's is held to.
    run = macro.run_staircase(header, netlist, folder, "scurve", corner, sweep_steps(found.code), amp=THD_INPUT,
                              freq_step=macro.SWEEP_STEP)
    volts = dict(zip(SWEEP_HZ, run.volts))
    transistor = measure.secant_v_per_khz(SLOPE_HZ, [volts[freq] for freq in SLOPE_HZ])
    predicted = measure.secant_v_per_khz(SLOPE_HZ, macro_model.static_output(SLOPE_HZ, found.code, THD_INPUT))
    scurve = measure.static_thd(SWEEP_HZ, run.volts)
    model_scurve = measure.static_thd(SWEEP_HZ, macro_model.static_output(SWEEP_HZ, found.code, THD_INPUT))

    figures = model.figures(macro_model, found.code)
    say("thd_pct", figures.thd_pct)
    say_distortion("transistor_", scurve)
    say_distortion("model_static_", model_scurve)
    say("thd_gap_pts", abs(figures.thd_pct - scurve.thd_pct))
    for name, value in model.off_centre_thd(macro_model, found.code, OFF_CENTRE_HZ).items():
        say(name, value)
    for freq, h2, h3 in zip(found_blocks.harmonic_freq_hz, found_blocks.top_h2, found_blocks.top_h3):
        khz = f"{freq / 1e3:.0f}khz"
        say(f"top_h2_{khz}_pct", 100 * abs(h2))
        say(f"top_h2_{khz}_deg", np.degrees(np.angle(h2)))
        say(f"top_h3_{khz}_pct", 100 * abs(h3))
        say(f"top_h3_{khz}_deg", np.degrees(np.angle(h3)))
    say("am_rejection_db", figures.am_rejection_db)
    say("am_rejection_offset_db", figures.am_rejection_offset_db)
    say("snr_db", figures.snr_db)
    say("slope_error_pct", model.slope_error_pct(predicted, transistor))
    say("model_slope_mv_per_khz", predicted * 1e3)
    say("transistor_slope_mv_per_khz", transistor * 1e3)
    say_trim(found)
    say("model_best_code", macro_model.trim_code())
    reach = macro_model.reach_from_balance_khz(found.code, found.balance_log)
    say("trim_reach_low_khz", reach[0])
    say("trim_reach_high_khz", reach[1])
    for name, value in vars(figures.noise).items():
        say(f"noise_{name}_uv", np.sqrt(value) * 1e6)
    print("# snr_db: noise estimated from .noise at the quiescent operating point, "
          "folded from the odd carrier harmonics at the ports' zero crossings")

    thd, snr = model.curves(macro_model, figures.code, CURVE_LEVELS)
    (folder / "model_curves.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "code": figures.code,
        "input_mv": [level * 1e3 for level in CURVE_LEVELS], "thd_pct": thd, "snr_db": snr}, indent=1))


if __name__ == "__main__":
    commands = {"sweep": sweep, "centre": centre, "model": model_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        raise SystemExit(f"usage: benches.py {{{' | '.join(commands)}}}")
    commands[sys.argv[1]]()
