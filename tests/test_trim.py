# ==============================================================================
# test_trim.py  known answers for the R3 trim search
# ==============================================================================

import csv
import math
from pathlib import Path

import pytest

from nq import trim
from nq.trim import TrimError, TrimResult, r3_ratio, search

CASES = Path(__file__).parent / "cases" / "trim"


def law(code):
    # Real-valued code, so a plant can put its zero between codes or past either end.
    return 1.0 / (1.0 / 1.242 + code / 77.0)


class Plant:
    # Centre error moves 1.27 kHz for each 1 % of R3, linear in ln(R3), with an
    # optional square term in the same percent measured from the plant's own zero.
    def __init__(self, sign, target_code, curvature=0.0):
        self.sign = sign
        self.curvature = curvature
        self.target = 100 * math.log(law(target_code))
        self.offset = -sign * 1.27 * self.target
        self.calls = []

    def error(self, code):
        shift = 100 * math.log(law(code))
        return self.sign * 1.27 * shift + self.offset + self.curvature * (shift - self.target) ** 2

    def __call__(self, code):
        self.calls.append(code)
        return self.error(code)


def rows(name):
    with open(CASES / f"{name}.csv", newline="") as table:
        return list(csv.DictReader(table))


def check(result, plant, row):
    assert isinstance(result, TrimResult)
    assert result.code == int(row["code"])
    assert result.pinned == row["pinned"]
    assert plant.calls == [15, 23, result.code]
    assert [code for code, _ in result.runs] == plant.calls
    assert result.runs[0][1] == plant.error(15)
    assert result.runs[1][1] == plant.error(23)
    assert result.residual == result.runs[2][1] == plant.error(result.code)


# ------------------------------------------------------------------------------
# Trim law
# ------------------------------------------------------------------------------

def test_law_end_points_and_nominal():
    assert (trim.BASE, trim.UNIT, trim.NOMINAL) == (1.242, 77.0, 15)
    assert list(trim.CODES) == list(range(32))
    assert r3_ratio(0) == pytest.approx(1.242, rel=1e-12)
    assert r3_ratio(15) == pytest.approx(1.000, abs=5e-5)
    assert r3_ratio(31) == pytest.approx(0.828, abs=5e-5)
    assert all(r3_ratio(code + 1) < r3_ratio(code) for code in range(31))


@pytest.mark.parametrize("code", [-1, 32, 1.5, "15", None, True])
def test_law_rejects_codes_outside_the_span(code):
    with pytest.raises(TrimError):
        r3_ratio(code)


# ------------------------------------------------------------------------------
# Search on a plant that is linear in ln(R3)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row", rows("straight"), ids=lambda row: f"s{row['sign']}_t{row['target_code']}")
def test_straight_plant(row):
    # Targets at 7.497 and 7.499 straddle the midpoint of codes 7 and 8 in ln(R3),
    # which lies at code 7.4982, so 7.499 is nearer code 7 by number but code 8 by law.
    plant = Plant(int(row["sign"]), float(row["target_code"]))

    result = search(plant)

    check(result, plant, row)
    if row["pinned"] == "" and float(row["target_code"]).is_integer():
        assert result.residual == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Search on a curved plant
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row", rows("curved"), ids=lambda row: f"s{row['sign']}_t{row['target_code']}")
def test_curved_plant(row):
    # With u = 100 ln(R3 / R3 at the plant's zero) and error = b u + k u^2, the
    # secant through u1 (code 15) and u2 (code 23) crosses zero at
    # u0 = k u1 u2 / (b + k (u1 + u2)). For b = 1.27, k = 0.01 and a zero at code 6,
    # u1 = -12.430 and u2 = -22.315 give u0 = 3.007, which is code 3.99, so code 4.
    # The other rows land at code 30.01 (zero at 29, b = -1.27) and at code -2.06
    # (zero at 2), which pins low at code 0.
    plant = Plant(int(row["sign"]), float(row["target_code"]), float(row["curvature_khz_per_pct2"]))

    result = search(plant)

    check(result, plant, row)
    first, second = result.runs[0], result.runs[1]
    slope = (second[1] - first[1]) / (math.log(law(second[0])) - math.log(law(first[0])))
    predicted = first[1] + slope * (math.log(law(result.code)) - math.log(law(first[0])))
    assert abs(result.residual - predicted) > 1.0


# ------------------------------------------------------------------------------
# Bad measurements
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    [math.nan, 5.0, 0.0],
    [5.0, math.inf, 0.0],
    [None, 5.0, 0.0],
    [5.0, "-3.2", 0.0],
    [5.0, True, 0.0],
    [4.0, 4.0, 0.0],
    [5.0, -5.0, math.nan],
    [5.0, -5.0, None],
])
def test_bad_measurement_raises(values):
    remaining = iter(values)
    with pytest.raises(TrimError):
        search(lambda code: next(remaining))


@pytest.mark.parametrize("first, second", [(15, 15), (15, 32), (-1, 23)])
def test_bad_start_codes_raise(first, second):
    plant = Plant(1, 10)
    with pytest.raises(TrimError):
        search(plant, first, second)
    assert plant.calls == []


# ------------------------------------------------------------------------------
# Search without its confirmation run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target", [4.3, 15.0, 26.6])
def test_unconfirmed_search_picks_the_same_code(target):
    confirmed, plain = Plant(-1, target), Plant(-1, target)
    full = search(confirmed)
    short = search(plain, confirm=False)
    assert short.code == full.code and short.pinned == full.pinned
    assert plain.calls == [15, 23]
    assert short.residual is None


# ------------------------------------------------------------------------------
# Balance handed on from the search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target", [4.3, 15.0, 26.6, -3.0, 35.0])
@pytest.mark.parametrize("sign", [1, -1])
def test_search_hands_on_the_balance_of_a_straight_plant(target, sign):
    for confirm in (True, False):
        found = search(Plant(sign, target), confirm=confirm)
        assert found.balance_log == pytest.approx(math.log(law(target)), rel=1e-12, abs=1e-12)


def test_balance_is_the_secant_zero_of_a_curved_plant():
    plant = Plant(-1, 20.0, curvature=0.05)
    found = search(plant)
    first, second = plant.error(15), plant.error(23)
    slope = (second - first) / (math.log(law(23)) - math.log(law(15)))
    assert found.balance_log == pytest.approx(math.log(law(15)) - first / slope, rel=1e-12)
    assert found.balance_log != pytest.approx(math.log(law(20.0)), rel=1e-3)
