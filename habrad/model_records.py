# ============================================================================
# model_records.py    Model records: transfer, band and zero-level error
# ============================================================================

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from habrad import fit
from habrad import model

CORNERS     = ("tt", "ss_cold", "ff_hot")
UNITS       = (0, 1, 2)
TAP_DB      = [0.0, 8.0, 16.0]
HANDOVER_UP = 0.6
DRAWS       = 1000
SEED        = 2027
LIMIT_MV    = 8.0
CARRIES     = (3, 7, 15, 23, 31, 39, 47, 55)
FIGURE      = re.compile(r"^(?P<name>[a-z_0-9]+) = (?P<value>\S+)\s*$",
                         re.MULTILINE)


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def figures(path):
    """name = value lines of a run log, as floats."""
    if not path.is_file():
        raise RecordError(f"no run log {path}")
    found = {}
    for match in FIGURE.finditer(path.read_text()):
        try:
            value = float(match["value"])
        except ValueError:
            raise RecordError(f"{path}: {match['name']} is not a number") \
                from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {match['name']} is not finite")
        found[match["name"]] = value
    return found


def needed(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{where} gives no {', '.join(missing)}")
    return [values[name] for name in names]


def samples(folder, bench, corner, names):
    """Figures of every mismatch sample of a bench at a corner."""
    runs = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*"))
    if not runs:
        raise RecordError(f"no {bench} samples at {corner} under {folder}")
    return [needed(figures(run / "run.log"), names, run) for run in runs]


def sweep_runs(folder):
    """Model sweep folders by (corner, temperature)."""
    runs = {}
    for run in sorted((folder / "spec" / "model_sweeps").iterdir()):
        card = run / "model_card.txt"
        if not card.is_file():
            raise RecordError(f"{run} holds no model card")
        values = dict(line.split(None, 1) for line in
                      card.read_text().splitlines() if line.strip())
        corner = values.get("corner", "").strip()
        try:
            temp = float(values["temp"])
        except (KeyError, ValueError):
            raise RecordError(f"{card} gives no temperature") from None
        runs[(corner, temp)] = run
    return runs


def read_sweep(run):
    """Model responses by frequency, then by (unit, dbm)."""
    path = run / "sweep.csv"
    if not path.is_file():
        raise RecordError(f"no {path}")
    by_frequency = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                frequency = float(row["frequency_hz"])
                key = (int(row["unit"]), float(row["dbm"]))
                value = float(row["response_v"])
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: unreadable row {row}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: a response is not finite")
            by_frequency.setdefault(frequency, {})[key] = value
    if not by_frequency:
        raise RecordError(f"{path} holds no rows")
    return by_frequency


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def transfer(readings):
    """Composite, referred levels and conformance of one model sweep."""
    table = [(unit, dbm, value) for (unit, dbm), value in
             sorted(readings.items())]
    chosen = fit.handover(table, HANDOVER_UP)
    dbm = np.array([reading.dbm for reading in chosen])
    referred = fit.referred_db([reading.response for reading in chosen],
                               [reading.unit for reading in chosen], TAP_DB)
    return dbm, referred, fit.conformance(dbm, referred, band=1.0)


def dac_levels(lsb, carries, centre):
    """Trim DAC output a code from 32, steps of one LSB but the carries."""
    steps = np.ones(63)
    for code, step in zip(CARRIES, carries):
        steps[code] = step
    levels = np.concatenate(([0.0], np.cumsum(steps))) * lsb
    return levels - levels[32], centre * lsb


def zero_error_draws(cal, dac, comparator, rng, draws=DRAWS):
    """Residual after the model's search, for draws of the three units.

    Offsets and thresholds are normal with the mean and sigma of the
    transistor samples, and each draw takes the trim DAC of one transistor
    sample at random, with its LSB, carry steps and centre step.
    """
    offsets = np.array([value for row in cal for value in row]) * 1e-3
    thresholds = np.array([row[0] for row in comparator]) * 1e-3
    results = []
    for _ in range(draws):
        lsb, *carries, centre = dac[rng.integers(len(dac))]
        levels, centre_step = dac_levels(lsb * 1e-3, carries, centre)
        threshold = rng.normal(thresholds.mean(), thresholds.std(ddof=1))
        for _ in UNITS:
            offset = rng.normal(offsets.mean(), offsets.std(ddof=1))
            _, residual = model.search_code(offset, threshold, levels,
                                            centre_step)
            results.append(residual)
    return np.array(results), offsets, thresholds


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column)
              for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{w}}" for cell, w in
                             zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{str(cell):<{w}}" for cell, w in
                        zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def plots(out, sweeps, band, errors, commit):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    note = f"model, make records, {commit}"
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True,
                                            figsize=(6, 5))
    for (corner, temp), (dbm, referred, result) in sorted(sweeps.items()):
        line = dbm + result.intercept
        label = f"{corner} {temp:g} C"
        top.plot(dbm, referred - result.intercept, lw=1, label=label)
        bottom.plot(dbm, referred - line, lw=1)
    top.set_ylabel("referred response (dB)")
    top.legend(fontsize=6, ncol=3)
    for edge in (-1, 1):
        bottom.axhline(edge, color="k", ls="--", lw=0.8)
    bottom.set_ylim(-4, 4)
    bottom.set_xlabel("input power at 1 GHz (dBm)")
    bottom.set_ylabel("error (dB)")
    top.set_title(f"Transfer curve, 0.5 dB steps ({note})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_transfer.png", dpi=80)
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6, 4))
    for corner, points in band.items():
        axis.plot([f / 1e9 for f, _ in points], [r for _, r in points],
                  "o-", ms=3, label=corner)
    axis.axhline(28, color="k", ls="--", lw=0.8)
    axis.set_xlabel("carrier (GHz)")
    axis.set_ylabel("range (dB)")
    axis.legend(fontsize=8)
    axis.set_title(f"Range against frequency ({note})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_band.png", dpi=80)
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6, 4))
    for corner, values in errors.items():
        axis.hist(values * 1e3, bins=60, range=(-9, 9), histtype="step",
                  label=corner)
    for edge in (-LIMIT_MV, LIMIT_MV):
        axis.axvline(edge, color="k", ls="--", lw=0.8)
    axis.set_xlabel("zero-level error after trim (mV)")
    axis.set_ylabel("units")
    axis.legend(fontsize=8)
    axis.set_title(f"Zero-level error, {DRAWS} draws of three units "
                   f"({note})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_zero_error.png", dpi=80)
    pyplot.close(figure)


def record_commit(path):
    """Commit named by a record of habrad.records."""
    found = re.findall(r"^Commit: (\S+)\s*$", path.read_text(), re.MULTILINE) \
        if path.is_file() else []
    if len(found) != 1:
        raise RecordError(f"{path} names no single commit")
    return found[0]


def record(model_folder, mismatch_folder, out, commit, mismatch_commit):
    runs = sweep_runs(model_folder)
    expected = {(corner, temp) for corner in CORNERS
                for temp in (-40.0, 27.0, 105.0)}
    if set(runs) != expected:
        raise RecordError(f"model sweeps at {sorted(runs)}, not at every "
                          "corner and temperature")

    sweeps, band, bands = {}, {}, {}
    for key, run in sorted(runs.items()):
        by_frequency = read_sweep(run)
        one = min(by_frequency, key=lambda f: abs(f - 1e9))
        sweeps[key] = transfer(by_frequency[one])
        bands[key] = [(frequency, transfer(readings)[2].range_db)
                      for frequency, readings in sorted(by_frequency.items())]
    own = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 105.0}
    for corner in CORNERS:
        band[corner] = bands[(corner, own[corner])]

    rng = np.random.default_rng(SEED)
    errors, inputs = {}, {}
    for corner in CORNERS:
        cal = samples(mismatch_folder, "cal", corner,
                      [f"untrimmed{unit}_mv" for unit in UNITS])
        dac = samples(mismatch_folder, "trim_dac", corner,
                      ["lsb_mv"] + [f"carry_{code}_lsb" for code in CARRIES]
                      + ["centre_step_lsb"])
        comparator = samples(mismatch_folder, "comparator", corner,
                             ["offset_mv"])
        errors[corner], offsets, thresholds = zero_error_draws(
            cal, dac, comparator, rng)
        inputs[corner] = (len(cal), len(dac), len(comparator), offsets,
                          thresholds, dac)

    lines = ["Model records", "=============", "",
             f"Made by ``make records`` at commit {commit}. Every figure "
             "below comes from the Verilog-A unit model (model/"
             "detector_unit.va through its Python mirror in habrad), whose "
             "parameters come from block simulations of the extracted core "
             "and the schematic blocks at each corner and temperature "
             "(bench model_sweeps, run folders under build/records/model).",
             "", "1. Transfer curve at 1 GHz", "--------------------------",
             "",
             "The calibrated transfer curve was swept in 0.5 dB steps with "
             "each unit at the code of the six-bit search on the model. The "
             "table gives the range within +-1 dB of a slope-1 line after "
             "the unit hand-over.", ""]
    rows = [(corner, f"{temp:g}", f"{result.range_db:g}",
             f"{result.first_dbm:g}", f"{result.last_dbm:g}")
            for (corner, temp), (_, _, result) in sorted(sweeps.items())]
    lines += table(("Corner", "Temperature (C)", "Range (dB)",
                    "From (dBm)", "To (dBm)"), rows)
    lines += ["The curves are in model_transfer.png.", "",
              "2. Range against frequency", "--------------------------", "",
              "The gate coupling of each unit was taken from an AC run of "
              "the loaded core at each carrier from 0.4 to 2.5 GHz, at the "
              "corner's own temperature. The model holds no other "
              "frequency dependence.", ""]
    frequencies = [f for f, _ in band["tt"]]
    rows = [(f"{f / 1e9:.1f}",) + tuple(
        f"{dict(band[corner])[f]:g}" for corner in CORNERS)
        for f in frequencies]
    lines += table(("Carrier (GHz)",) + tuple(f"{c} range (dB)"
                                             for c in CORNERS), rows)
    lines += ["The curves are in model_band.png.", "",
              "3. Zero-level error over mismatch draws",
              "---------------------------------------", "",
              f"Each corner takes {DRAWS} draws of the three units (seed "
              f"{SEED}) through the model's six-bit search and centre bit. "
              "The untrimmed offsets and the comparator threshold are "
              "normal, with the mean and sigma of the transistor samples of "
              f"``make mismatch`` at commit {mismatch_commit} (cal and "
              "comparator benches, doc/mismatch.rst), and each draw "
              "takes the trim DAC of one trim_dac sample of that run at "
              "random, with its LSB, its steps at the major carries (codes "
              + ", ".join(map(str, CARRIES)) + ") and its centre step. The "
              "other DAC steps are one LSB of that sample.", ""]
    rows = []
    for corner in CORNERS:
        count_cal, count_dac, count_cmp, offsets, thresholds, _ = \
            inputs[corner]
        values = np.abs(errors[corner]) * 1e3
        rows.append((corner, f"{offsets.std(ddof=1) * 1e3:.2f}",
                     f"{thresholds.std(ddof=1) * 1e3:.3f}",
                     f"{np.percentile(values, 99):.2f}",
                     f"{values.max():.2f}",
                     f"{np.count_nonzero(values > LIMIT_MV)} of "
                     f"{values.size}",
                     f"{count_cal}/{count_dac}/{count_cmp}"))
    lines += table(("Corner", "Offset sigma (mV)", "Threshold sigma (mV)",
                    "99 % (mV)", "Worst (mV)", "Over 8 mV",
                    "Samples cal/dac/cmp"), rows)
    lines += ["The histogram is in model_zero_error.png. The draws leave "
              "out the comparator's threshold shift inside the IP and the "
              "amplifier's settling, which only the transistor cal runs "
              "hold.", ""]
    plots(out, sweeps, band, errors, commit)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Model card of a sign-off run
# ----------------------------------------------------------------------------

CARD_ROWS = (
    ("vb",             "Gate bias VB",                        "V",    1),
    ("vt",             "Threshold of the drain fit",          "V",    1),
    ("slope",          "Slope factor",                        "",     1),
    ("ispec",          "Specific current",                    "uA",   1e6),
    ("theta",          "Mobility reduction",                  "1/V",  1),
    ("coupling_0",     "Gate coupling of unit 0 at 1 GHz",    "V/V",  1),
    ("coupling_1",     "Gate coupling of unit 1 at 1 GHz",    "V/V",  1),
    ("coupling_2",     "Gate coupling of unit 2 at 1 GHz",    "V/V",  1),
    ("rl",             "Load at OUTN with the amplifier",     "kohm", 1e-3),
    ("gain",           "Gain, OUTP-OUTN to VOUT",             "V/V",  1),
    ("swing",          "Top of VOUT",                         "V",    1),
    ("lsb",            "Trim LSB at VOUT, codes 31 to 33",    "mV",   1e3),
    ("centre_step",    "Centre step at VOUT",                 "mV",   1e3),
    ("threshold_v",    "Comparator threshold",                "mV",   1e3),
    ("residual_model_0", "Residual of unit 0, search on the model", "mV", 1e3),
    ("code_logic_0",   "Code of unit 0, logic on transistors", "",    1),
    ("code_model_0",   "Code of unit 0, search on the model", "",     1),
    ("range_2db_transistor", "Range on transistors, 2 dB steps", "dB", 1),
    ("agreement_db",   "Model agreement above 8 mV",          "dB",   1),
    ("agreement_low_lsb", "Model agreement at 8 mV and below", "LSB", 1),
)


def card_table(run, commit):
    """The model cards of a sign-off run's range bench, a column a corner."""
    cards = {}
    for corner in CORNERS:
        path = run / "spec" / "range" / corner / "model_card.txt"
        if not path.is_file():
            raise RecordError(f"no model card {path}")
        values = {}
        for line in path.read_text().splitlines():
            name, _, value = line.partition(" ")
            values[name] = value.strip()
        cards[corner] = values
    rows = []
    for name, label, unit, scale in CARD_ROWS:
        cells = []
        for corner in CORNERS:
            if name not in cards[corner]:
                raise RecordError(f"the {corner} model card has no {name}")
            try:
                value = float(cards[corner][name]) * scale
            except ValueError:
                raise RecordError(f"the {corner} model card's {name} is not "
                                  "a number") from None
            if not math.isfinite(value):
                raise RecordError(f"the {corner} model card's {name} is "
                                  "not finite")
            cells.append(f"{value:.4g}")
        rows.append((label, unit) + tuple(cells))
    lines = [".. This file is generated by habrad/model_records.py (make "
             "plots) from the", "   run named below. Edit the generator, "
             "not this file.", "",
             "The model cards of the range bench are given below, as made "
             "by ``signoff run signoff/habrad.toml`` at commit "
             f"{commit} from block simulations of the extracted core and the "
             "schematic blocks at each corner, with the codes that the logic "
             "chose in the same bench's transistor run and the model's "
             "agreement with that run.", ""]
    lines += table(("Parameter", "Unit") + CORNERS, rows)
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["card"]:
        parser = argparse.ArgumentParser()
        parser.add_argument("run", type=Path)
        parser.add_argument("--commit", required=True)
        arguments = parser.parse_args(argv[1:])
        try:
            print(card_table(arguments.run, arguments.commit))
        except (RecordError, OSError) as error:
            print(f"model_records: {error}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser()
    parser.add_argument("model", type=Path)
    parser.add_argument("mismatch", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--commit", required=True)
    parser.add_argument("--mismatch-record", type=Path,
                        default=Path("doc/mismatch.rst"))
    arguments = parser.parse_args(argv)
    try:
        text = record(arguments.model, arguments.mismatch, arguments.out,
                      arguments.commit,
                      record_commit(arguments.mismatch_record))
    except (RecordError, ValueError, OSError, model.ModelError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
