# ==============================================================================
# production.py  centre trim of one die on the test floor
# ==============================================================================

import argparse
import csv
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from nq import benches, macro, trim
from nq.benches import TRIM_CONDITIONS, TrimRuns
from nq.macro import Step
from nq.measure import MeasurementError, centre_error_khz, read_text
from nq.spice import SimulationError

ABOVE_HZ    = macro.CENTRE_HZ + benches.SLOPE_STEP_HZ
FREQS_HZ    = (macro.CENTRE_HZ, ABOVE_HZ)
FREQ_MATCH  = 0.5
OUTPUT_MAX  = 0.9
HEADER      = ["code", "freq_hz", "output_v"]

FILE_FORMAT = """\
FILE is a CSV file with the header line code,freq_hz,output_v and one row for
each measurement at 27 C and 1.8 V, with the IF input unmodulated. The code is
the trim code (0 to 31), the frequency is 10700000 or 10725000 Hz, and the
output is v(audio) - v(audio_ref) in volts. Lines that start with # are
skipped, and a row may be repeated only with the same output.

The search needs codes 15 and 23 at 10.700 MHz and then the code it chooses at
10.700 and 10.725 MHz. Where a row is missing, the error names the code to
measure next."""


class MissingCode(MeasurementError):
    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


@dataclass(frozen=True)
class DieTrim:
    code: int
    pinned: str
    residual_v: float
    slope_v_per_khz: float
    runs: tuple

    @property
    def residual_khz(self):
        return centre_error_khz(self.residual_v, self.slope_v_per_khz)


def confirmation_steps(code):
    return [Step(macro.CENTRE_HZ, code), Step(ABOVE_HZ, code)]


def check_output(volts, where):
    if isinstance(volts, bool) or not isinstance(volts, (int, float)):
        raise MeasurementError(f"{where}: output {volts!r} is not a number")
    if not math.isfinite(volts):
        raise MeasurementError(f"{where}: output is not finite ({volts})")
    if abs(volts) > OUTPUT_MAX:
        raise MeasurementError(f"{where}: output {volts:g} V lies beyond +-{OUTPUT_MAX:g} V")
    return float(volts)


def slope_between(centre_v, above_v):
    """Discriminator slope in V/kHz from the outputs at 10.700 and 10.725 MHz."""
    slope = (above_v - centre_v) / (benches.SLOPE_STEP_HZ / 1e3)
    if not slope < 0:
        raise MeasurementError(f"the slope at the chosen code is {slope * 1e3:.4g} mV/kHz, "
                               "and the discriminator's slope must be negative")
    return slope


# ------------------------------------------------------------------------------
# Measured die
# ------------------------------------------------------------------------------

def read_measurements(path):
    """Outputs of a measured file by (code, frequency in Hz)."""
    path = Path(path)
    text = read_text(path, "measurements")
    rows = [(number, next(csv.reader([line]))) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise MeasurementError(f"{path}: the file is empty, the header {','.join(HEADER)} is expected")
    if [cell.strip() for cell in rows[0][1]] != HEADER:
        raise MeasurementError(f"{path}: line {rows[0][0]} must be the header {','.join(HEADER)}")

    outputs, lines = {}, {}
    for number, row in rows[1:]:
        where = f"{path} line {number}"
        if len(row) != 3:
            raise MeasurementError(f"{where}: {len(row)} fields, expected 3")
        try:
            code = int(row[0])
            freq = float(row[1])
            volts = float(row[2])
        except ValueError:
            raise MeasurementError(f"{where}: does not parse: {','.join(row)}") from None
        if code not in trim.CODES:
            raise MeasurementError(f"{where}: code {code} lies outside 0 to 31")
        nearest = min(FREQS_HZ, key=lambda known: abs(known - freq))
        if not abs(freq - nearest) <= FREQ_MATCH:
            raise MeasurementError(f"{where}: frequency {row[1].strip()} Hz is neither 10.700 nor 10.725 MHz")
        volts = check_output(volts, where)

        key = (code, nearest)
        if key in outputs and outputs[key] != volts:
            raise MeasurementError(f"{where}: code {code} at {nearest / 1e6:.3f} MHz was measured as "
                                   f"{outputs[key]:g} V on line {lines[key]} and {volts:g} V here")
        outputs[key] = volts
        lines.setdefault(key, number)
    if not outputs:
        raise MeasurementError(f"{path}: the file holds no measurements")
    return outputs


class MeasuredDie:
    def __init__(self, path):
        self.path = Path(path)
        self.outputs = read_measurements(path)

    def output(self, code, freq_hz):
        try:
            return self.outputs[(code, freq_hz)]
        except KeyError:
            raise MissingCode(f"{self.path} has no row for code {code} at {freq_hz / 1e6:.3f} MHz, "
                              f"so measure code {code} next", code) from None

    def __call__(self, code):
        return self.output(code, macro.CENTRE_HZ)

    def slope(self, code):
        centre = self.output(code, macro.CENTRE_HZ)
        return slope_between(centre, self.output(code, ABOVE_HZ))


# ------------------------------------------------------------------------------
# Simulated die
# ------------------------------------------------------------------------------

class SimulatedDie:
    """The bench's two first codes in one run, then the confirmation run with its slope step.

    Every run is at 27 C and 1.8 V, whatever the corner."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.first = TrimRuns(header, netlist, folder, TRIM_CONDITIONS)
        self.asked = []
        self.confirmation = None

    def __call__(self, code):
        self.asked.append(code)
        if len(self.asked) <= 2:
            volts = self.first(code)
        else:
            run = macro.run_staircase(self.header, self.netlist, self.folder, "trim_confirm", TRIM_CONDITIONS,
                                      confirmation_steps(code))
            self.confirmation = (code, [check_output(value, f"trim_confirm step {index + 1}")
                                        for index, value in enumerate(run.volts)])
            volts = run.volts[0]
        return check_output(volts, f"code {code}")

    def slope(self, code):
        if self.confirmation is None or self.confirmation[0] != code:
            raise MeasurementError(f"no confirmation run at code {code}")
        return slope_between(*self.confirmation[1])


# ------------------------------------------------------------------------------
# Trim and report
# ------------------------------------------------------------------------------

def trim_die(die):
    found = trim.search(die)
    return DieTrim(found.code, found.pinned, found.residual, die.slope(found.code), found.runs)


def figures(result):
    """Figures as signoff reads them."""
    return [("error_khz", abs(result.residual_khz)),
            ("error_signed_khz", result.residual_khz),
            ("trim_code", result.code),
            ("trim_pinned", int(bool(result.pinned))),
            ("trim_residual_mv", result.residual_v * 1e3),
            ("slope_mv_per_khz", result.slope_v_per_khz * 1e3)]


def report(result):
    lines = [("code", f"{result.code}"),
             ("pinned", result.pinned or "no"),
             ("residual_mv", f"{result.residual_v * 1e3:.6g}"),
             ("residual_khz", f"{result.residual_khz:.6g}"),
             ("slope_mv_per_khz", f"{result.slope_v_per_khz * 1e3:.6g}")]
    for index, (code, volts) in enumerate(result.runs, start=1):
        lines += [(f"run_{index}_code", f"{code}"), (f"run_{index}_mv", f"{volts * 1e3:.6g}")]
    width = max(len(name) for name, _ in lines)
    return "".join(f"{name:<{width}} = {value}\n" for name, value in lines)


def write_atomic(path, text):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private, which other readers on the floor cannot open.
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def parser():
    top = argparse.ArgumentParser(prog="production.py",
                                  description="Centre trim of one die at 27 C and 1.8 V, by the benches' search.")
    modes = top.add_subparsers(dest="mode", required=True)
    simulate = modes.add_parser("simulate", help="simulate the whole macro, as a signoff command bench")
    measured = modes.add_parser("measured", help="read a die's measured outputs",
                                description=FILE_FORMAT, formatter_class=argparse.RawDescriptionHelpFormatter)
    measured.add_argument("file", metavar="FILE")
    for mode in (simulate, measured):
        mode.add_argument("--out", metavar="PATH", help="text file for the code, residual and runs")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        # A failed die must never leave the figures of the one before it.
        if args.out:
            Path(args.out).unlink(missing_ok=True)

        if args.mode == "simulate":
            header, netlist, folder, _ = benches.environment()
            die = SimulatedDie(header, netlist, folder)
        else:
            die = MeasuredDie(args.file)
        result = trim_die(die)
        printed = figures(result)
        if args.out:
            write_atomic(args.out, report(result))
    except (MeasurementError, trim.TrimError, SimulationError, OSError) as error:
        print(f"production: {error}", file=sys.stderr)
        return 1

    for name, value in printed:
        benches.say(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
