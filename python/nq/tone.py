# ==============================================================================
# tone.py  recovered-audio THD from a whole-macro FM transient
# ==============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from nq import benches, blocks, macro, spice, trim
from nq.measure import MeasurementError
from nq.spectrum import record_lines

INPUT_V      = 0.031
DEVIATION_HZ = 75e3
ORDERS       = range(1, 11)

# ngspice time-out, wall seconds per simulated microsecond and a fixed part
TIMEOUT_PER_US = 20.0
TIMEOUT_BASE   = 300.0


@dataclass(frozen=True)
class Tone:
    tone_v: float
    h2_pct: float
    h3_pct: float
    thd_pct: float


def distortion(time_s, volts, tone_hz=macro.TONE_HZ):
    """Tone and harmonics 2 to 10 over the record's last period."""
    lines = record_lines(time_s, volts, tone_hz, ORDERS)
    if lines[1] == 0:
        raise MeasurementError("the record holds no tone")
    share = {order: 100 * lines[order] / lines[1] for order in ORDERS if order > 1}
    return Tone(tone_v=lines[1], h2_pct=share[2], h3_pct=share[3],
                thd_pct=math.sqrt(sum(value ** 2 for value in share.values())))


def read_tone(path):
    table = blocks.read_table(path, ["vout"], least_rows=16)
    return table[:, 0], table[:, 1]


def main():
    header, netlist, folder, corner = benches.environment()

    # the product's trim at 27 C and 1.8 V, then the corner's tone
    found = trim.search(benches.TrimRuns(header, netlist, folder, corner), confirm=False)
    text = macro.tone_deck(header, netlist, corner, found.code, INPUT_V, DEVIATION_HZ)
    length_us = (macro.TONE_SETTLE + 1 / macro.TONE_HZ) * 1e6
    output = Path(folder) / "tone.txt"
    output.unlink(missing_ok=True)
    try:
        spice.run_deck(text, folder, "tone", [], timeout=TIMEOUT_BASE + TIMEOUT_PER_US * length_us)
        tone = distortion(*read_tone(output))
    except (spice.SimulationError, MeasurementError) as error:
        raise SystemExit(f"tone run failed: {error}")

    # The record is tens of megabytes and nothing reads it again.
    output.unlink()

    benches.say("thd_pct", tone.thd_pct)
    benches.say("h2_pct", tone.h2_pct)
    benches.say("h3_pct", tone.h3_pct)
    benches.say("tone_mv", tone.tone_v * 1e3)
    benches.say_trim(found)


if __name__ == "__main__":
    sys.exit(main())
