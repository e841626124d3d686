#!/usr/bin/env python3
# ============================================================================
# model.py    Detector unit characterisation and model fit
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habrad import fit  # noqa: E402

# ----------------------------------------------------------------------------
# Sweep and limits
# ----------------------------------------------------------------------------

UNITS          = (0, 1, 2)
TAP_DB         = [0.0, 8.0, 16.0]    # nominal attenuation after TAP0, dB
FREQUENCY      = 1e9                 # Hz
FIRST_DBM      = -40.0
LAST_DBM       = 12.0
STEP_DB        = 2.0                 # transistor staircase
MODEL_STEP_DB  = 0.5
LEVEL_TIME     = 100e-9              # s a level
WINDOW         = 40e-9               # s, read at the end of each level
MAX_STEP       = 1e-9                # s
NUDGE          = 1e-6                # A into VB, for the gate sensitivity
CODE_MID       = 32
GAIN_NOMINAL   = 4.5
RL_NOMINAL     = 18e3                # ohm, detector load
CL_NOMINAL     = 0.67e-12            # F
VZERO          = 0.4                 # V
COMPARATOR     = 3e-3                # V, comparator offset in the residual

# At reltol=1e-5 the AC-coupled gate gathers a numerical charge that reads
# +0.56 dB high at -30 dBm, so the deck runs at reltol=1e-6 with 1 ns steps,
# the setting that tests/test_convergence.py holds within 0.05 dB of a
# converged transient. The gate's mean shift that is still measured and
# taken out of each reading is the real tail of Rb*Cc with the gate
# capacitance (tau near 62 ns), which a 100 ns level does not fully settle.

# Agreement window: a unit's 2 dB point counts when its transistor response
# (VOUT-VZERO) is at least 10 mV and VOUT is at most 1.4 V, the top of the
# output swing, so that the amplifier's clipping is never compared.
FLOOR          = 10e-3               # V
CEILING        = 1.4 - VZERO         # V

NGSPICE = "ngspice"
OPENVAF = "openvaf"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Lines of an ngspice log that void its results
FAULTS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|"
    r"timestep too small|no such command|is not a valid .* line|"
    r"^\s*undefined parameter|unable to open|too (few|many) parameters|"
    r"transient op|could not find a valid modelname",
    re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Unit equations
# ----------------------------------------------------------------------------
# The same equations as model/detector_unit.va. Power is in dBm at RFIN,
# responses are VOUT-VZERO in volts.

PARAMETERS = ("sensitivity", "knee", "sharpness")


def unit_response(dbm, tap_db, sensitivity, knee, sharpness, gain,
                  offset=0.0, lsb=0.0, code=CODE_MID, centre=0):
    watts = 1e-3 * np.power(10.0, (np.asarray(dbm, dtype=float) - tap_db) / 10)
    square = sensitivity * watts
    output = square * np.power(1 + np.power(square / knee, sharpness),
                               -0.5 / sharpness)
    trim = offset + lsb * (code - CODE_MID + 0.5 * centre)
    return gain * output + trim


def fit_unit(table, gain, offsets, start=None, tap_db=TAP_DB):
    """Least-squares fit of sensitivity, knee and sharpness on the dB error.

    table holds (unit, dbm, response) rows already inside the agreement
    window, offsets the idle response of each unit and tap_db each unit's
    attenuation after TAP0. Returns a dict of the three parameters and the
    largest dB error of the fit.
    """
    rows = np.array([(unit, dbm, response) for unit, dbm, response in table],
                    dtype=float)
    if rows.ndim != 2 or len(rows) < len(PARAMETERS) + 1:
        raise BenchError(f"{len(rows)} points in the window are too few "
                         "for the fit")
    if np.any(rows[:, 2] <= 0) or not np.all(np.isfinite(rows)):
        raise BenchError("a fitted response is not positive and finite")
    units = rows[:, 0].astype(int)
    taps = np.asarray(tap_db, dtype=float)[units]
    offset = np.asarray([offsets[unit] for unit in units], dtype=float)
    dbm, measured = rows[:, 1], rows[:, 2]

    # square law from the lowest point of each unit, knee well above it
    if start is None:
        lowest = [np.argmin(np.where(units == unit, dbm, np.inf))
                  for unit in set(units)]
        watts = 1e-3 * 10 ** ((dbm[lowest] - taps[lowest]) / 10)
        sensitivity = float(np.median((measured[lowest] - offset[lowest])
                                      / (gain * watts)))
        if not sensitivity > 0:
            raise BenchError("the lowest responses give no positive "
                             "square-law sensitivity")
        start = (sensitivity, 0.3, 1.0)

    def error(logs):
        sensitivity, knee, sharpness = np.exp(logs)
        model = unit_response(dbm, taps, sensitivity, knee, sharpness, gain,
                              offset)
        with np.errstate(invalid="ignore", divide="ignore"):
            result = 10 * np.log10(model / measured)
        return np.where(np.isfinite(result), result, 100.0)

    solution = least_squares(error, np.log(start), method="trf",
                             bounds=(np.log([1e-3, 1e-4, 0.05]),
                                     np.log([1e9, 1e2, 20.0])),
                             x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12,
                             max_nfev=2000)
    if not solution.success:
        raise BenchError(f"the model fit did not converge: {solution.message}")
    values = dict(zip(PARAMETERS, (float(x) for x in np.exp(solution.x))))
    values["fit_error_db"] = float(np.max(np.abs(error(solution.x))))
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def agreement_db(transistor, model):
    """Largest |dB| of model over transistor at the points in the window.

    Both are {(unit, dbm): response} mappings; every transistor point in the
    window must have its model point.
    """
    worst = None
    for (unit, dbm), response in sorted(transistor.items()):
        if not FLOOR <= response <= CEILING:
            continue
        key = (unit, round(dbm, 6))
        if key not in model:
            raise BenchError(f"the model has no point for unit {unit} at "
                             f"{dbm:g} dBm")
        if not model[key] > 0:
            raise BenchError(f"the model gives {model[key]:.4g} V for unit "
                             f"{unit} at {dbm:g} dBm")
        error = abs(10 * math.log10(model[key] / response))
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise BenchError("no transistor point lies inside the agreement "
                         "window")
    return worst


def composite_range(model):
    """Conformance range of the handed-over composite of the model units."""
    table = [(unit, dbm, response)
             for (unit, dbm), response in sorted(model.items())]
    readings = fit.handover(table)
    dbm = np.array([reading.dbm for reading in readings])
    referred = fit.referred_db([reading.response for reading in readings],
                               [reading.unit for reading in readings], TAP_DB)
    return fit.conformance(dbm, referred, band=1.0).range_db


def worse_sign(ranges):
    """Residual sign that leaves the shorter range, '+' on a tie."""
    if set(ranges) != {"+", "-"}:
        raise BenchError("a range is needed for each sign of the residual")
    return "-" if ranges["-"] < ranges["+"] else "+"


# ----------------------------------------------------------------------------
# Run folder and tools
# ----------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(name):
    text = setting(name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text!r}")
    return value


def existing(name):
    path = Path(setting(name)).resolve()
    if not path.is_file():
        raise BenchError(f"{name} names no file: {path}")
    return path


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with "
                         f"{result.returncode}; see {folder / log}")
    return text


def simulate(folder, deck, text):
    (folder / deck).write_text(text)
    log = Path(deck).with_suffix(".log").name
    output = run([NGSPICE, "-b", deck], folder, log)
    fault = FAULTS.search(output)
    if fault:
        line = output[output.rfind("\n", 0, fault.start()) + 1:]
        raise BenchError(f"ngspice on {deck}: {line.splitlines()[0].strip()}; "
                         f"see {folder / log}")


def compile_model(folder):
    source = ROOT / "model" / "detector_unit.va"
    if not source.is_file():
        raise BenchError(f"no model source at {source}")
    target = folder / "detector_unit.osdi"
    target.unlink(missing_ok=True)
    run([OPENVAF, str(source), "-o", str(target)], folder, "openvaf.log")
    if not target.is_file():
        raise BenchError(f"openvaf wrote no {target}")
    return target


def read_table(path, names, rows=None):
    """Columns of a wrdata file by vector name, all finite."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    header = [word.lower() for word in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()]
                         for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") \
            from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: rows do not match the {len(header)} "
                         "named columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds NaN or infinite values")
    if rows is not None and len(data) != rows:
        raise BenchError(f"{path} holds {len(data)} rows, not {rows}")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise BenchError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return columns


def window_mean(time, values, start, end):
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise BenchError(f"window [{start:.4g}, {end:.4g}] s lies outside "
                         f"the run [{time[0]:.4g}, {time[-1]:.4g}] s")
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"window [{start:.4g}, {end:.4g}] s holds too few "
                         "points")
    grid = np.concatenate(([start], time[inside], [min(end, time[-1])]))
    return float(trapezoid(np.interp(grid, time, values), grid)
                 / (grid[-1] - grid[0]))


# ----------------------------------------------------------------------------
# Transistor deck
# ----------------------------------------------------------------------------

def levels(step):
    count = int(round((LAST_DBM - FIRST_DBM) / step)) + 1
    return [round(FIRST_DBM + step * index, 6) for index in range(count)]


def staircase():
    points = [f"0 {FIRST_DBM:g}"]
    for index, dbm in enumerate(levels(STEP_DB)[1:], start=1):
        start = index * LEVEL_TIME
        points.append(f"{start:.6g} {dbm - STEP_DB:g} "
                      f"{start + 0.5e-9:.6g} {dbm:g}")
    return " ".join(points)


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def transistor_deck(header, netlist, amplified, vdd, flat=False):
    stop = len(levels(STEP_DB)) * LEVEL_TIME
    lines = [
        "Habrad detector unit characterisation",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* Tighter than the default, because looser tolerances give the",
        "* excited gate a false rectified bias shift. KLU is faster here.",
        ".options reltol=1e-6 klu",
        "",
        "* " + "-" * 76,
        "* Supply, bias and port",
        "* " + "-" * 76,
        "VSUP  VDD 0 {vdd}",
        "* 1 Mohm shunt as in the whole-IP fixture",
        "IBIAS VDD IBIAS 10u",
        "RIB   VDD IBIAS 1meg",
        "XBIAS IBIAS VB VBN VBP VDD 0 bias",
        "",
        "* Nudges VB in one operating point, for the gate sensitivity",
        "IVB   0 VB 0",
        "",
        "* 50 ohm port whose available power in dBm is the voltage of dbm",
        "BPORT port_rf 0 V = 2*sqrt(0.1*pwr(10, v(dbm)/10)) * "
        f"sin({2 * math.pi * FREQUENCY:.10g}*time)",
        "VPAC  port_rf port_src dc 0 ac 1",
        "RPORT port_src RFIN 50",
        f"VDBM  dbm 0 pwl({staircase()})",
        "",
        "* " + "-" * 76,
        "* Core and trim DACs",
        "* " + "-" * 76,
        "XCORE RFIN VB OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 VDD 0 core",
    ]
    for unit in UNITS:
        for bit, level in enumerate(bits(CODE_MID)):
            lines.append(f"VT{unit}_{bit} T{unit}_{bit} 0 {level * vdd:g}")
        lines.append(f"VC{unit}   C{unit} 0 0")
        pins = " ".join(f"T{unit}_{bit}" for bit in range(6))
        lines.append(f"XDAC{unit} OUTP{unit} OUTN{unit} {pins} C{unit} VBP "
                     "VDD 0 trim_dac")
    lines += ["", "* Estimated wire loads of the analog top"]
    for unit in UNITS:
        lines.append(f"CWN{unit} OUTN{unit} 0 40f")
        lines.append(f"CWP{unit} OUTP{unit} 0 40f")
    lines += ["", "* " + "-" * 76]
    if amplified:
        lines += [
            "* Selector and zero-level amplifier, one chain a unit",
            "* " + "-" * 76,
            "* Each unit drives its own mux and amplifier, selected, so all",
            "* three are read at once. A unit therefore carries two more",
            "* mux pairs, switched off, than in the analog top.",
        ]
        for chain in UNITS:
            selects = " ".join(f"S{chain}_{unit}" for unit in UNITS)
            for unit in UNITS:
                level = vdd if unit == chain else 0
                lines.append(f"VS{chain}_{unit} S{chain}_{unit} 0 {level:g}")
            lines += [
                f"XMUX{chain} OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 {selects} "
                f"SELN{chain} SELP{chain} VDD 0 mux",
                f"XAMP{chain} SELN{chain} SELP{chain} VZERO{chain} "
                f"VOUT{chain} VBN VDD 0 zero_amp",
                f"VREF{chain} zero_src{chain} 0 {VZERO:g}",
                f"RREF{chain} zero_src{chain} VZERO{chain} 1k",
                f"CL{chain}   VOUT{chain} 0 5p",
                f"CWN{chain}S SELN{chain} 0 30f",
                f"CWP{chain}S SELP{chain} 0 30f",
                f"CWO{chain}  VOUT{chain} 0 50f",
                "",
            ]
    else:
        lines += [
            "* Amplifier input resistance in place of zero_amp",
            "* " + "-" * 76,
            "VCM   CM 0 1.2",
        ]
        for unit in UNITS:
            lines.append(f"RLN{unit} OUTN{unit} CM 130k")
            lines.append(f"RLP{unit} OUTP{unit} CM 130k")
        lines.append("")

    def code(unit, value):
        return [f"alter VT{unit}_{bit} dc = {level * vdd:g}"
                for bit, level in enumerate(bits(value))]

    dc = " ".join(dc_vectors(amplified))
    lines += [
        "* " + "-" * 76,
        "* Trim steps and gate sensitivity at DC, then the RF staircase",
        "* " + "-" * 76,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata dc_{CODE_MID}.txt {dc}",
    ]
    for value in (CODE_MID - 1, CODE_MID + 1):
        lines += code(0, value) + ["op", f"wrdata dc_{value}.txt {dc}"]
    if amplified:
        lines.append("alter VS0_0 dc = 0")
        for value in (CODE_MID - 1, CODE_MID + 1, CODE_MID):
            lines += code(0, value) + ["op", f"wrdata open_{value}.txt {dc}"]
    else:
        lines += code(0, CODE_MID)
    lines += [f"alter IVB dc = {NUDGE:g}", "op", f"wrdata nudge.txt {dc}",
              "alter IVB dc = 0"]

    # Tap ratios at the carrier, from the port's small-signal source
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let tap{unit} = mag(v(xcore.tap{unit}))" for unit in UNITS]
    lines += ["wrdata taps.txt " + " ".join(f"tap{unit}" for unit in UNITS)]
    if amplified:
        lines.append(f"alter VS0_0 dc = {vdd:g}")
    lines += code(0, CODE_MID)
    saved = " ".join(tran_vectors(amplified, flat))
    lines += [
        f"save {saved}",
        f"tran {MAX_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
        f"wrdata tran.txt {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def dc_vectors(amplified):
    names = ["v(vb)"]
    names += [f"v({side}{unit})" for unit in UNITS
              for side in ("outp", "outn")]
    if amplified:
        names += [f"v({node}{unit})" for unit in UNITS
                  for node in ("vout", "vzero")]
    return names


def gate(unit, flat):
    """Excited gate of a unit, in the schematic or in a flat extraction."""
    return f"v(xcore.xd{unit}_g1)" if flat else f"v(xcore.xd{unit}.g1)"


def tran_vectors(amplified, flat=False):
    if amplified:
        names = [f"v({node}{unit})" for unit in UNITS
                 for node in ("vout", "vzero")]
    else:
        names = dc_vectors(False)[1:]
    names += [gate(unit, flat) for unit in UNITS]
    return ["v(dbm)"] + names + ["v(vb)"]


def response(point, unit, amplified):
    if amplified:
        return point[f"v(vout{unit})"] - point[f"v(vzero{unit})"]
    return GAIN_NOMINAL * (point[f"v(outp{unit})"] - point[f"v(outn{unit})"])


def characterise(folder, amplified, flat=False):
    """Idle response, trim step, gain and staircase readings of the units."""
    names = dc_vectors(amplified)

    def point(name):
        columns = read_table(folder / f"{name}.txt", names, rows=1)
        return {key: float(value[0]) for key, value in columns.items()}

    dc = {value: point(f"dc_{value}")
          for value in (CODE_MID - 1, CODE_MID, CODE_MID + 1)}
    idle = {unit: response(dc[CODE_MID], unit, amplified) for unit in UNITS}
    lsb = (response(dc[CODE_MID + 1], 0, amplified)
           - response(dc[CODE_MID - 1], 0, amplified)) / 2
    if not lsb > 0:
        raise BenchError(f"the trim step is {lsb:.4g} V, not positive")

    # Unit 0 with its mux off gives the unloaded trim step, so the gain
    # includes the source resistance. The stand-in load has the nominal gain.
    if amplified:
        opened = {value: point(f"open_{value}")
                  for value in (CODE_MID - 1, CODE_MID, CODE_MID + 1)}
        step = ((opened[CODE_MID + 1]["v(outp0)"]
                 - opened[CODE_MID + 1]["v(outn0)"])
                - (opened[CODE_MID - 1]["v(outp0)"]
                   - opened[CODE_MID - 1]["v(outn0)"]))
        if not step > 0:
            raise BenchError(f"the unloaded trim step is {step:.4g} V, not "
                             "positive")
        gain = 2 * lsb / step
        reference = opened[CODE_MID]
    else:
        gain = GAIN_NOMINAL
        reference = dc[CODE_MID]
    common = reference["v(outp0)"]

    # VOUT per volt of gate shift on the excited device alone, from the fall
    # of OUTN when VB is nudged
    nudged = point("nudge")
    rise = nudged["v(vb)"] - reference["v(vb)"]
    if not rise > 0:
        raise BenchError(f"the VB nudge moved VB by {rise:.4g} V")
    sensitivity = gain * (reference["v(outn0)"] - nudged["v(outn0)"]) / rise
    if not sensitivity > 0:
        raise BenchError(f"the gate sensitivity is {sensitivity:.4g}, not "
                         "positive")

    # Attenuation of each tap after TAP0 at the carrier
    taps = read_table(folder / "taps.txt", [f"tap{unit}" for unit in UNITS])
    magnitudes = [float(taps[f"tap{unit}"][0]) for unit in UNITS]
    if not all(value > 0 for value in magnitudes):
        raise BenchError(f"a tap reads no carrier: {magnitudes}")
    tap_db = [20 * math.log10(magnitudes[0] / value) for value in magnitudes]

    saved = tran_vectors(amplified, flat)
    columns = read_table(folder / "tran.txt", ["time"] + saved)
    time = columns["time"]
    if time.size < 100 or np.any(np.diff(time) <= 0):
        raise BenchError("tran.txt holds no rising time scale")
    waves = {unit: response(columns, unit, amplified) for unit in UNITS}
    raw, readings, shifts = {}, {}, {}
    for index, dbm in enumerate(levels(STEP_DB)):
        end = (index + 1) * LEVEL_TIME
        start = end - WINDOW
        level = window_mean(time, columns["v(dbm)"], start, end)
        if abs(level - dbm) > 1e-3:
            raise BenchError(f"the staircase reads {level:.4g} dBm where "
                             f"{dbm:g} dBm is due")
        bias = window_mean(time, columns["v(vb)"], start, end)
        for unit in UNITS:
            key = (unit, dbm)
            raw[key] = window_mean(time, waves[unit], start, end)
            gate_mean = window_mean(time, columns[gate(unit, flat)], start,
                                    end)

            # Through the linear Rb the mean gate voltage equals VB once
            # settled. What is left is the false rectified shift of the
            # integration and the tail of the 50 ns gate coupling, both
            # removed to first order.
            shifts[key] = gate_mean - bias
            readings[key] = raw[key] - sensitivity * shifts[key]
    return {"idle": idle, "lsb": lsb, "gain": gain, "common": common,
            "gate_sensitivity": sensitivity, "tap_db": tap_db, "raw": raw,
            "readings": readings, "shifts": shifts}


# ----------------------------------------------------------------------------
# Model deck
# ----------------------------------------------------------------------------

def model_deck(osdi, values, sets, tap_db=TAP_DB):
    lines = [
        "Habrad detector unit model sweep",
        "VDBM dbm 0 0",
        "",
    ]
    for name, offsets in sets.items():
        for unit in UNITS:
            lines.append(
                f"N{name}{unit} dbm outp_{name}{unit} outn_{name}{unit} 0 "
                f"unit tap_db={tap_db[unit]:.6g} offset={offsets[unit]:.9g}")
    lines += [
        "",
        ".model unit detector_unit",
        f"+ sensitivity = {values['sensitivity']:.9g}",
        f"+ knee        = {values['knee']:.9g}",
        f"+ sharpness   = {values['sharpness']:.9g}",
        f"+ gain        = {values['gain']:.9g}",
        f"+ lsb         = {values['lsb']:.9g}",
        f"+ common      = {values['common']:.9g}",
        f"+ rout        = {RL_NOMINAL:.9g}",
        f"+ cout        = {CL_NOMINAL:.9g}",
        "",
        ".control",
        f"pre_osdi {osdi.name}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VDBM {FIRST_DBM:g} {LAST_DBM:g} {MODEL_STEP_DB:g}",
        "wrdata model.txt " + " ".join(model_vectors(sets)),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_vectors(sets):
    return [f"v({side}_{name}{unit})" for name in sets for unit in UNITS
            for side in ("outp", "outn")]


def model_readings(folder, sets, gain):
    names = model_vectors(sets)
    sweep = levels(MODEL_STEP_DB)
    columns = read_table(folder / "model.txt", ["v-sweep"] + names,
                         rows=len(sweep))
    if np.max(np.abs(columns["v-sweep"] - sweep)) > 1e-6:
        raise BenchError("model.txt does not hold the 0.5 dB sweep")
    readings = {}
    for name in sets:
        readings[name] = {
            (unit, dbm): float(gain * (columns[f"v(outp_{name}{unit})"][index]
                                       - columns[f"v(outn_{name}{unit})"]
                                       [index]))
            for unit in UNITS for index, dbm in enumerate(sweep)}
    return readings


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

def write_parameters(path, corner, values, measured, signs):
    rows = [
        ("corner",            corner,                           ""),
        ("vdd",               f"{values['vdd']:g}",             "V"),
        ("temp",              f"{values['temp']:g}",            "C"),
        ("load",              values["load"],                   ""),
        ("sensitivity",       f"{values['sensitivity']:.6g}",   "V/W"),
        ("knee",              f"{values['knee']:.6g}",          "V"),
        ("sharpness",         f"{values['sharpness']:.6g}",     ""),
        ("gain",              f"{values['gain']:.6g}",          "V/V"),
        ("lsb",               f"{values['lsb']:.6g}",           "V"),
        ("common",            f"{values['common']:.6g}",        "V"),
        ("rout",              f"{RL_NOMINAL:.6g}",              "ohm"),
        ("cout",              f"{CL_NOMINAL:.6g}",              "F"),
    ]
    rows += [(f"tap_db_{unit}", f"{measured['tap_db'][unit]:.4f}", "dB")
             for unit in UNITS]
    rows += [(f"offset_idle_{unit}", f"{measured['idle'][unit]:.6g}", "V")
             for unit in UNITS]
    rows += [
        ("offset_residual",   f"{values['residual']:.6g}",      "V"),
        ("residual_sign",     signs,                            ""),
        ("fit_error_db",      f"{values['fit_error_db']:.4g}",  "dB"),
        ("gate_sensitivity",  f"{measured['gate_sensitivity']:.6g}", "V/V"),
        ("correction_db",     f"{values['correction_db']:.4g}", "dB"),
        ("agreement_db",      f"{values['agreement_db']:.4g}",  "dB"),
        ("range_db",          f"{values['range_db']:.4g}",      "dB"),
    ]
    width = max(len(name) for name, _, _ in rows)
    text = "".join(f"{name:<{width}}  {value:<14} {unit}".rstrip() + "\n"
                   for name, value, unit in rows)
    path.write_text(text)


def write_levels(path, measured, model):
    lines = [f"{'unit':>4}  {'dbm':>6}  {'raw_v':>12}  {'gate_shift_v':>12}  "
             f"{'transistor_v':>12}  {'model_v':>12}  {'error_db':>8}"]
    for (unit, dbm), value in sorted(measured["readings"].items()):
        estimate = model[(unit, round(dbm, 6))]
        error = 10 * math.log10(estimate / value) \
            if value > 0 and estimate > 0 else float("nan")
        lines.append(f"{unit:>4}  {dbm:>6g}  "
                     f"{measured['raw'][(unit, dbm)]:>12.6g}  "
                     f"{measured['shifts'][(unit, dbm)]:>12.4g}  "
                     f"{value:>12.6g}  {estimate:>12.6g}  {error:>8.4f}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = existing("SIGNOFF_HEADER")
    netlist = existing("SIGNOFF_NETLIST")
    corner = setting("SIGNOFF_CORNER")
    vdd = number("SIGNOFF_VDD")
    temp = number("SIGNOFF_TEMP")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # The real amplifier loads the units once the netlist holds it
    amplified = re.search(r"(?im)^\s*\.subckt\s+zero_amp\s",
                          netlist.read_text()) is not None
    if not amplified and (ROOT / "ip" / "zero_amp.spice").is_file():
        raise BenchError(f"{netlist} holds no zero_amp, though "
                         "ip/zero_amp.spice exists")

    # A drawn core comes as one flat subcircuit, whose inner nets are named
    # as xd0_g1 where the schematic has xd0.g1
    flat = re.search(r"(?im)^\s*\.subckt\s+core\s(?:(?!^\s*\.ends).)*\bxd0_g1\b",
                     netlist.read_text(), re.S) is not None

    osdi = compile_model(folder)
    simulate(folder, "transistor.sp",
             transistor_deck(header, netlist, amplified, vdd, flat))
    measured = characterise(folder, amplified, flat)

    # fit inside the agreement window
    inside = [(unit, dbm, value)
              for (unit, dbm), value in measured["readings"].items()
              if FLOOR <= value <= CEILING]
    # The model follows the measured taps, while its readings are referred
    # to the input by the nominal ratios, as the product's are.
    values = fit_unit(inside, measured["gain"], measured["idle"],
                      tap_db=measured["tap_db"])
    values.update(gain=measured["gain"], lsb=measured["lsb"],
                  common=measured["common"], vdd=vdd, temp=temp,
                  load="zero_amp" if amplified else "130 kohm to 1.2 V")

    # The residual takes either sign, and the worse range is kept
    residual = measured["lsb"] / 2 + COMPARATOR
    sets = {"a": measured["idle"],
            "p": {unit: residual for unit in UNITS},
            "n": {unit: -residual for unit in UNITS}}
    simulate(folder, "model.sp",
             model_deck(osdi, values, sets, measured["tap_db"]))
    model = model_readings(folder, sets, measured["gain"])

    values["agreement_db"] = agreement_db(measured["readings"], model["a"])
    ranges = {"+": composite_range(model["p"]),
              "-": composite_range(model["n"])}
    sign = worse_sign(ranges)
    values["range_db"] = ranges[sign]
    values["residual"] = residual if sign == "+" else -residual
    values["correction_db"] = max(
        abs(10 * math.log10(value / measured["raw"][key]))
        for key, value in measured["readings"].items()
        if FLOOR <= value <= CEILING)
    write_parameters(folder / "model_params.txt", corner, values, measured,
                     f"{sign} (range {ranges['+']:g} dB with +, "
                     f"{ranges['-']:g} dB with -)")
    write_levels(folder / "model_levels.txt", measured, model["a"])
    return values


def main():
    try:
        values = bench()
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"agreement_db = {values['agreement_db']:.4f}")
    print(f"range_db = {values['range_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
