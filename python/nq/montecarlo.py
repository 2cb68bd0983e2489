# ==============================================================================
# montecarlo.py  samples of the production trim run
# ==============================================================================

import csv
import math
import re
import statistics
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from nq.measure import MeasurementError, read_text

BENCH   = "production"
FIGURE  = "production.error_khz"
FOLDER  = re.compile(r"^(\w+?)_sample_(\d+)$")
FIGURES = ("error_khz", "error_signed_khz", "trim_code", "trim_pinned")
COLUMNS = ["sample", "seed", "code", "error_khz", "pinned"]


@dataclass(frozen=True)
class Row:
    name: str
    limit_khz: float
    samples: int


@dataclass(frozen=True)
class Sample:
    sample: int
    seed: int | None
    code: int
    error_khz: float
    pinned: int


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_config(config):
    text = read_text(config, "configuration")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{config}: does not parse ({error})") from None


def read_row(config):
    """The configuration's row on the production error: its name, limit and sample count."""
    table = read_config(config)
    rows = [row for row in table.get("spec", []) if row.get("figure") == FIGURE]
    if len(rows) != 1:
        raise MeasurementError(f"{config}: {len(rows)} rows judge {FIGURE}, expected 1")
    row = rows[0]
    limit, samples = row.get("max"), row.get("samples")
    if not isinstance(limit, (int, float)) or isinstance(limit, bool) or not limit > 0:
        raise MeasurementError(f"{config}: row {row.get('name')} has no positive max")
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise MeasurementError(f"{config}: row {row.get('name')} has no sample count")
    return Row(row["name"], float(limit), samples)


def read_corners(config):
    names = [corner.get("name") for corner in read_config(config).get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise MeasurementError(f"{config}: names no corner")
    return names


def read_figures(path):
    """Figures that one run printed, by name."""
    path = Path(path)
    text = read_text(path, "bench output")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: {match.group(1)} does not parse: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def read_seed(path):
    """The sample's seed from its models header, or None where the header is absent."""
    path = Path(path)
    if not path.is_file():
        return None
    found = re.search(r"(?im)^\s*\.option\b.*\bseed\s*=\s*(\d+)", read_text(path, "models header"))
    return int(found.group(1)) if found else None


def read_values(path, row_name):
    """The values that signoff judged for the row, by (corner, sample)."""
    path = Path(path)
    text = read_text(path, "values table")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MeasurementError(f"{path}: header must hold row, where and value")
    values = {}
    for number, line in enumerate(reader, start=2):
        if line["row"] != row_name:
            continue
        where = re.match(r"^(\w+) sample (\d+)$", line["where"] or "")
        if not where:
            raise MeasurementError(f"{path}: line {number} names no sample: {line['where']!r}")
        try:
            values[(where.group(1), int(where.group(2)))] = float(line["value"])
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: line {number} does not parse: {line['value']!r}") from None
    return values


def read_sample(folder, sample, judged):
    figures = read_figures(folder / "command.log")
    code, pinned = figures["trim_code"], figures["trim_pinned"]
    if not code.is_integer() or not 0 <= code <= 31:
        raise MeasurementError(f"{folder}: trim_code {code:g} is no code")
    if pinned not in (0, 1):
        raise MeasurementError(f"{folder}: trim_pinned {pinned:g} is not 0 or 1")
    if not math.isclose(abs(figures["error_signed_khz"]), figures["error_khz"], rel_tol=1e-5, abs_tol=1e-9):
        raise MeasurementError(f"{folder}: error_khz and error_signed_khz disagree")
    if judged is None:
        raise MeasurementError(f"{folder}: signoff judged no value for this sample")
    if not math.isclose(judged, figures["error_khz"], rel_tol=1e-5, abs_tol=1e-9):
        raise MeasurementError(f"{folder}: signoff judged {judged:g} kHz, the run printed {figures['error_khz']:g}")
    return Sample(sample, read_seed(folder / "header.spice"), int(code), figures["error_signed_khz"], int(pinned))


def read_run(spec, row):
    """Every sample in a run's spec folder, and the reasons that the others could not be read."""
    spec = Path(spec)
    bench = spec / BENCH
    if not bench.is_dir():
        raise MeasurementError(f"{spec}: no runs of the bench {BENCH}")
    values = read_values(spec / "values.csv", row.name)

    folders = {}
    for folder in sorted(bench.iterdir()):
        match = FOLDER.match(folder.name)
        if folder.is_dir() and match:
            folders[(match.group(1), int(match.group(2)))] = folder
    corners = sorted({corner for corner, _ in folders})
    if len(corners) != 1:
        raise MeasurementError(f"{bench}: samples of {len(corners)} corners, expected one")
    corner = corners[0]

    samples, unread = [], {}
    for index in range(1, row.samples + 1):
        folder = folders.get((corner, index))
        if folder is None:
            unread[index] = "no run folder"
            continue
        try:
            samples.append(read_sample(folder, index, values.get((corner, index))))
        except MeasurementError as error:
            unread[index] = str(error)
    return corner, samples, unread


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summarise(samples, limit_khz):
    if len(samples) < 2:
        raise MeasurementError(f"{len(samples)} samples, at least 2 are needed")
    errors = [sample.error_khz for sample in samples]
    worst = max(samples, key=lambda sample: abs(sample.error_khz))
    return {
        "count": len(samples),
        "mean_khz": statistics.fmean(errors),
        "sigma_khz": statistics.stdev(errors),
        "worst_khz": worst.error_khz,
        "worst_sample": worst.sample,
        "codes": dict(sorted(Counter(sample.code for sample in samples).items())),
        "pinned": [sample.sample for sample in samples if sample.pinned],
        "failures": [sample for sample in samples if abs(sample.error_khz) > limit_khz],
    }


def summary_text(summary, row, corner):
    failures = ", ".join(f"sample {sample.sample} ({sample.error_khz:+.3f} kHz)" for sample in summary["failures"])
    lines = [
        ("row", f"{row.name}, at most {row.limit_khz:g} kHz, corner {corner}"),
        ("count", f"{summary['count']}"),
        ("mean_khz", f"{summary['mean_khz']:+.4f}"),
        ("sigma_khz", f"{summary['sigma_khz']:.4f}"),
        ("worst_khz", f"{summary['worst_khz']:+.4f} (sample {summary['worst_sample']})"),
        ("codes", " ".join(f"{code}:{count}" for code, count in summary["codes"].items())),
        ("pinned", " ".join(str(sample) for sample in summary["pinned"]) or "none"),
        ("failures", failures or "none"),
    ]
    width = max(len(name) for name, _ in lines)
    return "".join(f"{name:<{width}} = {value}\n" for name, value in lines)


def write_samples(path, samples):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(COLUMNS)
        for sample in samples:
            table.writerow([sample.sample, "" if sample.seed is None else sample.seed, sample.code,
                            f"{sample.error_khz:.6g}", sample.pinned])


def read_samples(path):
    """Samples as montecarlo.py writes them, for the datasheet's histogram."""
    path = Path(path)
    text = read_text(path, "samples table")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != COLUMNS:
        raise MeasurementError(f"{path}: header must be {','.join(COLUMNS)}")
    samples = []
    for number, line in enumerate(reader, start=2):
        try:
            seed = int(line["seed"]) if line["seed"] else None
            sample = Sample(int(line["sample"]), seed, int(line["code"]), float(line["error_khz"]),
                            int(line["pinned"]))
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: line {number} does not parse") from None
        if not math.isfinite(sample.error_khz):
            raise MeasurementError(f"{path}: line {number} holds a non-finite error")
        samples.append(sample)
    if len(samples) < 2:
        raise MeasurementError(f"{path}: {len(samples)} samples, at least 2 are needed")
    return samples


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: montecarlo.py CONFIG RUN_DIR OUT_DIR")
    config, run, out = argv
    try:
        # A failed summary must never leave the samples of an earlier run.
        for name in ("samples.csv", "summary.txt"):
            (Path(out) / name).unlink(missing_ok=True)

        row = read_row(config)
        corner, samples, unread = read_run(Path(run) / "spec", row)
        for index, reason in unread.items():
            print(f"sample {index}: {reason}", file=sys.stderr)
        if unread:
            raise MeasurementError(f"{len(samples)} of {row.samples} samples could be read")
        summary = summarise(samples, row.limit_khz)
        text = summary_text(summary, row, corner)
        Path(out).mkdir(parents=True, exist_ok=True)
        write_samples(Path(out) / "samples.csv", samples)
        (Path(out) / "summary.txt").write_text(text)
    except (MeasurementError, OSError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 1 if summary["failures"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
