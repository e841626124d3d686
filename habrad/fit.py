# ============================================================================
# fit.py    Unit hand-over, conformance fit and slope
# ============================================================================

import math
from typing import NamedTuple

import numpy as np

from .sweep import OFF_BELOW

TOLERANCE = 1e-9    # dB, rounding allowance on the band edge


class Reading(NamedTuple):
    dbm: float
    unit: int
    response: float


class Conformance(NamedTuple):
    range_db: float
    first_dbm: float
    last_dbm: float
    intercept: float


class FullScale(NamedTuple):
    dbm: float
    reached: bool


def _number(name, value):
    value = float(value)
    if math.isnan(value):
        raise ValueError(f"{name} is NaN")
    return value


def _rows(table):
    rows = []
    for row in table:
        unit, dbm, response = int(row[0]), _number("dbm", row[1]), \
            _number("response", row[2])
        if dbm > OFF_BELOW:
            rows.append((unit, dbm, response))
    if not rows:
        raise ValueError("table holds no RF-on reading")
    seen = set()
    for unit, dbm, _ in rows:
        if (unit, dbm) in seen:
            raise ValueError(f"unit {unit} read twice at {dbm:g} dBm")
        seen.add((unit, dbm))
    return rows


# ----------------------------------------------------------------------------
# Hand-over
# ----------------------------------------------------------------------------

def handover(table, up=0.6):
    """Composite reading per input power from (unit, dbm, response) rows.

    Unit 0 is the most sensitive. At each power the lowest unit reading
    below up is taken, and the highest unit when none is. RF-off rows are
    ignored. A unit missing at a power inside its own swept span raises,
    because the choice would silently move to another unit.
    """
    rows = _rows(table)
    powers = sorted({dbm for _, dbm, _ in rows})
    by_unit = {}
    for unit, dbm, response in rows:
        by_unit.setdefault(unit, {})[dbm] = response
    for unit, readings in by_unit.items():
        low, high = min(readings), max(readings)
        holes = [p for p in powers if low < p < high and p not in readings]
        if holes:
            raise ValueError(f"unit {unit} has no reading at "
                             f"{', '.join(f'{p:g}' for p in holes)} dBm")

    composite = []
    for power in powers:
        present = sorted(unit for unit in by_unit if power in by_unit[unit])
        chosen = next((unit for unit in present
                       if by_unit[unit][power] < up), present[-1])
        composite.append(Reading(power, chosen, by_unit[chosen][power]))
    return composite


# ----------------------------------------------------------------------------
# Referred response and conformance
# ----------------------------------------------------------------------------

def referred_db(response, unit, tap_db):
    """Response in dB referred to the input through the nominal tap."""
    response = np.asarray(response, dtype=float)
    unit = np.asarray(unit, dtype=int)
    taps = np.asarray(tap_db, dtype=float)
    if np.any(np.isnan(response)) or np.any(np.isnan(taps)):
        raise ValueError("NaN response or tap attenuation")
    if np.any(unit < 0) or np.any(unit >= taps.size):
        raise ValueError(f"unit outside the {taps.size} tap attenuations")
    with np.errstate(divide="ignore", invalid="ignore"):
        level = np.where(response > 0, 10 * np.log10(response), -np.inf)
    result = level + taps[unit]
    return float(result) if result.ndim == 0 else result


def conformance(dbm, referred, band=1.0):
    """Longest run of steps within +-band of a slope-1 line.

    A run qualifies when the spread of referred - dbm is at most 2*band,
    and its intercept is the centre of that spread. The longest run in dB
    wins, then the tighter spread, then the lower power.
    """
    dbm = np.asarray(dbm, dtype=float)
    referred = np.asarray(referred, dtype=float)
    if dbm.ndim != 1 or dbm.shape != referred.shape:
        raise ValueError("dbm and referred must be 1-D and of equal length")
    if dbm.size < 2:
        raise ValueError("conformance needs at least two input powers")
    if np.any(np.isnan(dbm)) or np.any(np.isnan(referred)):
        raise ValueError("NaN in dbm or referred response")
    if np.any(np.diff(dbm) <= 0):
        raise ValueError("input powers must increase step by step")
    error = referred - dbm
    usable = np.isfinite(error)
    if not np.any(usable):
        raise ValueError("no referred response above the floor")

    best = None
    for first in range(dbm.size):
        if not usable[first]:
            continue
        low = high = error[first]
        for last in range(first, dbm.size):
            if not usable[last]:
                break
            low, high = min(low, error[last]), max(high, error[last])
            if high - low > 2 * band + TOLERANCE:
                break
            rank = (dbm[last] - dbm[first], -(high - low), -dbm[first])
            if best is None or rank > best[0]:
                best = (rank, first, last, (high + low) / 2)
    _, first, last, intercept = best
    return Conformance(float(dbm[last] - dbm[first]), float(dbm[first]),
                       float(dbm[last]), float(intercept))


# ----------------------------------------------------------------------------
# Slope, worst case and full scale
# ----------------------------------------------------------------------------

def slope_db_per_db(dbm_low, response_low, dbm_high, response_high):
    values = [_number(name, value) for name, value in
              (("dbm_low", dbm_low), ("response_low", response_low),
               ("dbm_high", dbm_high), ("response_high", response_high))]
    dbm_low, response_low, dbm_high, response_high = values
    if response_low <= 0 or response_high <= 0:
        raise ValueError(f"non-positive response ({response_low:g}, "
                         f"{response_high:g} V) has no slope in dB")
    if dbm_high == dbm_low:
        raise ValueError("slope needs two different input powers")
    return 10 * math.log10(response_high / response_low) / (dbm_high - dbm_low)


def worst(values, sense, about=None):
    """Worst entry of a {key: value} mapping as (value, key).

    sense is 'max' or 'min'. With about, entries rank by their distance from
    it and sense must be 'max'. Equal entries resolve to the lowest key, so
    the answer never depends on the order of the mapping.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if about is not None and sense != "max":
        raise ValueError("distance from a target ranks by 'max' only")
    items = list(dict(values).items())
    if not items:
        raise ValueError("no values to rank")
    for key, value in items:
        if math.isnan(float(value)):
            raise ValueError(f"value for {key!r} is NaN")

    def rank(item):
        value = float(item[1])
        if about is not None:
            value = abs(value - about)
        return value if sense == "max" else -value

    top = max(rank(item) for item in items)
    key = min((item[0] for item in items if rank(item) == top), key=str)
    return float(dict(items)[key]), key


def full_scale(table, unit, span=1.0, band=1.0):
    """Input power at which a unit reaches full scale.

    The unit's line has slope 1 and the median intercept of its own longest
    conforming run. Full scale is the lower of the power where the response
    reaches span volts and the power where it leaves the line by band dB,
    each interpolated between readings. When neither happens up to the last
    reading, that reading is returned with reached False, as a lower bound.
    """
    rows = sorted((dbm, response) for row_unit, dbm, response in _rows(table)
                  if row_unit == unit)
    if len(rows) < 2:
        raise ValueError(f"unit {unit} has fewer than two RF-on readings")
    if not span > 0:
        raise ValueError(f"span must be positive, got {span}")
    dbm = np.array([row[0] for row in rows])
    response = np.array([row[1] for row in rows])
    level = referred_db(response, np.zeros(dbm.size, dtype=int), [0.0])
    fit = conformance(dbm, level, band)
    first = int(np.searchsorted(dbm, fit.first_dbm))
    last = int(np.searchsorted(dbm, fit.last_dbm))
    error = level - dbm
    intercept = float(np.median(error[first:last + 1]))
    middle = (first + last) // 2
    candidates = []

    # span crossing
    target = 10 * math.log10(span)
    above = np.nonzero(level >= target)[0]
    if above.size:
        k = int(above[0])
        if k == 0:
            raise ValueError(f"unit {unit} is at full scale at the lowest "
                             f"power ({dbm[0]:g} dBm)")
        candidates.append(_cross(dbm, level, k, target))

    # departure from the line
    for k in range(middle + 1, dbm.size):
        if abs(error[k] - intercept) > band + TOLERANCE:
            edge = intercept - band if error[k] < intercept else \
                intercept + band
            candidates.append(_cross(dbm, error, k, edge))
            break

    if candidates:
        return FullScale(float(min(candidates)), True)
    return FullScale(float(dbm[-1]), False)


def _cross(dbm, values, k, target):
    if not np.isfinite(values[k - 1]) or not np.isfinite(values[k]):
        return float(dbm[k])
    fraction = (target - values[k - 1]) / (values[k] - values[k - 1])
    return float(dbm[k - 1] + fraction * (dbm[k] - dbm[k - 1]))
