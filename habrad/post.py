# ============================================================================
# post.py    Bench figures from ngspice raw files
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import fit, raw, sparams, sweep

UNITS = (0, 1, 2)


class BenchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Run folder and vectors
# ----------------------------------------------------------------------------

def run_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def supply(data):
    if data.has("v(vdd)"):
        return float(np.median(data.vector("v(vdd)")))
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise BenchError(f"{data.path}: no v(vdd) vector and SIGNOFF_VDD "
                         "is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def constant(data, name):
    values = data.vector(name)
    if np.ptp(values) > 1e-6:
        raise BenchError(f"{data.path}: bench node {name} is not constant")
    return float(np.median(values))


def staircase(data, extra=(), **options):
    options.setdefault("minimum", 120e-9)
    return sweep.steps(
        data.scale, data.vector("v(dbm)"), data.vector("v(sel1)"),
        data.vector("v(sel0)"), data.vector("v(vout)"),
        data.vector("v(vzero)"), supply(data),
        extra={name: data.vector(f"v({name})") for name in extra}, **options)


def rf_on(table):
    return [step for step in table if step.rf_on]


def by_unit(table, units=UNITS):
    groups = {unit: [] for unit in units}
    for step in table:
        if step.unit not in groups:
            raise BenchError(f"unexpected unit {step.unit}")
        groups[step.unit].append(step)
    missing = [unit for unit, steps in groups.items() if not steps]
    if missing:
        raise BenchError(f"no RF-on step for unit "
                         f"{', '.join(map(str, missing))}")
    return groups


def level_db(response, what):
    if not response > 0:
        raise BenchError(f"{what}: response {response:.4g} V is not positive")
    return 10 * math.log10(response)


def spread_db(levels):
    return max(levels) - min(levels)


# ----------------------------------------------------------------------------
# Range bench
# ----------------------------------------------------------------------------

def taps(data, default):
    names = [f"v(tap{unit}_db)" for unit in UNITS]
    present = [name for name in names if data.has(name)]
    if not present:
        return list(default)
    if len(present) != len(names):
        raise BenchError(f"{data.path}: only {', '.join(present)} of the "
                         "tap attenuation nodes are saved")
    return [constant(data, name) for name in names]


def range_figures(folder, tap_default, up=0.6, band=1.0, span=1.0):
    data = raw.read(folder / "range.raw")
    tap_db = taps(data, tap_default)
    table = rf_on(staircase(data))
    by_unit(table)
    composite = fit.handover(table, up)
    dbm = np.array([reading.dbm for reading in composite])
    units = np.array([reading.unit for reading in composite])
    responses = np.array([reading.response for reading in composite])
    referred = fit.referred_db(responses, units, tap_db)
    result = fit.conformance(dbm, referred, band)

    figures = {"range_db": result.range_db}
    margins, notes = range_margins(dbm, referred, result, band)
    figures.update(margins)
    for unit in UNITS:
        scale = fit.full_scale(table, unit, span, band)
        figures[f"fullscale{unit}_dbm"] = scale.dbm
        if not scale.reached:
            notes.append(f"unit {unit} is still on its line at "
                         f"{scale.dbm:g} dBm, so fullscale{unit}_dbm is "
                         "a lower bound")

    write_range_csv(folder / "range.csv", composite, referred)
    plot_range(folder / "range.png", dbm, referred, units, result, band)
    return figures, notes


def range_margins(dbm, referred, result, band=1.0):
    """Margins of a conformance run at its first and last points.

    The margin is how far inside +-band of the fitted line the error sits
    at an end point. The miss is how far outside the band the next swept
    point lies with the line held, and the reach is the input distance past
    the end point at which the error, interpolated between the two points,
    meets the band edge. An end at the edge of the sweep, or whose next
    point reads no response, has no miss or reach and gets a note.
    """
    dbm = np.asarray(dbm, dtype=float)
    referred = np.asarray(referred, dtype=float)
    if dbm.ndim != 1 or dbm.shape != referred.shape or dbm.size < 2:
        raise BenchError("dbm and referred must be 1-D, of equal length "
                         "and hold two points or more")
    if not band > 0:
        raise BenchError(f"band must be positive, got {band}")
    if np.any(np.isnan(dbm)) or np.any(np.isnan(referred)) or \
            not math.isfinite(result.intercept):
        raise BenchError("NaN in dbm, referred response or intercept")
    if np.any(np.diff(dbm) <= 0):
        raise BenchError("input powers must increase step by step")
    ends = []
    for name, value in (("first", result.first_dbm),
                        ("last", result.last_dbm)):
        found = np.nonzero(dbm == value)[0]
        if found.size != 1:
            raise BenchError(f"range {name} point {value:g} dBm is not "
                             "a swept power")
        ends.append(int(found[0]))
    first, last = ends
    if first > last or result.range_db != dbm[last] - dbm[first]:
        raise BenchError("range ends do not match its span")
    error = referred - dbm - result.intercept

    figures = {"first_dbm": float(dbm[first]), "last_dbm": float(dbm[last])}
    notes = []
    for side, end in (("first", first), ("last", last)):
        if not abs(error[end]) <= band + fit.TOLERANCE:
            raise BenchError(f"range {side} point at {dbm[end]:g} dBm lies "
                             "outside its own band")
        figures[f"{side}_margin_db"] = band - abs(float(error[end]))

    for side, end, step, edge in (("below", first, -1, "lowest"),
                                  ("above", last, 1, "highest")):
        beyond = end + step
        if not 0 <= beyond < dbm.size:
            notes.append(f"the range ends at the sweep's {edge} power "
                         f"({dbm[end]:g} dBm), so {side}_miss_db and "
                         f"{side}_reach_db are not given")
            continue
        if not np.isfinite(error[beyond]):
            notes.append(f"{dbm[beyond]:g} dBm reads no response, so "
                         f"{side}_miss_db and {side}_reach_db are not given")
            continue
        miss = abs(float(error[beyond])) - band
        if not miss > fit.TOLERANCE:
            raise BenchError(f"{dbm[beyond]:g} dBm lies inside the band, so "
                             "the run is not the longest")
        limit = math.copysign(band, error[beyond])
        fraction = (limit - error[end]) / (error[beyond] - error[end])
        figures[f"{side}_miss_db"] = miss
        figures[f"{side}_reach_db"] = float(
            fraction * abs(dbm[beyond] - dbm[end]))
    return figures, notes


def write_range_csv(path, composite, referred):
    lines = ["dbm,unit,response,referred"]
    for reading, level in zip(composite, referred):
        lines.append(f"{reading.dbm:.6g},{reading.unit},"
                     f"{reading.response:.9g},{level:.6f}")
    path.write_text("\n".join(lines) + "\n")


def plot_range(path, dbm, referred, units, result, band):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True,
                                            figsize=(6, 5))
    line = dbm + result.intercept
    for unit in UNITS:
        chosen = units == unit
        top.plot(dbm[chosen], referred[chosen], "o", ms=3,
                 label=f"unit {unit}")
        bottom.plot(dbm[chosen], (referred - line)[chosen], "o", ms=3)
    top.plot(dbm, line, "k-", lw=0.8, label="slope-1 line")
    top.set_ylabel("referred response (dB)")
    top.legend(fontsize=8)
    for edge in (-band, band):
        bottom.axhline(edge, color="k", ls="--", lw=0.8)
    bottom.axvspan(result.first_dbm, result.last_dbm, alpha=0.15)
    bottom.set_ylim(-4 * band, 4 * band)
    bottom.set_xlabel("input power (dBm)")
    bottom.set_ylabel("error (dB)")
    top.set_title(f"range {result.range_db:.1f} dB")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Detect bench
# ----------------------------------------------------------------------------

def detect_figures(folder):
    data = raw.read(folder / "detect.raw")
    groups = by_unit(rf_on(staircase(data)))
    slopes = {}
    for unit, steps in groups.items():
        if len(steps) != 2 or steps[0].dbm == steps[1].dbm:
            raise BenchError(f"unit {unit} has {len(steps)} RF-on steps, "
                             "needs two levels")
        low, high = sorted(steps, key=lambda step: step.dbm)
        slopes[unit] = fit.slope_db_per_db(low.dbm, low.response,
                                           high.dbm, high.response)
    value, _ = fit.worst(slopes, "max", about=1.0)
    figures = {"slope_db_per_db": value}
    figures.update({f"slope{unit}": slopes[unit] for unit in UNITS})
    return figures, []


# ----------------------------------------------------------------------------
# S11 bench
# ----------------------------------------------------------------------------

S11_NAME = re.compile(r"s11_(\d+(?:p\d+)?)(?:_(\w+))?\.raw")


def s11_cases(folder):
    files = sorted(folder.glob("s11_*.raw"))
    single = folder / "s11.raw"
    if files and single.exists():
        raise BenchError(f"{folder} holds both s11.raw and s11_*.raw")
    cases = []
    for path in files:
        match = S11_NAME.fullmatch(path.name)
        if not match:
            raise BenchError(f"{path.name}: expected s11_<MHz>.raw "
                             "(e.g. s11_2500.raw)")
        data = raw.read(path)
        cases.append((path.name, float(match.group(1).replace("p", ".")),
                      data.plot))
    if single.exists():
        data = raw.read(single)
        for index, plot in enumerate(data.plots):
            if not plot.has("v(mhz)"):
                raise BenchError(f"{single.name}: plot {index} has no v(mhz)")
            values = plot.vector("v(mhz)")
            if np.ptp(values) > 1e-6:
                raise BenchError(f"{single.name}: plot {index} v(mhz) moves")
            cases.append((f"{single.name} plot {index}",
                          float(np.median(values)), plot))
    if not cases:
        raise BenchError(f"{folder}: no s11_<MHz>.raw or s11.raw")
    return cases


def s11_figures(folder, periods):
    results = {}
    for label, mhz, plot in s11_cases(folder):
        try:
            result = sparams.reflection(plot.scale, plot.vector("v(rfin)"),
                                        plot.vector("i(vport)"), mhz * 1e6,
                                        periods)
        except ValueError as error:
            raise BenchError(f"{label}: {error}") from error
        results[label] = (result.s11_db, mhz)
    worst_db, label = fit.worst({key: value[0] for key, value in
                                 results.items()}, "max")
    return {"s11_db": worst_db, "s11_worst_mhz": results[label][1]}, []


# ----------------------------------------------------------------------------
# Flatness bench
# ----------------------------------------------------------------------------

def flat_figures(folder):
    """Worst change over frequency, and how far the first frequency moved.

    Each unit reads its first frequency again at the end. The two readings
    must agree, or the gate had not settled before the first read.
    """
    data = raw.read(folder / "flat.raw")
    table = staircase(data, extra=("mhz",))
    responses = {unit: {} for unit in UNITS}
    repeats = {}
    for index, step in enumerate(table):
        if not step.rf_on:
            continue
        if step.unit not in responses:
            raise BenchError(f"unexpected unit {step.unit}")
        dark = next((earlier for earlier in reversed(table[:index])
                     if not earlier.rf_on and earlier.unit == step.unit),
                    None)
        if dark is None:
            raise BenchError(f"unit {step.unit} at {step.extra['mhz']:g} MHz "
                             "has no RF-off step before it")
        mhz = step.extra["mhz"]
        level = level_db(step.response - dark.response,
                         f"unit {step.unit} at {mhz:g} MHz")
        levels = responses[step.unit]
        if mhz in levels:
            if step.unit in repeats or mhz != next(iter(levels)):
                raise BenchError(f"unit {step.unit} read twice at {mhz:g} MHz")
            repeats[step.unit] = abs(level - levels[mhz])
            continue
        levels[mhz] = level

    changes = {}
    for unit, levels in responses.items():
        if len(levels) < 2:
            raise BenchError(f"unit {unit} has {len(levels)} frequencies, "
                             "needs two or more")
        if unit not in repeats:
            raise BenchError(f"unit {unit} never reads its first frequency "
                             "again")
        changes[unit] = spread_db(levels.values())
    value, _ = fit.worst(changes, "max")
    repeat, _ = fit.worst(repeats, "max")
    return {"change_db": value, "repeat_db": repeat}, []


# ----------------------------------------------------------------------------
# Drift bench
# ----------------------------------------------------------------------------

DRIFT_NAME = re.compile(r"drift_(m?)(\d+(?:p\d+)?)\.raw")


def drift_cases(folder):
    files = sorted(folder.glob("drift_*.raw"))
    single = folder / "drift.raw"
    if files and single.exists():
        raise BenchError(f"{folder} holds both drift.raw and drift_*.raw")
    cases = []
    for path in files:
        match = DRIFT_NAME.fullmatch(path.name)
        if not match:
            raise BenchError(f"{path.name}: expected drift_<T>.raw "
                             "(e.g. drift_m40.raw)")
        sign = -1 if match.group(1) else 1
        temperature = sign * float(match.group(2).replace("p", "."))
        cases.append((f"{temperature:g} C", raw.read(path)))
    if single.exists():
        for index, plot in enumerate(raw.read(single).plots):
            cases.append((f"plot {index}", plot))
    if len(cases) < 2:
        raise BenchError(f"{folder}: drift needs two or more temperatures, "
                         f"found {len(cases)}")
    return cases


def drift_figures(folder):
    levels = {unit: {} for unit in UNITS}
    powers = {unit: set() for unit in UNITS}
    for label, data in drift_cases(folder):
        for unit, steps in by_unit(rf_on(staircase(data))).items():
            if len(steps) != 1:
                raise BenchError(f"{label}: unit {unit} has {len(steps)} "
                                 "RF-on steps, needs one")
            powers[unit].add(steps[0].dbm)
            levels[unit][label] = level_db(steps[0].response,
                                           f"{label}, unit {unit}")
    for unit, seen in powers.items():
        if len(seen) != 1:
            raise BenchError(f"unit {unit} is driven at different powers "
                             "across temperatures")
    changes = {unit: spread_db(values.values())
               for unit, values in levels.items()}
    value, _ = fit.worst(changes, "max")
    return {"change_db": value}, []


# ----------------------------------------------------------------------------
# Script entry
# ----------------------------------------------------------------------------

def main(figures, *args):
    try:
        values, notes = figures(run_folder(), *args)
    except (ValueError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"{Path(sys.argv[0]).name}: note: {note}", file=sys.stderr)
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"{Path(sys.argv[0]).name}: {name} is {value}",
                  file=sys.stderr)
            return 1
        print(f"{name} = {float(value)!r}")
    return 0
