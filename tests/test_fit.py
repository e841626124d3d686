# ============================================================================
# test_fit.py    Hand-over, conformance fit, slope and worst case
# ============================================================================

import math
import random

import numpy as np
import pytest

from habrad import fit

TAP_DB = [0.0, 8.0, 16.0]
K = 1000.0                    # V/W, so unit 0 reads 1 V at 0 dBm
FLOOR = 10 ** (-1.53)         # V, unit 0 reaches it at -15.3 dBm
CLIP = 10 ** (0.01)           # V, unit 2 reaches it at +16.1 dBm


def unit_response(dbm, unit):
    watts = 1e-3 * 10 ** ((dbm - TAP_DB[unit]) / 10)
    return min(max(K * watts, FLOOR), CLIP)


def square_law_table(step):
    powers = np.arange(-30.0, 24.0 + step / 2, step)
    return [(unit, float(dbm), unit_response(dbm, unit))
            for unit in range(3) for dbm in powers]


def composite_range(table):
    readings = fit.handover(table)
    dbm = np.array([reading.dbm for reading in readings])
    referred = fit.referred_db([reading.response for reading in readings],
                               [reading.unit for reading in readings], TAP_DB)
    return fit.conformance(dbm, referred), readings


# ----------------------------------------------------------------------------
# Synthetic square-law curve
# ----------------------------------------------------------------------------
#
# Every unit reads K*P, so referred - dbm is 0 dB wherever the composite
# reading is neither floored nor clipped. Hand-over at 0.6 V moves from unit
# 0 to 1 at -2.2 dBm and from 1 to 2 at +5.8 dBm, where the next unit reads
# 0.095 V, well above the floor. The composite is therefore exact from
# -15.3 dBm (unit 0 floor) to +16.1 dBm (unit 2 clip). Below, the error
# rises 1 dB per dB, and above it falls 1 dB per dB, so a run may reach
# a dB below -15.3 and b dB above +16.1 with a + b <= 2.
#
#   Continuous:  16.1 + 15.3 + 2 = 33.4 dB.
#   0.5 dB grid: a and b come in steps 0.2, 0.7, 1.2, 1.7 and 0.4, 0.9, 1.4,
#                1.9, and every pair within 2 spans 33.0 dB, for example
#                -16.0 to +17.0 (0.7 + 0.9 = 1.6); one more step gives 2.1.
#   2 dB grid:   -16 to +16 (0.7 + 0) and -14 to +18 (0 + 1.9) both span
#                32 dB, and -16 to +18 takes 2.6 dB, so the range is 32 dB.

@pytest.mark.parametrize("step, expected", [(0.5, 33.0), (2.0, 32.0)])
def test_square_law_range(step, expected):
    result, _ = composite_range(square_law_table(step))
    assert result.range_db == expected
    assert result.last_dbm - result.first_dbm == expected


def test_square_law_run_ends():
    # Ties go to the tighter spread: -16 to +16 spreads 0.7 dB about 0.35
    result, _ = composite_range(square_law_table(2.0))
    assert (result.first_dbm, result.last_dbm) == (-16.0, 16.0)
    assert result.intercept == pytest.approx(0.35, abs=1e-9)


def test_handover_units():
    _, readings = composite_range(square_law_table(2.0))
    chosen = {reading.dbm: reading.unit for reading in readings}
    assert chosen[-4.0] == 0 and chosen[-2.0] == 1
    assert chosen[4.0] == 1 and chosen[6.0] == 2
    assert chosen[24.0] == 2


def test_handover_row_order():
    table = square_law_table(2.0)
    shuffled = table[::-1]
    random.Random(7).shuffle(shuffled)
    assert fit.handover(table) == fit.handover(table[::-1]) \
        == fit.handover(shuffled)


def test_handover_units_in_both_orders():
    # Two units both below up: the lower unit wins whichever comes first
    forward = [(0, -10.0, 0.3), (1, -10.0, 0.05)]
    backward = forward[::-1]
    assert fit.handover(forward) == fit.handover(backward) == \
        [fit.Reading(-10.0, 0, 0.3)]

    # Every unit above up: the highest unit
    high = [(2, 20.0, 0.9), (0, 20.0, 1.2), (1, 20.0, 1.1)]
    assert fit.handover(high) == [fit.Reading(20.0, 2, 0.9)]


def test_handover_ignores_rf_off_and_catches_holes():
    table = [(0, -200.0, 0.001), (0, -10.0, 0.1), (0, -6.0, 0.25)]
    assert [reading.dbm for reading in fit.handover(table)] == [-10.0, -6.0]
    with pytest.raises(ValueError, match="no reading"):
        fit.handover([(0, -10.0, 0.1), (0, -6.0, 0.2), (1, -10.0, 0.01),
                      (1, -8.0, 0.02), (1, -6.0, 0.03), (0, -4.0, 0.7)])
    with pytest.raises(ValueError, match="twice"):
        fit.handover([(0, -10.0, 0.1), (0, -10.0, 0.1)])
    with pytest.raises(ValueError, match="NaN"):
        fit.handover([(0, -10.0, math.nan)])


# ----------------------------------------------------------------------------
# Referred response and conformance edge cases
# ----------------------------------------------------------------------------

def test_referred_db():
    assert fit.referred_db(0.1, 2, TAP_DB) == pytest.approx(6.0)
    assert fit.referred_db(0.5, 1, TAP_DB) == pytest.approx(
        8 - 10 * math.log10(2))
    values = fit.referred_db([0.0, -0.01, 1.0], [0, 1, 2], TAP_DB)
    assert values[0] == -math.inf and values[1] == -math.inf
    assert values[2] == pytest.approx(16.0)
    with pytest.raises(ValueError):
        fit.referred_db(math.nan, 0, TAP_DB)
    with pytest.raises(ValueError):
        fit.referred_db(0.1, 3, TAP_DB)


def test_conformance_slope_two_is_short():
    # A 20 log reading drifts 1 dB per dB off the line: 2 dB runs only
    dbm = np.arange(-20.0, 0.5, 0.5)
    result = fit.conformance(dbm, 2 * dbm)
    assert result.range_db == 2.0


def test_conformance_floor_breaks_run():
    dbm = np.array([-20.0, -18.0, -16.0, -14.0, -12.0])
    referred = np.array([-20.0, -18.0, -math.inf, -14.0, -12.0])
    result = fit.conformance(dbm, referred)
    assert (result.range_db, result.first_dbm) == (2.0, -20.0)


def test_conformance_bad_input_fails():
    with pytest.raises(ValueError, match="two"):
        fit.conformance([0.0], [0.0])
    with pytest.raises(ValueError, match="increase"):
        fit.conformance([0.0, 2.0, 2.0], [0.0, 2.0, 2.0])
    with pytest.raises(ValueError, match="increase"):
        fit.conformance([2.0, 0.0], [2.0, 0.0])
    with pytest.raises(ValueError, match="NaN"):
        fit.conformance([0.0, 2.0], [0.0, math.nan])
    with pytest.raises(ValueError, match="floor"):
        fit.conformance([0.0, 2.0], [-math.inf, -math.inf])


# ----------------------------------------------------------------------------
# Slope, worst case and full scale
# ----------------------------------------------------------------------------

def test_slope():
    assert fit.slope_db_per_db(-10, 0.1, -2, 0.1 * 10 ** 0.8) == \
        pytest.approx(1.0)
    assert fit.slope_db_per_db(-10, 0.1, -2, 0.1 * 10 ** 0.76) == \
        pytest.approx(0.95)
    with pytest.raises(ValueError):
        fit.slope_db_per_db(-10, 0.0, -2, 0.5)
    with pytest.raises(ValueError):
        fit.slope_db_per_db(-10, 0.1, -2, -0.5)
    with pytest.raises(ValueError):
        fit.slope_db_per_db(-10, 0.1, -10, 0.5)


@pytest.mark.parametrize("sense, expected", [("max", (9.5, "ss")),
                                             ("min", (3.25, "ff"))])
def test_worst_corner_both_orders(sense, expected):
    forward = {"tt": 6.0, "ss": 9.5, "ff": 3.25}
    backward = dict(reversed(list(forward.items())))
    assert fit.worst(forward, sense) == expected
    assert fit.worst(backward, sense) == expected


def test_worst_distance_both_orders():
    forward = {0: 1.0, 1: 0.93, 2: 1.05}
    backward = {2: 1.05, 1: 0.93, 0: 1.0}
    assert fit.worst(forward, "max", about=1.0) == (0.93, 1)
    assert fit.worst(backward, "max", about=1.0) == (0.93, 1)


def test_worst_bad_input_fails():
    with pytest.raises(ValueError):
        fit.worst({}, "max")
    with pytest.raises(ValueError):
        fit.worst({"tt": 1.0}, "largest")
    with pytest.raises(ValueError):
        fit.worst({"tt": 1.0, "ss": math.nan}, "max")


@pytest.mark.parametrize("unit", [0, 1, 2])
def test_full_scale(unit):
    table = square_law_table(0.5)

    # span of 1 V is reached at 8u dBm, below the clip
    result = fit.full_scale(table, unit, span=1.0)
    assert result.reached
    assert result.dbm == pytest.approx(TAP_DB[unit], abs=1e-9)

    # 2 V is never reached, and the clip leaves the line by 1 dB at 8u + 1.1
    result = fit.full_scale(table, unit, span=2.0)
    assert result.reached
    assert result.dbm == pytest.approx(TAP_DB[unit] + 1.1, abs=1e-9)


def test_full_scale_beyond_sweep():
    table = [row for row in square_law_table(0.5) if row[1] <= 14.0]
    result = fit.full_scale(table, 2, span=2.0)
    assert result == fit.FullScale(14.0, False)
