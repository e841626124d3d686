# ============================================================================
# sweep.py    Staircase transient to steady-response table
# ============================================================================

from typing import NamedTuple

import numpy as np
from scipy.integrate import trapezoid

OFF_DBM   = -200.0     # bench level for RF off
OFF_BELOW = -150.0     # any level below this counts as RF off
LEVEL_TOL = 1e-3       # dB, and MHz on extra bench nodes


class Step(NamedTuple):
    unit: int
    dbm: float
    response: float
    start: float
    end: float
    extra: dict

    @property
    def rf_on(self):
        return self.dbm > OFF_BELOW


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def unit_of(sel1, sel0):
    # A select code of 3 reaches unit 2, as on the pins
    return min(2 * int(sel1) + int(sel0), 2)


def steps(time, dbm, sel1, sel0, vout, vzero, vdd, settle=0.6,
          minimum=200e-9, edge=2e-9, extra=None):
    """Steady response of every flat step of the bench staircase.

    A step is a run of samples over which dbm (and every extra bench node)
    stays within LEVEL_TOL and sel1, sel0 keep their logic states. Runs no
    longer than edge are transitions (ramp samples, one select bit switching
    ahead of the other) and carry no step. A run longer than edge but shorter
    than minimum raises. The response is the time average of vout - vzero
    over the last (1 - settle) of the step, by the trapezoidal rule.
    """
    time = _finite("time", time)
    arrays = {name: _finite(name, values) for name, values in
              (("dbm", dbm), ("sel1", sel1), ("sel0", sel0),
               ("vout", vout), ("vzero", vzero))}
    extra = {name: _finite(name, values)
             for name, values in (extra or {}).items()}
    for name, values in list(arrays.items()) + list(extra.items()):
        if values.size != time.size:
            raise ValueError(f"{name} has {values.size} points, "
                             f"time has {time.size}")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must rise through at least two points")
    if not 0 <= settle < 1:
        raise ValueError(f"settle must lie in [0, 1), got {settle}")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if not 0 <= edge < minimum:
        raise ValueError("edge must lie below minimum")

    # logic states and runs
    high1 = arrays["sel1"] > vdd / 2
    high0 = arrays["sel0"] > vdd / 2
    level = arrays["dbm"]
    response = arrays["vout"] - arrays["vzero"]
    bounds = []
    first = 0
    for k in range(1, time.size + 1):
        if k < time.size and high1[k] == high1[first] \
                and high0[k] == high0[first] \
                and abs(level[k] - level[first]) <= LEVEL_TOL \
                and all(abs(values[k] - values[first]) <= LEVEL_TOL
                        for values in extra.values()):
            continue
        bounds.append((first, k - 1))
        first = k

    table = []
    for first, last in bounds:
        length = time[last] - time[first]
        if length <= edge:
            continue
        if length < minimum:
            raise ValueError(
                f"step at {time[first]:.6g} s lasts {length:.6g} s, "
                f"below the {minimum:.6g} s minimum")
        start = time[first] + settle * length
        end = time[last]
        table.append(Step(
            unit=unit_of(high1[first], high0[first]),
            dbm=round(float(np.median(level[first:last + 1])), 6),
            response=window_mean(time[first:last + 1],
                                 response[first:last + 1], start, end),
            start=float(start),
            end=float(end),
            extra={name: round(float(np.median(values[first:last + 1])), 6)
                   for name, values in extra.items()}))
    if not table:
        raise ValueError("no flat step found in the staircase")
    return table


def window_mean(time, values, start, end):
    """Trapezoidal time average of values over [start, end]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not end > start:
        raise ValueError(f"empty window [{start:.6g}, {end:.6g}] s")
    if start < time[0] or end > time[-1]:
        raise ValueError(f"window [{start:.6g}, {end:.6g}] s lies outside "
                         f"the samples [{time[0]:.6g}, {time[-1]:.6g}] s")
    inside = (time > start) & (time < end)
    if not np.any(inside):
        raise ValueError(f"window [{start:.6g}, {end:.6g}] s holds no sample")
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    if not np.all(np.isfinite(samples)):
        raise ValueError("window holds NaN or infinite values")
    return float(trapezoid(samples, grid) / (end - start))
