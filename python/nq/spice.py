# ==============================================================================
# spice.py  batch ngspice runner with measure readback
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

# One thread per run, because the machine is shared between runners.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

ERROR_STARTS = ("Error", "ERROR", "Fatal")
ERROR_MARKS  = (
    "Timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "failed to",
    "Unable to open",
    "Undefined parameter",
    "is not a valid",
)


class SimulationError(RuntimeError):
    pass


def run_deck(text, folder, name, measures, timeout=900):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"

    # run
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired as expired:
        log_path.write_bytes(expired.output or b"")
        raise SimulationError(f"{name}: ngspice passed the {timeout} s time-out, log in {log_path}") from None
    log = done.stdout.decode(errors="replace")
    log_path.write_text(log)

    # log screen
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if line.lstrip().startswith(ERROR_STARTS) or any(mark in line for mark in ERROR_MARKS):
            detail = " / ".join(text.strip() for text in lines[number:number + 3] if text.strip())
            raise SimulationError(f"{name}: {detail} (log in {log_path})")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, log in {log_path}")

    # measures
    values = {}
    for measure in measures:
        word = re.escape(measure)
        if any("failed" in line and re.search(rf"\b{word}\b", line, re.I) for line in lines):
            raise SimulationError(f"{name}: measure {measure} failed, log in {log_path}")
        found = re.findall(rf"^\s*{word}\s*=\s*(\S+)", log, re.I | re.M)
        if not found:
            raise SimulationError(f"{name}: measure {measure} is not in the log {log_path}")
        try:
            value = float(found[-1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"{name}: measure {measure} reads {found[-1]!r}, not a finite number")
        values[measure] = value
    return values
