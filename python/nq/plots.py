# ==============================================================================
# plots.py  datasheet curves and the S-curve bench
# ==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

from nq import benches, macro, montecarlo, trim
from nq.macro import Step
from nq.measure import MeasurementError, read_text
from nq.settling import read_outputs

CORNERS     = ("tt", "slow", "fast")
COLOURS     = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SCURVE_HZ   = [10.550e6 + 25e3 * index for index in range(13)]
SCURVE_CODE = trim.NOMINAL
LEVEL       = re.compile(r"^\s*out_(\d+)uv_mv\s*=\s*(\S+)\s*$")
SIZE        = (6.4, 4.0)
DPI         = 100
MODEL_KEYS  = ("input_mv", "thd_pct", "snr_db")
BIN_KHZ     = 0.25


# ------------------------------------------------------------------------------
# S-curve bench
# ------------------------------------------------------------------------------

def scurve():
    header, netlist, folder, corner = benches.environment()
    steps = [Step(freq, SCURVE_CODE) for freq in SCURVE_HZ]
    run = macro.run_staircase(header, netlist, folder, "scurve", corner, steps, freq_step=macro.SWEEP_STEP)
    for freq, volts in zip(SCURVE_HZ, run.volts):
        benches.say(f"out_{freq / 1e3:.0f}khz_mv", volts * 1e3)
    benches.say("trim_code", SCURVE_CODE)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def corner_folders(folder):
    folder = Path(folder)
    missing = [corner for corner in CORNERS if not (folder / corner).is_dir()]
    if missing:
        raise MeasurementError(f"{folder}: no run at {', '.join(missing)}")
    return {corner: folder / corner for corner in CORNERS}


def read_scurves(bench):
    """S-curve of each corner as (kHz, mV) lists, from the bench's printed outputs."""
    curves = {}
    for corner, folder in corner_folders(bench).items():
        outputs = read_outputs(folder / "command.log")
        freqs = sorted(outputs)
        curves[corner] = (freqs, [outputs[freq] for freq in freqs])
    return curves


def read_levels(path):
    """Limiter output in mV by input level in uV, from the deck's echoed lines."""
    path = Path(path)
    text = read_text(path, "limiter log")
    levels = {}
    for line in text.splitlines():
        found = LEVEL.match(line)
        if not found:
            continue
        microvolts = int(found.group(1))
        try:
            value = float(found.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: output at {microvolts} uV does not parse: {found.group(2)!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{path}: output at {microvolts} uV is {value}, not a finite level")
        if microvolts in levels and levels[microvolts] != value:
            raise MeasurementError(f"{path}: two outputs at {microvolts} uV")
        levels[microvolts] = value
    if len(levels) < 3:
        raise MeasurementError(f"{path}: {len(levels)} input levels found, at least 3 are needed")
    return levels


def read_limiter(bench):
    curves = {}
    for corner, folder in corner_folders(bench).items():
        levels = read_levels(folder / "run.log")
        inputs = sorted(levels)
        curves[corner] = ([microvolts / 1e3 for microvolts in inputs], [levels[microvolts] for microvolts in inputs])
    return curves


def read_model_curves(path):
    """THD and S/N against input level, as the model bench writes them."""
    path = Path(path)
    text = read_text(path, "model curves")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: does not parse ({error.msg})") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"{path}: holds no object")
    missing = [key for key in (*MODEL_KEYS, "corner") if key not in data]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")

    lists = {}
    for key in MODEL_KEYS:
        values = data[key]
        if not isinstance(values, list) or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                   for value in values):
            raise MeasurementError(f"{path}: {key} is not a list of numbers")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: {key} holds a non-finite value")
        lists[key] = [float(value) for value in values]
    lengths = {len(values) for values in lists.values()}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise MeasurementError(f"{path}: {', '.join(MODEL_KEYS)} must be lists of one length, 2 or more")
    if not all(level > 0 for level in lists["input_mv"]):
        raise MeasurementError(f"{path}: input_mv must be positive")
    if not all(thd >= 0 for thd in lists["thd_pct"]):
        raise MeasurementError(f"{path}: thd_pct must not be negative")

    order = sorted(range(len(lists["input_mv"])), key=lambda index: lists["input_mv"][index])
    curves = {key: [values[index] for index in order] for key, values in lists.items()}
    curves["corner"] = str(data["corner"])
    curves["code"] = data.get("code")
    return curves


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plot, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    return pyplot, plot, axes


def save(pyplot, plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=DPI)
    pyplot.close(plot)


def level_axis(axes, levels):
    from matplotlib.ticker import NullFormatter

    axes.set_xscale("log")
    ticks = [tick for tick in (0.5, 1, 2, 5, 10, 20, 50, 100) if min(levels) <= tick <= max(levels)]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(NullFormatter())


def draw_scurve(curves, config, path):
    pyplot, plot, axes = figure()
    for corner, (freqs, volts) in curves.items():
        axes.plot([freq / 1e3 for freq in freqs], volts, marker="o", markersize=3, color=COLOURS.get(corner),
                  label=corner)
    for edge in macro.BAND_HZ:
        axes.axvline(edge / 1e6, color="grey", linestyle=":", linewidth=1)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("v(audio) - v(audio_ref) (mV)")
    axes.set_title(f"Discriminator S-curve, {config}, code {SCURVE_CODE}, corners {', '.join(curves)}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(pyplot, plot, path)


def draw_limiter(curves, config, path):
    pyplot, plot, axes = figure()
    for corner, (inputs, outputs) in curves.items():
        axes.plot(inputs, outputs, marker="o", markersize=3, color=COLOURS.get(corner), label=corner)
    level_axis(axes, [level for inputs, _ in curves.values() for level in inputs])
    axes.set_xlabel("Input level, peak (mV)")
    axes.set_ylabel("lim_p - lim_n, peak fundamental (mV)")
    axes.set_title(f"Limiter output, {config}, core at code {SCURVE_CODE}, corners {', '.join(curves)}")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(pyplot, plot, path)


def draw_histogram(samples, row, config, path):
    from matplotlib.ticker import MaxNLocator

    pyplot, plot, axes = figure()
    errors = [sample.error_khz for sample in samples]
    reach = max(row.limit_khz, max(abs(error) for error in errors)) * 1.1
    axes.hist(errors, bins=max(1, round(2 * reach / BIN_KHZ)), range=(-reach, reach), color="tab:blue")
    for limit in (-row.limit_khz, row.limit_khz):
        axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1,
                     label=f"limit \u00b1{row.limit_khz:g} kHz" if limit > 0 else None)
    codes = sorted({sample.code for sample in samples})
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("Centre error after trim (kHz)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Centre error, {config}, {len(samples)} samples, codes {codes[0]} to {codes[-1]}")
    axes.legend(loc="upper right")
    save(pyplot, plot, path)


THD_LIMIT_PCT = 3.0
SNR_GOAL_DB   = 50.0


def draw_model(curves, path):
    pyplot, plot, axes = figure()
    other = axes.twinx()
    axes.plot(curves["input_mv"], curves["thd_pct"], marker="o", markersize=3, color="tab:blue", label="THD")
    other.plot(curves["input_mv"], curves["snr_db"], marker="s", markersize=3, color="tab:orange", label="S/N")
    level_axis(axes, curves["input_mv"])
    axes.set_xlabel("Input level, peak (mV)")
    axes.set_ylabel("THD (%)", color="tab:blue")
    other.set_ylabel("S/N (dB)", color="tab:orange")

    # Fixed scales with the specification's lines, so that a flat curve reads flat.
    axes.set_ylim(0, max(4.0, 1.2 * max(curves["thd_pct"])))
    other.set_ylim(min(30.0, min(curves["snr_db"]) - 5), max(60.0, max(curves["snr_db"]) + 5))
    axes.axhline(THD_LIMIT_PCT, color="tab:blue", linestyle="--", linewidth=0.8, label="THD limit")
    other.axhline(SNR_GOAL_DB, color="tab:orange", linestyle="--", linewidth=0.8, label="S/N stretch")
    code = "" if curves["code"] is None else f", code {curves['code']}"
    axes.set_title(f"THD and S/N, model, corner {curves['corner']}{code}")
    axes.grid(True, which="both", alpha=0.3)
    lines = axes.get_lines() + other.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], loc="lower right")
    save(pyplot, plot, path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="plots.py", description="Datasheet curves of neper-quad.")
    commands = top.add_subparsers(dest="command", required=True)
    commands.add_parser("scurve", help="S-curve bench at code 15, as a signoff command bench")
    for name, first in [("draw-scurve", "RUN_DIR"), ("draw-limiter", "RUN_DIR"), ("draw-histogram", "SAMPLES_CSV")]:
        command = commands.add_parser(name)
        command.add_argument("config", metavar="CONFIG", help="the run's signoff configuration")
        command.add_argument("source", metavar=first)
        command.add_argument("png", metavar="PNG")
    command = commands.add_parser("draw-model")
    command.add_argument("source", metavar="MODEL_JSON")
    command.add_argument("png", metavar="PNG")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if args.command == "scurve":
        scurve()
        return 0
    try:
        if args.command == "draw-scurve":
            draw_scurve(read_scurves(Path(args.source) / "spec" / "scurve"), Path(args.config).name, args.png)
        elif args.command == "draw-limiter":
            draw_limiter(read_limiter(Path(args.source) / "spec" / "limiter_levels"), Path(args.config).name,
                         args.png)
        elif args.command == "draw-histogram":
            row = montecarlo.read_row(args.config)
            corners = ", ".join(montecarlo.read_corners(args.config))
            draw_histogram(montecarlo.read_samples(args.source), row, f"{Path(args.config).name}, {corners}",
                           args.png)
        else:
            draw_model(read_model_curves(args.source), args.png)
    except (MeasurementError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
