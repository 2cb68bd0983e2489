# ==============================================================================
# trim.py  three-run centre trim search on R3
# ==============================================================================

import math
import numbers
from dataclasses import dataclass

BASE    = 1.242
UNIT    = 77.0
CODES   = range(0, 32)
NOMINAL = 15
SECOND  = 23


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    residual: float | None
    pinned: str
    runs: tuple
    balance_log: float = math.nan   # ln(R3 / R3n) where the secant crosses zero


def r3_ratio(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise TrimError(f"trim code must be an integer from 0 to 31, got {code!r}")
    return 1.0 / (1.0 / BASE + code / UNIT)


def _measure(measure, code, runs):
    error = measure(code)
    if error is None:
        raise TrimError(f"no measurement returned at code {code}")
    if isinstance(error, bool) or not isinstance(error, numbers.Real):
        raise TrimError(f"measurement at code {code} is not a number: {error!r}")
    if not math.isfinite(error):
        raise TrimError(f"measurement at code {code} is not finite: {error}")
    runs.append((code, float(error)))
    return float(error)


def search(measure, first=NOMINAL, second=SECOND, confirm=True):
    if first == second:
        raise TrimError(f"the two first codes must differ, both are {first}")
    first_log, second_log = math.log(r3_ratio(first)), math.log(r3_ratio(second))
    runs = []

    # secant through the first two runs
    first_error = _measure(measure, first, runs)
    second_error = _measure(measure, second, runs)
    if first_error == second_error:
        raise TrimError(f"codes {first} and {second} give the same measurement, no slope")
    sensitivity = (second_error - first_error) / (second_log - first_log)
    zero_log = first_log - first_error / sensitivity

    # nearest code on the law
    code = min(CODES, key=lambda candidate: abs(math.log(r3_ratio(candidate)) - zero_log))

    # The ratio falls as the code rises, so code 0 holds the largest ln(R3).
    # A zero within rounding of an end code still counts as inside the span.
    margin = 1e-9
    if zero_log > math.log(r3_ratio(CODES[0])) + margin:
        pinned = "low"
    elif zero_log < math.log(r3_ratio(CODES[-1])) - margin:
        pinned = "high"
    else:
        pinned = ""

    # confirmation run
    # Left out where nothing reads the residual; the code is the same.
    if not confirm:
        return TrimResult(code, None, pinned, tuple(runs), zero_log)
    error = _measure(measure, code, runs)
    return TrimResult(code, error, pinned, tuple(runs), zero_log)
