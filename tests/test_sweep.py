# ============================================================================
# test_sweep.py    Staircase segmentation and window averages
# ============================================================================

import numpy as np
import pytest

from habrad import sweep

VDD = 1.8
US = 1e-6


def staircase(levels, dwell=1 * US, ramp=1e-9, vdd=VDD, seed=3):
    """Bench waveforms for [(unit, dbm, offset, slope)] steps.

    Within each step VOUT - VZERO is offset + slope * (t - step start), so
    the mean over any window is known exactly. Time points are uneven, and
    dbm and the select lines ramp over ramp seconds between steps.
    """
    generator = np.random.default_rng(seed)
    time, dbm, sel1, sel0, vout = [], [], [], [], []
    start = 0.0
    previous = None
    for unit, level, offset, slope in levels:
        if previous is not None:
            for fraction in (0.25, 0.5, 0.75):
                time.append(start + fraction * ramp)
                dbm.append(previous[1] + fraction * (level - previous[1]))
                sel1.append(vdd * (previous[0] >> 1 & 1))
                sel0.append(vdd * fraction * (unit & 1) +
                            vdd * (1 - fraction) * (previous[0] & 1))
                vout.append(0.4 + previous[2])
            start += ramp
        grid = np.sort(np.concatenate((
            [0.0, dwell], generator.uniform(0, dwell, 40))))
        for moment in grid:
            time.append(start + moment)
            dbm.append(level)
            sel1.append(vdd * (unit >> 1 & 1))
            sel0.append(vdd * (unit & 1))
            vout.append(0.4 + offset + slope * moment)
        start += dwell
        previous = (unit, level, offset, slope)
    time = np.array(time)
    return (time, np.array(dbm), np.array(sel1), np.array(sel0),
            np.array(vout), np.full(time.size, 0.4))


LEVELS = [(0, -200, 0.002, 0.0),
          (0, -10, 0.100, 2e4),
          (1, -8, 0.020, -1e4),
          (2, 4, 0.300, 5e4),
          (3, 6, 0.350, 0.0)]


def test_steps_known_means():
    table = sweep.steps(*staircase(LEVELS), VDD, settle=0.6)
    assert len(table) == len(LEVELS)
    for step, (unit, level, offset, slope) in zip(table, LEVELS):
        assert step.unit == min(unit, 2)
        assert step.dbm == level
        assert step.end - step.start == pytest.approx(0.4 * US, rel=1e-9)

        # window is the last 40 % of each step, so its mean sits at 0.8 us
        assert step.response == pytest.approx(offset + slope * 0.8 * US,
                                              rel=1e-9, abs=1e-12)
    assert not table[0].rf_on and table[1].rf_on


def test_settle_moves_window():
    table = sweep.steps(*staircase(LEVELS), VDD, settle=0.2)
    unit, level, offset, slope = LEVELS[1]
    assert table[1].response == pytest.approx(offset + slope * 0.6 * US,
                                              rel=1e-9)


def test_threshold_follows_vdd():
    # 1.8 V select lines read low against a 5 V supply
    arrays = staircase(LEVELS)
    table = sweep.steps(*arrays, 5.0)
    assert {step.unit for step in table} == {0}


def test_extra_node_splits_steps():
    time, dbm, sel1, sel0, vout, vzero = staircase([(0, -6, 0.1, 0.0)] * 2)
    mhz = np.where(time < 1.0005 * US, 500.0, 2500.0)
    table = sweep.steps(time, dbm, sel1, sel0, vout, vzero, VDD,
                        extra={"mhz": mhz})
    assert [step.extra["mhz"] for step in table] == [500.0, 2500.0]


def test_short_step_fails():
    arrays = staircase(LEVELS[:2] + [(1, -4, 0.1, 0.0)] + LEVELS[2:])
    time = arrays[0]
    short = sweep.steps(*arrays, VDD, minimum=0.5 * US)
    assert len(short) == 6
    squeezed = list(arrays)
    squeezed[0] = np.where(time > 2 * US, 2 * US + (time - 2 * US) * 0.1,
                           time)
    with pytest.raises(ValueError, match="minimum"):
        sweep.steps(*squeezed, VDD, minimum=0.5 * US)


@pytest.mark.parametrize("index", [0, 1, 4, 5])
def test_nan_fails(index):
    arrays = list(staircase(LEVELS))
    arrays[index] = arrays[index].copy()
    arrays[index][17] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        sweep.steps(*arrays, VDD)


def test_bad_inputs_fail():
    arrays = list(staircase(LEVELS))
    with pytest.raises(ValueError):
        sweep.steps(arrays[0][::-1], *arrays[1:], VDD)
    with pytest.raises(ValueError):
        sweep.steps(arrays[0], arrays[1][:-1], *arrays[2:], VDD)
    with pytest.raises(ValueError):
        sweep.steps(*[array[:0] for array in arrays], VDD)
    with pytest.raises(ValueError):
        sweep.steps(*arrays, VDD, settle=1.0)


def test_empty_window_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="empty"):
        sweep.window_mean(time, time, 1.5, 1.5)
    with pytest.raises(ValueError, match="no sample"):
        sweep.window_mean(time, time, 1.2, 1.8)
    assert sweep.window_mean(time, time, 0.5, 2.0) == pytest.approx(1.25)
