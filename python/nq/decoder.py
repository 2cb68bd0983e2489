# ==============================================================================
# decoder.py  trim decoder's logic benches and flow figures
# ==============================================================================

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from nq.measure import MeasurementError, read_text

ROOT     = Path(__file__).resolve().parents[2]
RTL      = "rtl/nq_trim_decode.sv"
DESIGN   = "nq_trim_decode"
PLATFORM = "sky130hd"
CORNERS  = ("slow", "fast")

LOGIC_TIMEOUT = 300
FLOW_TIMEOUT  = 900


class ToolError(RuntimeError):
    pass


def say(name, value):
    print(f"{name} = {value:.6g}")


def run_folder(subcommand):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decoder" / subcommand)
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def run_tool(command, log_path, timeout):
    """Run one tool from the project's root with its output in log_path."""
    with open(log_path, "wb") as log:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except FileNotFoundError:
            raise ToolError(f"{command[0]} is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise ToolError(f"{command[0]} passed the {timeout} s time-out, log in {log_path}") from None
    if done.returncode != 0:
        raise ToolError(f"{command[0]} exited with {done.returncode}, log in {log_path}")


# ------------------------------------------------------------------------------
# Logic benches
# ------------------------------------------------------------------------------

# Each bench prints one summary line. The count that says how far it ran must
# be exactly this, so that a bench cut short is not read as a clean one.
BENCHES = {
    "bench": ("tb/nq_trim_decode_tb.sv",       ("checked", 64),  ("failures", "unknowns")),
    "reset": ("tb/nq_trim_decode_reset_tb.sv", ("samples", 640), ("unknowns", "unflagged")),
}
SUMMARY = re.compile(r"^summary:((?:\s+\w+=\S+)+)\s*$")
FIELD   = re.compile(r"^(\w+)=(\d+)$")


def read_summary(path, names):
    """The counts of a bench's one summary line, which must hold exactly names."""
    path = Path(path)
    text = read_text(path, "bench log")
    lines = [line for line in text.splitlines() if line.startswith("summary:")]
    if len(lines) != 1:
        raise MeasurementError(f"{path}: {len(lines)} summary lines, expected 1")
    found = SUMMARY.match(lines[0])
    if not found:
        raise MeasurementError(f"{path}: summary line does not parse: {lines[0]!r}")

    counts = {}
    for field in found.group(1).split():
        pair = FIELD.match(field)
        if not pair:
            raise MeasurementError(f"{path}: summary field does not parse: {field!r}")
        counts[pair.group(1)] = int(pair.group(2))
    if sorted(counts) != sorted(names):
        raise MeasurementError(f"{path}: summary holds {', '.join(sorted(counts))}, "
                               f"expected {', '.join(sorted(names))}")
    return counts


def run_bench(folder, name):
    source, (extent, expected), figures = BENCHES[name]
    compiled = folder / f"{name}.vvp"
    log_path = folder / f"{name}.log"

    run_tool(["iverilog", "-g2012", "-o", str(compiled), source, RTL], folder / f"{name}.compile.log",
             LOGIC_TIMEOUT)
    run_tool(["vvp", "-n", str(compiled)], log_path, LOGIC_TIMEOUT)

    counts = read_summary(log_path, (extent,) + figures)
    if counts[extent] != expected:
        raise MeasurementError(f"{log_path}: {extent} is {counts[extent]}, expected {expected}")
    return counts


def logic(folder):
    """Mismatches against the model, and unknown outputs in both benches."""
    bench = run_bench(folder, "bench")
    reset = run_bench(folder, "reset")
    if reset["unflagged"] != 0:
        raise MeasurementError(f"reset bench left {reset['unflagged']} undriven samples unflagged")
    return {"failures": bench["failures"], "unknowns": bench["unknowns"] + reset["unknowns"]}


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

ROUTE_COUNT   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\]\s+Found (\S+) net violations\.\s*$")
LIMIT_COUNT   = re.compile(r"^max (slew|fanout|cap) violation count (\S+)\s*$")
SLACK_HEAD    = re.compile(r"^== (\w+) (setup|hold)\s*$")
SLACK_LINE    = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def count(text, path, what):
    try:
        value = int(text)
    except ValueError:
        raise MeasurementError(f"{path}: {what} does not parse: {text!r}") from None
    if value < 0:
        raise MeasurementError(f"{path}: {what} is negative ({value})")
    return value


def read_route_log(path):
    """Router violations and antenna nets, each the last count in the log."""
    path = Path(path)
    text = read_text(path, "routing log")
    route = [found.group(1) for line in text.splitlines() if (found := ROUTE_COUNT.search(line))]
    antenna = [found.group(1) for line in text.splitlines() if (found := ANTENNA_COUNT.search(line))]
    if not route:
        raise MeasurementError(f"{path}: no count of routing violations (DRT-0199)")
    if not antenna:
        raise MeasurementError(f"{path}: no count of antenna violations (ANT-0002)")
    return count(route[-1], path, "routing violations"), count(antenna[-1], path, "antenna violations")


def read_drc_report(path):
    """Violations listed in the router's DRC report, which is empty when clean."""
    path = Path(path)
    lines = [line.strip() for line in read_text(path, "DRC report").splitlines() if line.strip()]
    listed = sum(line.startswith("violation type:") for line in lines)
    if lines and not listed:
        raise MeasurementError(f"{path}: report holds text but no violation entries")
    return listed


def read_limit_counts(path):
    """Slew, fanout and capacitance violations from the flow's final report."""
    path = Path(path)
    counts = {}
    for line in read_text(path, "final report").splitlines():
        found = LIMIT_COUNT.match(line)
        if not found:
            continue
        if found.group(1) in counts:
            raise MeasurementError(f"{path}: max {found.group(1)} count given twice")
        counts[found.group(1)] = count(found.group(2), path, f"max {found.group(1)} count")
    missing = {"slew", "fanout", "cap"} - set(counts)
    if missing:
        raise MeasurementError(f"{path}: no max {', '.join(sorted(missing))} violation count")
    return counts


def read_slack(path, corner):
    """Worst of the setup and hold slack of one corner, in ns."""
    path = Path(path)
    lines = read_text(path, "timing report").splitlines()
    slack = {}
    for number, line in enumerate(lines):
        head = SLACK_HEAD.match(line)
        if not head or head.group(1) != corner:
            continue
        check = head.group(2)
        if check in slack:
            raise MeasurementError(f"{path}: {corner} {check} given twice")
        following = [text for text in lines[number + 1:] if text.strip()][:1]
        found = SLACK_LINE.match(following[0]) if following else None
        if not found:
            raise MeasurementError(f"{path}: {corner} {check} has no worst slack line")
        if found.group(1) != {"setup": "max", "hold": "min"}[check]:
            raise MeasurementError(f"{path}: {corner} {check} reports the {found.group(1)} slack")
        try:
            value = float(found.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: {corner} {check} slack does not parse: {found.group(2)!r}") from None

        # OpenSTA reports 1e30 and more where no path is constrained.
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise MeasurementError(f"{path}: {corner} {check} slack is {found.group(2)}, no path is timed")
        slack[check] = value
    missing = {"setup", "hold"} - set(slack)
    if missing:
        raise MeasurementError(f"{path}: no {corner} {' or '.join(sorted(missing))} section")
    return min(slack.values())


def flow_figures(folder):
    """Violations and worst slack at each corner from a finished run folder.

    The violations add up the router's last count in 5_2_route.log, which its
    report 5_route_drc.rpt must match, the antenna nets that check_antennas
    finds in the same log, and the slew, fanout and capacitance counts of the
    final report 6_finish.rpt, taken at both corners."""
    folder = Path(folder)
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"

    routing, antenna = read_route_log(logs / "5_2_route.log")
    listed = read_drc_report(reports / "5_route_drc.rpt")
    if listed != routing:
        raise MeasurementError(f"router counts {routing} violations and its report lists {listed}")
    limits = read_limit_counts(reports / "6_finish.rpt")

    figures = {"violations": routing + antenna + sum(limits.values())}
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = read_slack(folder / f"slack_{corner}.log", corner)
    return figures


def flow(folder):
    # The stock flow skips steps whose results exist, so a run folder that is
    # used again starts empty.
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    for corner in CORNERS:
        (folder / f"slack_{corner}.log").unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_tool(["bash", "flow/run.sh", str(folder)], folder / "flow.log", FLOW_TIMEOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"flow: {seconds:.1f} s of CPU, user and system", file=sys.stderr)
    return flow_figures(folder)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1 or argv[0] not in ("logic", "flow"):
        print("usage: python -m nq.decoder logic|flow", file=sys.stderr)
        return 2
    subcommand = argv[0]
    try:
        figures = {"logic": logic, "flow": flow}[subcommand](run_folder(subcommand))
    except (ToolError, MeasurementError) as error:
        print(f"decoder {subcommand}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        say(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
