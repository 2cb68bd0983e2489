# ==============================================================================
# settling.py  sweep outputs with long steps against the usual steps
# ==============================================================================

import math
import re
import sys
from pathlib import Path

from nq.measure import MeasurementError, read_text

LIMIT_PCT = 0.1
OUTPUT    = re.compile(r"^\s*out_(\d+)khz_mv\s*=\s*(\S+)\s*$")


def read_outputs(path):
    """The sweep bench's outputs by frequency in kHz, in mV."""
    path = Path(path)
    text = read_text(path, "bench output")
    outputs = {}
    for line in text.splitlines():
        found = OUTPUT.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: output at {found.group(1)} kHz does not parse: {found.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: output at {found.group(1)} kHz is not finite")
        outputs[int(found.group(1))] = value
    if len(outputs) < 3:
        raise MeasurementError(f"{path}: {len(outputs)} sweep outputs found, at least 3 are needed")
    return outputs


def agreement_pct(usual, settled):
    """Largest difference between the two sweeps, as a share of the settled span."""
    if set(usual) != set(settled):
        raise MeasurementError("the two sweeps hold different frequencies")
    span = max(settled.values()) - min(settled.values())
    if span <= 0:
        raise MeasurementError("the settled sweep has no span")
    return 100 * max(abs(usual[freq] - settled[freq]) for freq in settled) / span


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: settling.py USUAL_DIR LONG_DIR (signoff sim output folders, LONG_DIR one a corner)")
    usual_dir, long_dir = (Path(folder) for folder in argv)
    runs = usual_dir / "spec" / "sweep"
    corners = sorted(folder.name for folder in runs.iterdir() if folder.is_dir()) if runs.is_dir() else []
    if not corners:
        raise SystemExit(f"no corner runs under {runs}")
    failed = False
    for corner in corners:
        usual = read_outputs(runs / corner / "command.log")
        settled = read_outputs(long_dir / corner / "spec" / "sweep" / corner / "command.log")
        share = agreement_pct(usual, settled)
        verdict = "agrees" if share <= LIMIT_PCT else "differs"
        print(f"{corner}: largest difference {share:.4f}% of span ({verdict}, limit {LIMIT_PCT}%)")
        failed |= share > LIMIT_PCT
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
