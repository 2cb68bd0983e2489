# ==============================================================================
# characteristics.py  datasheet table from a sign-off run's values
# ==============================================================================

import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nq.measure import MeasurementError, read_text

ROOT = Path(__file__).resolve().parents[2]


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool


def read_rows(config):
    """Rows of a configuration and the files it includes, in their order."""
    rows, seen = [], set()

    def read(path):
        path = ROOT / path
        try:
            data = tomllib.loads(read_text(path, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        for spec in data.get("spec", []):
            if spec["name"] in seen:
                raise MeasurementError(f"row {spec['name']} is given twice")
            seen.add(spec["name"])
            rows.append(Row(spec["name"], spec["figure"], spec.get("about", spec["name"]), spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), bool(spec.get("stretch", False))))

    read(config)
    return rows


def read_values(path):
    """Values of each row, by corner and sample, from signoff's spec/values.csv."""
    text = read_text(path, "values")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise MeasurementError(f"{path}: header must begin row,where,value")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) < 3:
            raise MeasurementError(f"{path}: line {number} has {len(line)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} does not parse: {','.join(line)}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number} holds a value that is not finite")
        values.setdefault(line[0], []).append((line[1], value))
    return values


def spread(found):
    """Least, typical and greatest value. Typical is the tt corner's, or the
    median of its samples; None where no tt value was measured."""
    numbers = [value for _, value in found]
    typical = sorted(value for where, value in found if where.split()[0] == "tt")
    middle = typical[len(typical) // 2] if len(typical) % 2 else (
        (typical[len(typical) // 2 - 1] + typical[len(typical) // 2]) / 2 if typical else None)
    return min(numbers), middle, max(numbers)


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    if row.low is not None:
        return f">= {number(row.low)}"
    if row.high is not None:
        return f"<= {number(row.high)}"
    return "reported"


SOURCES = {"model": "model", "logic": "RTL", "flow": "routed gates"}


def source(row):
    """Where a figure comes from: the model, the RTL, the routed decoder, or transistors."""
    return SOURCES.get(row.figure.split(".")[0], "transistors")


def table(rows, values):
    header = ["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Source"]
    body = []
    for row in rows:
        found = values.get(row.name)
        about = row.about + (" (stretch)" if row.stretch else "")
        if not found:
            body.append([about, "", "", "", limit(row), row.unit, "not measured"])
            continue
        low, typical, high = spread(found)
        body.append([about, number(low), number(typical), number(high), limit(row), row.unit, source(row)])

    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: characteristics.py CONFIG VALUES_CSV")
    print(table(read_rows(sys.argv[1]), read_values(sys.argv[2])))
