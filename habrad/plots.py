# ============================================================================
# plots.py    Datasheet plots and characteristics table
# ============================================================================

import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import fit, raw, sweep

ROOT = Path(__file__).resolve().parent.parent
UNITS = (0, 1, 2)
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
MARKERS = ("o", "s", "^", "v", "D")
STYLES = ("-", "--", ":", "-.")
SIZE = (6, 4)
DPI = 80
FOOT = 6                        # footnote font size, pt

PLOTS = ("block", "transfer", "flat", "s11", "cal", "mismatch")


class PlotError(ValueError):
    pass


# ============================================================================
# Inputs
# ============================================================================

def read_table(path, columns, text=(), allow_infinite=()):
    """Rows of a CSV file as dicts of floats for the named columns.

    Columns named in text are kept as strings. A missing file, a missing
    column, an unreadable number or a NaN raises PlotError. Infinite values
    pass only in the columns of allow_infinite.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [name for name in (*columns, *text) if name not in header]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)} "
                            f"(has {', '.join(header) or 'nothing'})")
        rows = []
        for line, row in enumerate(reader, start=2):
            values = {name: (row.get(name) or "").strip() for name in text}
            for name in columns:
                field = (row.get(name) or "").strip()
                try:
                    value = float(field)
                except ValueError:
                    raise PlotError(f"{path} line {line}: {name} is not a "
                                    f"number: {field!r}") from None
                if math.isnan(value) or (math.isinf(value)
                                         and name not in allow_infinite):
                    raise PlotError(f"{path} line {line}: {name} is {field}")
                values[name] = value
            rows.append(values)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return rows


def corners(run, bench):
    """Corner folders of one bench in a run, samples left out."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder (bench {bench} not run)")
    names = [path.name for path in folder.iterdir()
             if path.is_dir() and "_sample_" not in path.name]
    if not names:
        raise PlotError(f"{folder}: no corner folder")
    known = [name for name in CORNER_ORDER if name in names]
    return known + sorted(set(names) - set(known))


def corner_of(where):
    match = re.match(r"[A-Za-z0-9_]+", where)
    if not match:
        raise PlotError(f"unreadable place {where!r}")
    return match.group(0)


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in ("row", "where", "value", "unit")
                   if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        values = {}
        for line, row in enumerate(reader, start=2):
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path} line {line}: value is not a number: "
                                f"{row['value']!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path} line {line}: value is {row['value']}")
            values.setdefault(row["row"], []).append(
                (row["where"], value, row["unit"]))
    if not values:
        raise PlotError(f"{path}: no data rows")
    return values


def check_inputs(run):
    """Files hashed by signoff for the run that differ in this tree."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the files of the run "
                        "cannot be checked (name its commit with --foreign "
                        "--commit)")
    inputs = json.loads(path.read_text()).get("inputs", {})
    changed = []
    for name, digest in sorted(inputs.items()):
        # build/ is remade from the sources, and the GDS carries a time
        # stamp, so only the sources are compared
        if Path(name).parts[0] == "build":
            continue
        local = ROOT / name
        if not local.is_file() or \
                hashlib.sha256(local.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# ============================================================================
# Figure frame
# ============================================================================

class Stamp:
    """Command, run and commit printed under every plot."""

    def __init__(self, command, run, commit):
        self.command = command
        self.run = run
        self.commit = commit

    def text(self, what, commit=None):
        return (f"{self.command} ({self.run}), {what}; commit "
                f"{commit or self.commit}; generated by make plots")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def finish(figure, path, title, note):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, note, fontsize=FOOT, ha="left", va="bottom",
                wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 0.97))
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    return path


# ============================================================================
# Transfer curve and error
# ============================================================================

def plot_transfer(run, out, stamp):
    names = corners(run, "range")
    curves = {}
    for corner in names:
        path = Path(run) / "spec" / "range" / corner / "range.csv"
        rows = read_table(path, ("dbm", "unit", "response", "referred"),
                          allow_infinite=("referred",))
        dbm = np.array([row["dbm"] for row in rows])
        unit = np.array([int(row["unit"]) for row in rows])
        referred = np.array([row["referred"] for row in rows])
        if np.any(~np.isin(unit, UNITS)):
            raise PlotError(f"{path}: unit outside {UNITS}")
        try:
            result = fit.conformance(dbm, referred)
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
        curves[corner] = (dbm, unit, referred, result)

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for index, (corner, (dbm, unit, referred, result)) in \
            enumerate(curves.items()):
        marker = MARKERS[index % len(MARKERS)]
        shown = np.isfinite(referred)
        error = referred - dbm - result.intercept
        for number in UNITS:
            chosen = shown & (unit == number)
            label = f"unit {number}" if index == 0 else None
            top.plot(dbm[chosen], referred[chosen], marker, ms=3,
                     color=f"C{number}", mfc="none" if index else None,
                     label=label)
            bottom.plot(dbm[chosen], error[chosen], marker, ms=3,
                        color=f"C{number}", mfc="none" if index else None)
        bottom.plot([], [], marker, color="k", ms=3,
                    mfc="none" if index else None,
                    label=f"{corner} ({result.range_db:g} dB)")
    for edge in (-1, 1):
        bottom.axhline(edge, color="k", ls="--", lw=0.7)
    bottom.set_ylim(-4, 4)
    top.set_ylabel("referred (dB)", fontsize=8)
    bottom.set_ylabel("error (dB)", fontsize=8)
    bottom.set_xlabel("input power (dBm)", fontsize=8)
    top.legend(fontsize=6, loc="upper left")
    bottom.legend(fontsize=6, loc="lower right", ncol=len(curves))
    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    note = stamp.text(f"bench range, corners {', '.join(curves)}")
    return finish(figure, Path(out) / "transfer.png",
                  "Calibrated response at 1 GHz, referred by nominal taps",
                  note)


# ============================================================================
# Response against frequency
# ============================================================================

def flat_levels(path):
    """Unit response in dB (RF on minus the RF-off step before it) by MHz."""
    try:
        data = raw.read(path)
        vdd = float(np.median(data.vector("v(vdd)")))
        table = sweep.steps(data.scale, data.vector("v(dbm)"),
                            data.vector("v(sel1)"), data.vector("v(sel0)"),
                            data.vector("v(vout)"), data.vector("v(vzero)"),
                            vdd, minimum=120e-9,
                            extra={"mhz": data.vector("v(mhz)")})
    except (ValueError, OSError) as error:
        raise PlotError(f"{path}: {error}") from None
    levels = {unit: {} for unit in UNITS}
    dark = {}
    for step in table:
        if not step.rf_on:
            dark[step.unit] = step.response
            continue
        if step.unit not in dark:
            raise PlotError(f"{path}: unit {step.unit} has no RF-off step "
                            "before its first reading")
        difference = step.response - dark[step.unit]
        if not difference > 0:
            raise PlotError(f"{path}: unit {step.unit} reads {difference:.4g} V "
                            f"at {step.extra['mhz']:g} MHz")
        # the repeat of the first frequency is the post script's settling
        # check, so the plot keeps the first reading
        levels[step.unit].setdefault(step.extra["mhz"],
                                     10 * math.log10(difference))
    empty = [unit for unit, found in levels.items() if len(found) < 2]
    if empty:
        raise PlotError(f"{path}: unit {', '.join(map(str, empty))} has "
                        "fewer than two frequencies")
    return levels


def plot_flat(run, out, stamp):
    names = corners(run, "flat")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(names):
        levels = flat_levels(Path(run) / "spec" / "flat" / corner / "flat.raw")
        style = STYLES[index % len(STYLES)]
        for unit in UNITS:
            mhz = sorted(levels[unit])
            change = [levels[unit][f] - levels[unit][mhz[0]] for f in mhz]
            axes.plot(np.array(mhz) / 1e3, change, style,
                      marker=MARKERS[index % len(MARKERS)], ms=3,
                      color=f"C{unit}",
                      label=f"unit {unit}, {corner}")
    axes.set_xlabel("frequency (GHz)", fontsize=8)
    axes.set_ylabel("change from lowest frequency (dB)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=len(names))
    note = stamp.text(f"bench flat, corners {', '.join(names)}; inputs "
                      "-14, -6 and +2 dBm for units 0, 1 and 2")
    return finish(figure, Path(out) / "flat.png",
                  "Response against frequency at mid-range", note)


# ============================================================================
# Input reflection
# ============================================================================

def plot_s11(run, out, stamp):
    names = corners(run, "s11")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(names):
        path = Path(run) / "spec" / "s11" / corner / "s11.csv"
        if not path.is_file():
            raise PlotError(f"{path}: no such file (the s11 post script of "
                            "this run wrote no CSV)")
        rows = read_table(path, ("mhz", "s11_db"), text=("selection",))
        selections = [row["selection"] for row in rows]
        for number, selection in enumerate(sorted(set(selections))):
            chosen = sorted((row["mhz"], row["s11_db"])
                            for row, name in zip(rows, selections)
                            if name == selection)
            mhz, s11 = zip(*chosen)
            axes.plot(np.array(mhz) / 1e3, s11, STYLES[number % len(STYLES)],
                      marker=MARKERS[index % len(MARKERS)], ms=3,
                      color=f"C{index}",
                      label=f"{corner}, {selection}" if selection
                      else corner)
    axes.axhline(-10, color="k", ls="--", lw=0.7)
    axes.set_xlabel("frequency (GHz)", fontsize=8)
    axes.set_ylabel("S11 (dB)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=len(names))
    note = stamp.text(f"bench s11 on the extracted core, corners "
                      f"{', '.join(names)}")
    return finish(figure, Path(out) / "s11.png", "Input return loss", note)


# ============================================================================
# Calibration waveform
# ============================================================================

def trim_codes(data, unit, threshold):
    code = np.zeros(data.scale.size, dtype=int)
    for bit in range(6):
        level = data.vector(f"v(l_t{unit}_{bit})")
        code += (level > threshold).astype(int) << bit
    return code


# The supply ramp is left out, since the reads in reset start at 2.3 us
SHOW_FROM_US = 2.0


def plot_cal(run, out, stamp, corner="tt"):
    path = Path(run) / "spec" / "cal" / corner / "cal.raw"
    try:
        data = raw.read(path)
        time = data.scale * 1e6
        vdd = float(data.vector("v(vdd)")[-1])
        zero = (data.vector("v(vout)") - data.vector("v(vzero)")) * 1e3
        ready = data.vector("v(ready)")
        reset = data.vector("v(rst_n)")
        codes = [trim_codes(data, unit, vdd / 2) for unit in UNITS]
    except (ValueError, OSError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not vdd > 1.0:
        raise PlotError(f"{path}: supply at the end is {vdd:.3g} V")

    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(
        3, 1, sharex=True, figsize=(6, 4.5),
        gridspec_kw={"height_ratios": (3, 2, 1)})
    top.plot(time, zero, lw=0.6, color="k")
    top.set_ylim(-150, 150)
    top.set_ylabel("VOUT-VZERO (mV)", fontsize=7)
    for unit in UNITS:
        middle.step(time, codes[unit], where="post", lw=0.8,
                    color=f"C{unit}", label=f"unit {unit}")
    middle.set_ylim(-2, 65)
    middle.set_yticks((0, 16, 32, 48, 63))
    middle.set_ylabel("trim code", fontsize=7)
    middle.legend(fontsize=6, ncol=3, loc="lower right")
    bottom.plot(time, reset / vdd, lw=0.8, color="C3", label="RST_N")
    bottom.plot(time, ready / vdd + 0.02, lw=0.8, color="C2", label="READY")
    bottom.set_ylim(-0.2, 1.3)
    bottom.set_yticks(())
    bottom.legend(fontsize=6, ncol=2, loc="upper left")
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.set_xlim(SHOW_FROM_US, time[-1])
    for axes in (top, middle, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    note = stamp.text(f"bench cal, corner {corner}, input idle")
    return finish(figure, Path(out) / "calibration.png",
                  "Calibration from reset release", note)


# ============================================================================
# Zero-level error over a mismatch draw
# ============================================================================

def record_commit(record, worst):
    """Commit named by the make mismatch record in doc/.

    The record's zero_error_mv verdict must give the same worst value as
    the run folder, because a folder left from an older run would otherwise
    be labelled with the record's commit.
    """
    record = Path(record)
    if not record.is_file():
        raise PlotError(f"{record}: no such record, so the commit of the "
                        "mismatch run is unknown")
    text = record.read_text()
    commit = re.search(r"^Commit: (\S+)", text, re.MULTILINE)
    verdict = re.search(r"zero_error_mv: \w+ on the \w+: ([-+0-9.eE]+)", text)
    if not commit or not verdict:
        raise PlotError(f"{record}: no commit or zero_error_mv verdict")
    named = float(verdict.group(1))
    if abs(named - worst) > 1e-4 * max(1.0, abs(worst)):
        raise PlotError(f"{record} gives {named:g} mV as the worst "
                        f"zero-level error, the run folder {worst:g} mV, so "
                        "the folder is not the recorded run")
    return commit.group(1)


def plot_mismatch(folder, out, stamp, record):
    path = Path(folder) / "spec" / "values.csv"
    if not Path(folder).is_dir():
        print(f"plots: {folder} is absent, so the zero-level histogram is "
              "not drawn (run make mismatch first)")
        return None
    values = read_values(path)
    if "zero_error_mv" not in values:
        raise PlotError(f"{path}: no zero_error_mv row")
    groups = {}
    for where, value, _ in values["zero_error_mv"]:
        groups.setdefault(corner_of(where), []).append(value)
    names = [name for name in CORNER_ORDER if name in groups] + \
        sorted(set(groups) - set(CORNER_ORDER))
    count = sum(len(groups[name]) for name in names)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    top = max(8.5, max(max(group) for group in groups.values()) + 0.5)
    bins = np.arange(0, top + 0.5, 0.5)
    axes.hist([groups[name] for name in names], bins=bins, stacked=True,
              label=[f"{name} ({len(groups[name])})" for name in names],
              color=[f"C{index}" for index in range(len(names))])
    axes.axvline(8, color="k", ls="--", lw=0.7)
    axes.set_xlabel("zero-level error after trim, worst unit (mV)",
                    fontsize=8)
    axes.set_ylabel("samples", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6)
    commit = record_commit(record, max(max(group) for group in
                                       groups.values()))
    source = Stamp("signoff sim signoff/habrad.toml cal trim_dac --samples "
                   "40 --seed 2", "make mismatch", stamp.commit)
    note = source.text(f"bench cal, {count} samples", commit)
    return finish(figure, Path(out) / "mismatch.png",
                  "Zero-level error after trim, second mismatch draw", note)


# ============================================================================
# Block diagram
# ============================================================================

BLOCKS = (
    # x, y, width, height, label
    (0.3, 2.2, 1.5, 1.4, "termination\n50 ohm, taps\n-1, -9, -17 dB"),
    (2.3, 2.2, 1.5, 1.4, "square-law\ndetectors x3"),
    (2.3, 0.6, 1.5, 0.9, "trim DACs\nx3, 6 bit"),
    (0.3, 0.6, 1.5, 0.9, "bias"),
    (4.4, 2.4, 0.9, 1.0, "mux"),
    (5.9, 2.4, 1.3, 1.0, "zero_amp\ngain 4.5"),
    (5.9, 0.6, 1.3, 0.9, "comparator"),
    (3.4, -1.3, 2.2, 0.9, "habrad_cal\n(SystemVerilog)"),
)

ARROWS = (
    # start, end, label, label position
    ((-0.5, 2.9), (0.3, 2.9), "RFIN", (-0.1, 2.98)),
    ((1.8, 2.9), (2.3, 2.9), "", None),
    ((3.8, 2.9), (4.4, 2.9), "OUTN/P", (4.1, 3.1)),
    ((3.05, 1.5), (3.05, 2.2), "", None),
    ((5.3, 2.9), (5.9, 2.9), "", None),
    ((7.2, 2.9), (8.4, 2.9), "VOUT", (8.0, 2.98)),
    ((7.7, 2.9), (6.9, 1.5), "", None),
    ((8.4, 1.9), (7.2, 1.1), "VZERO", (8.2, 1.98)),
    ((8.4, 1.9), (7.2, 2.6), "", None),
    ((1.8, 1.2), (2.3, 2.4), "VB", (1.85, 1.75)),
    ((-0.5, 1.05), (0.3, 1.05), "IBIAS", (-0.1, 1.13)),
    ((3.8, -0.4), (3.05, 0.6), "TRIM, CENTRE", (3.0, -0.05)),
    ((4.85, -0.4), (4.85, 2.4), "MUX", (5.1, 0.9)),
    ((5.4, -0.4), (6.1, 0.6), "STROBE", (5.45, 0.2)),
    ((6.9, 0.6), (5.6, -0.8), "DECISION", (6.75, -0.25)),
    ((1.2, -0.85), (3.4, -0.85), "CLK, RST_N, SEL[1:0]", (2.3, -0.77)),
    ((5.6, -1.15), (7.4, -1.15), "READY", (6.8, -1.07)),
)


def plot_block(out, stamp):
    from matplotlib.patches import FancyBboxPatch
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for x, y, width, height, label in BLOCKS:
        axes.add_patch(FancyBboxPatch((x, y), width, height,
                                      boxstyle="round,pad=0.02",
                                      fc="#eef3fb", ec="k", lw=0.8))
        axes.text(x + width / 2, y + height / 2, label, ha="center",
                  va="center", fontsize=7)
    for start, end, label, place in ARROWS:
        axes.annotate("", xy=end, xytext=start,
                      arrowprops={"arrowstyle": "->", "lw": 0.7})
        if label:
            axes.text(*place, label, fontsize=6, ha="center", va="bottom")
    axes.add_patch(FancyBboxPatch((0.15, 2.05), 3.8, 1.7,
                                  boxstyle="round,pad=0.02", fc="none",
                                  ec="C0", ls="--", lw=0.7))
    axes.text(0.2, 3.82, "core (drawn)", fontsize=6, color="C0")
    axes.set_xlim(-0.7, 8.7)
    axes.set_ylim(-1.5, 4.1)
    axes.set_axis_off()
    note = (f"Drawn from ip/habrad.spice and rtl/habrad_cal.sv; commit "
            f"{stamp.commit}; generated by make plots")
    return finish(figure, Path(out) / "block_diagram.png",
                  "Habrad block diagram", note)


# ============================================================================
# Characteristics table
# ============================================================================

def load_config(path):
    """[[spec]] and [[bench]] entries of a configuration and its includes."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such configuration")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    specs, benches = [], {}
    include = config.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        more_specs, more_benches = load_config(ROOT / name)
        specs += more_specs
        benches.update(more_benches)
    benches.update({bench["name"]: bench for bench in config.get("bench", [])})
    return specs + list(config.get("spec", [])), benches


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise PlotError(f"row {spec['name']} has no limit")


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def source_of(run, bench, figure=""):
    """Where a bench's circuit came from, read from its cells listing."""
    if bench == "model":
        return "model"
    if bench == "range" and figure.startswith("agreement"):
        return "model against the extracted core"
    folder = Path(run) / "spec" / bench
    listings = sorted(folder.glob("*/cells.spice")) if folder.is_dir() else []
    if not listings:
        raise PlotError(f"{folder}: no cells.spice, so the source of bench "
                        f"{bench} is unknown")
    text = listings[0].read_text()
    if re.search(r"^\* \w+, extracted", text, re.MULTILINE):
        return "extracted core"
    if re.search(r"^\* \w+\s*$", text, re.MULTILINE):
        return "schematic"
    return "logic"


def verdicts(report_path):
    """Status of every row from a signoff report: met, missed or open."""
    path = Path(report_path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    report = json.loads(path.read_text())
    try:
        spec = report["checks"]["spec"]
    except KeyError:
        raise PlotError(f"{path}: no spec check") from None
    status = {}
    for item in spec.get("items", []):
        name = item["name"]
        if "/" in name or name == "corners":
            continue
        if item.get("pending"):
            status[name] = "open"
        else:
            status[name] = {"pass": "met", "fail": "missed"}.get(
                item["status"], item["status"])
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)", note)
        if match:
            status[match.group(1)] = f"{match.group(2)} (stretch)"
    return status


def coverage(places):
    corners_seen = []
    samples = {}
    settings = []
    for where, _, _ in places:
        for setting in re.findall(r"\b\w+=[-+\w.]+", where):
            if setting not in settings:
                settings.append(setting)
        corner = corner_of(where)
        if corner not in corners_seen:
            corners_seen.append(corner)
        if " sample " in where:
            samples[corner] = samples.get(corner, 0) + 1
        sigma = re.search(r"sigma of (\d+) samples", where)
        if sigma:
            samples[corner] = int(sigma.group(1))
    text = ", ".join(corners_seen)
    if samples:
        counts = [samples[corner] for corner in corners_seen
                  if corner in samples]
        if len(set(counts)) == 1:
            counts = counts[:1]
        text += f"; {'/'.join(map(str, counts))} samples"
        if any("sigma" in where for where, _, _ in places):
            text += " (sigma)"
    if settings:
        text += f" at {', '.join(settings)}"
    return text


def characteristics(run, config):
    run = Path(run)
    values = read_values(run / "spec" / "values.csv")
    status = verdicts(run / "report.json")
    specs, benches = load_config(config)
    if not specs:
        raise PlotError(f"{config}: no [[spec]] row")

    body = []
    for spec in specs:
        name = spec["name"]
        if name not in values:
            raise PlotError(f"{run / 'spec' / 'values.csv'}: no value for row "
                            f"{name}")
        places = values[name]
        numbers = [value for _, value, _ in places]
        typical = [value for where, value, _ in places
                   if corner_of(where) == "tt"]
        bench, _, figure = spec["figure"].partition(".")
        if benches.get(bench, {}).get("no_corners"):
            where = "no process corner"
        else:
            where = coverage(places)
        body.append((f"{spec.get('about', name)} (``{name}``)",
                     number(min(numbers)),
                     number(statistics.median(typical)) if typical else "",
                     number(max(numbers)), limit_text(spec),
                     spec.get("unit", places[0][2]), where,
                     status.get(name, "not judged"),
                     source_of(run, bench, figure)))

    header = ("Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Corners",
              "Status", "Source")
    lines = [".. list-table::", "   :header-rows: 1",
             "   :widths: 34 7 7 7 10 6 13 8 8", ""]
    for cells in (header, *body):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def pending_items(path):
    path = Path(path)
    if not path.is_file():
        return []
    items = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        items.append((key, " ".join(reason.split())))
    return items


def characteristics_rst(runs, stamp, pending):
    lines = [".. This file is generated by habrad/plots.py (make plots) "
             "from the run", "   named below. Edit the generator, not this "
             "file.", ""]
    for run, config in runs:
        lines += [f"The rows of {shown(config)} are given in the table "
                  f"below, as judged by ``signoff run {shown(config)}`` in "
                  f"{stamp.run} at commit {stamp.commit}. "
                  "Min and max are taken over every corner and mismatch "
                  "sample of the row, and typ is the median at tt.", ""]
        lines += characteristics(run, config)
        lines.append("")
    items = pending_items(pending)
    if items:
        lines += ["The items below stand in signoff/pending, each with its "
                  "reason as written there.", ""]
        for key, reason in items:
            lines.append(f"- ``{key}``: {reason}")
        lines.append("")
    return "\n".join(lines)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m habrad.plots",
        description="Datasheet plots and characteristics from a signoff run")
    parser.add_argument("run", type=Path, help="signoff run folder")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--commit", default="unknown",
                        help="commit of the run (git describe)")
    parser.add_argument("--run-name", default="make check",
                        help="the occasion of the run, as plots name it")
    parser.add_argument("--command", default=None,
                        help="the command that made the run folder")
    parser.add_argument("--config", type=Path, default=None,
                        help="configuration of the run (signoff/NAME.toml)")
    parser.add_argument("--also", type=Path, action="append", default=[],
                        help="another run folder for the table")
    parser.add_argument("--mismatch", type=Path,
                        default=ROOT / "build" / "records" / "mismatch",
                        help="make mismatch run folder")
    parser.add_argument("--mismatch-record", type=Path,
                        default=ROOT / "doc" / "mismatch.rst")
    parser.add_argument("--foreign", action="store_true",
                        help="the run was made on another tree, whose "
                        "commit --commit names")
    parser.add_argument("--table", type=Path, default=None,
                        help="write the characteristics table here")
    parser.add_argument("--only", default=",".join(PLOTS),
                        help=f"plots to draw, of {', '.join(PLOTS)}")
    options = parser.parse_args(argv)

    config = options.config or ROOT / "signoff" / f"{options.run.name}.toml"
    command = options.command or f"signoff run {shown(config)}"
    stamp = Stamp(command, options.run_name, options.commit)
    wanted = [name.strip() for name in options.only.split(",") if name.strip()]
    unknown = sorted(set(wanted) - set(PLOTS))
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    drawers = {
        "block": lambda: plot_block(options.out, stamp),
        "transfer": lambda: plot_transfer(options.run, options.out, stamp),
        "flat": lambda: plot_flat(options.run, options.out, stamp),
        "s11": lambda: plot_s11(options.run, options.out, stamp),
        "cal": lambda: plot_cal(options.run, options.out, stamp),
        "mismatch": lambda: plot_mismatch(options.mismatch, options.out, stamp,
                                          options.mismatch_record),
    }
    try:
        if not options.run.is_dir():
            raise PlotError(f"{options.run}: no such run folder")
        # The run folder keeps no commit, so the one passed in is trusted
        # only while every file that signoff hashed for the run is unchanged.
        if not options.foreign:
            for run in (options.run, *options.also):
                changed = check_inputs(run)
                if changed:
                    raise PlotError(
                        f"{run} was made from other files than this tree's "
                        f"({', '.join(changed[:3])}"
                        f"{', ...' if len(changed) > 3 else ''}); rerun it, "
                        "or name its commit with --foreign --commit")
        options.out.mkdir(parents=True, exist_ok=True)
        for name in wanted:
            path = drawers[name]()
            if path:
                print(f"plots: wrote {path}")
        if options.table:
            runs = [(options.run, config)]
            for other in options.also:
                runs.append((other, ROOT / "signoff" / f"{other.name}.toml"))
            text = characteristics_rst(runs, stamp,
                                       ROOT / "signoff" / "pending")
            options.table.write_text(text)
            print(f"plots: wrote {options.table}")
    except (ValueError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
