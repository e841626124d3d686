#!/usr/bin/env python3
# ============================================================================
# model.py    Unit model from block simulations, and its own range
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habrad import fit, raw  # noqa: E402
from habrad import model as unit_model  # noqa: E402

# ----------------------------------------------------------------------------
# Sweeps and windows
# ----------------------------------------------------------------------------

UNITS          = (0, 1, 2)
TAP_DB         = [0.0, 8.0, 16.0]    # nominal, refers readings to the input
FREQUENCY      = 1e9                 # Hz
VZERO          = 0.4                 # V
MID_CODE       = 32

# Model sweep, from the lowest level of the range bench to its highest
MODEL_FIRST    = -40.0
LAST_DBM       = 12.0
MODEL_STEP_DB  = 0.5
STEP_DB        = 2.0                 # dB, the range bench's step

# Block sweeps
GATE_SPAN      = 0.35                # V either side of VB
GATE_STEP      = 5e-3                # V
INJECT_TOP     = 30e-6               # A into OUTN0
INJECT_STEP    = 0.5e-6              # A
DAC_CODES      = (0, 31, 33, 63)

# Comparator threshold: a staircase up, then down, one strobe a step
THRESHOLD_SPAN = 3e-3                # V either side of zero
THRESHOLD_STEP = 0.2e-3              # V
STROBE_PERIOD  = 200e-9              # s

# The output swing's edge, printed in the card, is the VOUT where the
# chain's incremental gain has fallen to half.
SWING_GAIN     = 0.5
HANDOVER_UP    = 0.6                 # V, as the range bench

# Agreement with the transistors: in dB where either reading exceeds this,
# in LSB of the trim DAC where both lie at or below it
AGREEMENT_SPLIT = 8e-3               # V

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
    return output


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


def read(folder, name, vectors):
    """Named vectors of a raw file, all finite."""
    path = folder / name
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    try:
        data = raw.read(path)
        columns = {vector: np.real(data.vector(vector)) for vector in vectors}
        columns["scale"] = np.real(data.scale)
    except (raw.RawFileError, KeyError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    for vector, values in columns.items():
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise BenchError(f"{path}: {vector} is empty or not finite")
    return columns


def point(folder, name, vectors):
    columns = read(folder, name, vectors)
    return {vector: float(columns[vector][0]) for vector in vectors}


def echoed(output, name):
    """A figure that a deck echoed as `name = value`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output,
                       re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the deck printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def levels(first, step=STEP_DB, last=LAST_DBM):
    count = int(round((last - first) / step)) + 1
    return [round(first + step * index, 6) for index in range(count)]


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def gate(unit, flat):
    """Excited gate of a unit, in the schematic or in a flat extraction."""
    return f"v(xcore.xd{unit}_g1)" if flat else f"v(xcore.xd{unit}.g1)"


def ruled(title):
    return ["", "* " + "-" * 76, f"* {title}", "* " + "-" * 76]


def supply(vdd, vb_node="VB"):
    return [
        "VSUP  VDD 0 {vdd}".replace("{vdd}", f"{vdd:g}"),
        "IBIAS 0 IBIAS 10u",
        "RIB   IBIAS 0 1meg",
        f"XBIAS IBIAS {vb_node} VBN VBP VDD 0 bias",
    ]


def trim_dacs(vdd, codes, centres):
    lines = []
    for unit in UNITS:
        for bit, level in enumerate(bits(codes[unit])):
            lines.append(f"VT{unit}_{bit} T{unit}_{bit} 0 {level * vdd:g}")
        lines.append(f"VC{unit}   C{unit} 0 {centres[unit] * vdd:g}")
        pins = " ".join(f"T{unit}_{bit}" for bit in range(6))
        lines.append(f"XDAC{unit} OUTP{unit} OUTN{unit} {pins} C{unit} VBP "
                     "VDD 0 trim_dac")
    lines.append("* wire loads of the analog top")
    for unit in UNITS:
        lines.append(f"CWN{unit} OUTN{unit} 0 40f")
        lines.append(f"CWP{unit} OUTP{unit} 0 40f")
    return lines


def chains(vdd):
    """One selected mux and amplifier a unit, so all three read at once.

    A unit therefore carries two more mux pairs, switched off, than in the
    analog top.
    """
    lines = []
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
            f"CREF{chain} VZERO{chain} 0 100p",
            f"CL{chain}   VOUT{chain} 0 5p",
            f"CWN{chain}S SELN{chain} 0 30f",
            f"CWP{chain}S SELP{chain} 0 30f",
            f"CWO{chain}  VOUT{chain} 0 50f",
        ]
    return lines


def alter_code(unit, code, vdd):
    return [f"alter VT{unit}_{bit} dc = {level * vdd:g}"
            for bit, level in enumerate(bits(code))]


CORE = "XCORE RFIN VB OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 VDD 0 core"


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def chain_vectors():
    names = ["v(vb)"]
    names += [f"v({node}{unit})" for unit in UNITS
              for node in ("outn", "outp", "vout", "vzero")]
    return names


def blocks_deck(header, netlist, vdd, flat, frequency=FREQUENCY):
    """Operating points, trim steps, chain transfer and gate coupling."""
    vectors = " ".join(chain_vectors())
    gates = " ".join(gate(unit, flat) for unit in UNITS)
    lines = ["Habrad unit model: operating points, trim DAC, chain, coupling",
             f'.include "{header}"', f'.include "{netlist}"',
             ".options reltol=1e-6 klu"]
    lines += ruled("Supply, bias and port")
    lines += supply(vdd)
    lines += ["VPORT port_src 0 dc 0 ac 1", "RPORT port_src RFIN 50"]
    lines += ruled("Core, trim DACs at code 32 and amplifier chains")
    lines += [CORE] + trim_dacs(vdd, {u: MID_CODE for u in UNITS},
                                {u: 0 for u in UNITS}) + chains(vdd)
    lines += ["IINJ OUTN0 0 0"]
    lines += ruled("Runs") + [".control", "op", f"write op.raw {vectors}"]
    for code in DAC_CODES:
        lines += alter_code(0, code, vdd)
        lines += ["op", f"write dac_{code}.raw {vectors}"]
    lines += alter_code(0, MID_CODE, vdd)
    lines += [f"alter VC0 dc = {vdd:g}", "op", f"write centre.raw {vectors}",
              "alter VC0 dc = 0",
              f"dc IINJ 0 {INJECT_TOP:g} {INJECT_STEP:g}",
              f"write inject.raw {vectors}",
              f"ac lin 1 {frequency:g} {frequency:g}",
              f"write coupling.raw {gates}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def drain_deck(header, netlist, vdd, vb, outn):
    """Excited device current against its gate, drain held at its point."""
    lines = ["Habrad unit model: drain current of the excited device",
             f'.include "{header}"', f'.include "{netlist}"',
             ".options reltol=1e-6 klu"]
    lines += ruled("Supply, gate bias and held drain")
    lines += [f"VSUP  VDD 0 {vdd:g}", f"VVB   VB 0 {vb:.9g}",
              f"VHOLD OUTN0 0 {outn:.9g}", "RPORT RFIN 0 50", CORE]
    lines += ruled("Sweep") + [
        ".control",
        "* the device is off with its gate at 0 V, the zero of its current",
        "alter VVB dc = 0", "op", "write off.raw i(vhold)",
        f"dc VVB {vb - GATE_SPAN:.9g} {vb + GATE_SPAN + GATE_STEP / 2:.9g} "
        f"{GATE_STEP:g}",
        "write drain.raw i(vhold)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def threshold_levels():
    half = int(round(THRESHOLD_SPAN / THRESHOLD_STEP))
    up = [THRESHOLD_STEP * k for k in range(-half, half + 1)]
    return up + up[::-1]


def comparator_deck(header, netlist, vdd):
    """Comparator decisions over a slow staircase, up and then down."""
    steps = threshold_levels()
    points = ["0 0"]
    for index, level in enumerate(steps):
        # the input moves 10 ns after the strobe before ends
        start = 2 * STROBE_PERIOD + index * STROBE_PERIOD - 120e-9
        points.append(f"{start:.6g} {points[-1].split()[-1]} "
                      f"{start + 1e-9:.6g} {level:.6g}")
    stop = 2 * STROBE_PERIOD + len(steps) * STROBE_PERIOD
    lines = ["Habrad unit model: comparator threshold",
             f'.include "{header}"', f'.include "{netlist}"',
             ".options reltol=1e-5"]
    lines += ruled("Supply, bias and inputs")
    lines += supply(vdd)
    lines += [
        "* INN is VZERO behind 1 kohm and 100 pF, INP the amplifier output",
        f"VZERO ZSRC 0 {VZERO:g}", "RZERO ZSRC INN 1k", "CZERO INN 0 100p",
        f"VBASE BASE 0 {VZERO:g}",
        "VSTEP PSRC BASE pwl(" + " ".join(points) + ")",
        "ROUT  PSRC INP 1k", "COUT  INP 0 5p",
        "* strobe high for 50 ns in each 200 ns, as from the logic",
        f"VSTR  STRS 0 pulse(0 {vdd:g} 20n 1n 1n 49n {STROBE_PERIOD:g})",
        "RSTR  STRS STROBE 200",
        "XCMP  INP INN STROBE DECISION VBP VDD 0 comparator",
        "CDEC  DECISION 0 5f"]
    lines += ruled("Run") + [
        ".control",
        "save v(decision) v(inp) v(inn) v(strobe)",
        f"tran 1n {stop:.6g} 0 1n",
        "write comparator.raw v(decision) v(inp) v(inn) v(strobe)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def threshold(folder, vdd):
    """Mean of the thresholds met going up and going down, in volts."""
    columns = read(folder, "comparator.raw",
                   ["v(decision)", "v(inp)", "v(inn)"])
    time = columns["scale"]
    steps = threshold_levels()
    decisions, inputs = [], []
    for index in range(len(steps)):
        # read just before the strobe falls
        at = 2 * STROBE_PERIOD + index * STROBE_PERIOD + 68e-9
        decisions.append(np.interp(at, time, columns["v(decision)"]))
        inputs.append(np.interp(at, time, columns["v(inp)"])
                      - np.interp(at, time, columns["v(inn)"]))
    decisions = np.array(decisions) > vdd / 2
    inputs = np.array(inputs)
    half = len(steps) // 2
    found = []
    for sequence, values in ((decisions[:half], inputs[:half]),
                             (decisions[half:][::-1], inputs[half:][::-1])):
        flips = np.flatnonzero(np.diff(sequence.astype(int)))
        if len(flips) != 1 or sequence[0] or not sequence[-1]:
            raise BenchError("the comparator's decisions over the "
                             "staircase do not turn high exactly once")
        k = flips[0]
        found.append((values[k] + values[k + 1]) / 2)
    return float(np.mean(found)), float(found[0] - found[1])


# ----------------------------------------------------------------------------
# Whole-IP decks of benches/
# ----------------------------------------------------------------------------

def bench_deck(header, netlist, folder, name):
    """benches/NAME with its includes written out for this folder.

    The deck's .inc files are written in, the cells come from the header
    and netlist of the run, and the compiled logic is copied beside it.
    """
    def expand(path):
        text = path.read_text()

        def include(match):
            target = (path.parent / match.group(1).strip('"')).resolve()
            if target.suffix == ".inc":
                return expand(target)
            return f'.include "{target}"'
        return re.sub(r"(?im)^\.include\s+(\S+)\s*$", include, text)

    logic = ROOT / "build" / "cosim" / "habrad_cal.vvp"
    if not logic.is_file():
        raise BenchError(f"no compiled logic at {logic}; run make cosim")
    shutil.copy(logic, folder / "habrad_cal.vvp")
    deck = expand(ROOT / "benches" / name)
    deck = deck.replace("$ROOT/build/cosim/habrad_cal.vvp", "./habrad_cal.vvp")
    if "$ROOT" in deck:
        raise BenchError(f"benches/{name} names $ROOT where no logic is")
    title, body = deck.split("\n", 1)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                      body])


# ----------------------------------------------------------------------------
# Model card from the block simulations
# ----------------------------------------------------------------------------

def response_at(values, unit):
    return values[f"v(vout{unit})"] - values[f"v(vzero{unit})"]


def model_card(folder, temp, drain, flat):
    vectors = chain_vectors()
    op = point(folder, "op.raw", vectors)
    dac = {code: point(folder, f"dac_{code}.raw", vectors)
           for code in DAC_CODES}
    dac[MID_CODE] = op
    centred = point(folder, "centre.raw", vectors)

    # trim DAC at the end of the search, and across its span
    lsb = (response_at(dac[33], 0) - response_at(dac[31], 0)) / 2
    span_lsb = (response_at(dac[63], 0) - response_at(dac[0], 0)) / 63
    centre_step = response_at(centred, 0) - response_at(op, 0)
    if not (lsb > 0 and span_lsb > 0 and centre_step > 0):
        raise BenchError(f"the trim DAC gives lsb {lsb:.4g} V, span "
                         f"{span_lsb:.4g} V and centre {centre_step:.4g} V")

    # chain transfer from a current drawn out of OUTN0
    inject = read(folder, "inject.raw", vectors)
    current = inject["scale"]
    outputs = ((inject["v(outp0)"] - inject["v(outn0)"])
               - (op["v(outp0)"] - op["v(outn0)"]))
    responses = ((inject["v(vout0)"] - inject["v(vzero0)"])
                 - response_at(op, 0))
    try:
        chain = unit_model.fit_chain(current, outputs, responses,
                                     vzero=op["v(vzero0)"])
    except unit_model.ModelError as error:
        raise BenchError(str(error)) from None
    slope = np.gradient(responses, current)
    fallen = np.flatnonzero(slope < SWING_GAIN * slope[0])
    if fallen.size == 0:
        raise BenchError("the chain sweep never reaches the output swing")
    swing_edge = float(inject["v(vout0)"][fallen[0]])

    # gate coupling at the carrier, per volt of port source
    coupling_run = raw.read(folder / "coupling.raw")
    coupling = [float(abs(coupling_run.vector(gate(unit, flat))[0]))
                for unit in UNITS]
    if not all(value > 0 for value in coupling):
        raise BenchError(f"a gate reads no carrier: {coupling}")

    # excited device
    off = point(folder, "off.raw", ["i(vhold)"])["i(vhold)"]
    try:
        device = unit_model.fit_drain(drain["scale"],
                                      off - drain["i(vhold)"], temp)
    except unit_model.ModelError as error:
        raise BenchError(str(error)) from None

    unit = unit_model.Unit(
        vb=op["v(vb)"], vt=device["vt"], slope=device["slope"],
        ispec=device["ispec"], theta=device["theta"], rl=chain["rl"],
        common=op["v(outp0)"], gain=chain["gain"], swing=chain["swing"],
        sharpness=chain["sharpness"], lsb=lsb, centre_step=centre_step,
        temp=temp, vzero=op["v(vzero0)"]).check()
    untrimmed = {u: response_at(op, u) for u in UNITS}
    extra = {"span_lsb": span_lsb, "swing_edge": swing_edge,
             "drain_fit_error": device["fit_error"],
             "chain_fit_error": chain["fit_error"]}
    return unit, coupling, untrimmed, extra


# ----------------------------------------------------------------------------
# Model sweep
# ----------------------------------------------------------------------------

def model_deck(osdi, unit, couplings, sets):
    lines = ["Habrad detector unit model sweep", "VDBM dbm 0 0",
             f"VZ   vzero 0 {unit.vzero:.9g}", ""]
    for name, instances in sets.items():
        for index in UNITS:
            offset, code, centre = instances[index]
            lines.append(
                f"N{name}{index} dbm outp_{name}{index} outn_{name}{index} "
                f"vout_{name}{index} vzero 0 unit "
                f"coupling={couplings[name][index]:.9g} offset={offset:.9g} "
                f"code={code} centre={centre}")
    lines += ["", ".model unit detector_unit"]
    for name in ("vb", "vt", "slope", "ispec", "theta", "rl", "cl", "common",
                 "gain", "swing", "sharpness", "lsb", "centre_step",
                 "rsource"):
        lines.append(f"+ {name:<11} = {getattr(unit, name):.12g}")
    names = " ".join(f"v(vout_{name}{index})" for name in sets
                     for index in UNITS)
    lines += ["", ".control", f"pre_osdi {osdi.name}",
              f"option temp={unit.temp:g}",
              f"dc VDBM {MODEL_FIRST:g} {LAST_DBM:g} {MODEL_STEP_DB:g}",
              f"write model.raw {names}", ".endc", ".end", ""]
    return "\n".join(lines)


def model_readings(folder, unit, couplings, sets):
    names = [f"v(vout_{name}{index})" for name in sets for index in UNITS]
    columns = read(folder, "model.raw", names)
    sweep = levels(MODEL_FIRST, MODEL_STEP_DB)
    if columns["scale"].size != len(sweep) \
            or np.max(np.abs(columns["scale"] - sweep)) > 1e-6:
        raise BenchError("model.raw does not hold the 0.5 dB sweep")
    readings = {}
    for name, instances in sets.items():
        readings[name] = {}
        for index in UNITS:
            values = columns[f"v(vout_{name}{index})"] - unit.vzero
            mirror = unit_model.response(unit, np.array(sweep),
                                         couplings[name][index],
                                         *instances[index])
            if np.max(np.abs(values - mirror)) > 1e-6 + 1e-5 * np.max(
                    np.abs(mirror)):
                raise BenchError(f"the Verilog-A model and its Python "
                                 f"mirror differ on unit {index}")
            for dbm, value in zip(sweep, values):
                readings[name][(index, dbm)] = float(value)
    return readings


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def composite(readings, step):
    table = [(unit, dbm, value) for (unit, dbm), value
             in sorted(readings.items())
             if math.isclose((dbm - MODEL_FIRST) / step,
                             round((dbm - MODEL_FIRST) / step), abs_tol=1e-9)]
    chosen = fit.handover(table, HANDOVER_UP)
    dbm = np.array([reading.dbm for reading in chosen])
    referred = fit.referred_db([reading.response for reading in chosen],
                               [reading.unit for reading in chosen], TAP_DB)
    return chosen, fit.conformance(dbm, referred, band=1.0)


class Agreement(NamedTuple):
    db: float               # worst model error in dB, model over transistor
    db_at: tuple            # its (unit, dbm)
    db_points: int
    lsb: float              # worst model error in LSB, model less transistor
    lsb_at: tuple
    lsb_points: int


def agreement(transistor, model, lsb, split=AGREEMENT_SPLIT):
    """The model against every transistor reading, (unit, dbm) to volts.

    Where either reading exceeds split the error is in dB, and where both
    lie at or below it, in LSB of the trim DAC, since a reading near zero
    has no useful ratio. Each side needs a point, and the worst is the
    largest magnitude, kept with its sign.
    """
    if not lsb > 0:
        raise BenchError(f"the trim DAC's LSB is {lsb:.4g} V")
    worst = {"db": (0.0, None, 0), "lsb": (0.0, None, 0)}
    for (unit, dbm), value in sorted(transistor.items()):
        estimate = model.get((unit, dbm))
        if estimate is None:
            raise BenchError(f"the model has no point for unit {unit} at "
                             f"{dbm:g} dBm")
        if not (math.isfinite(value) and math.isfinite(estimate)):
            raise BenchError(f"unit {unit} at {dbm:g} dBm reads "
                             f"{value:.4g} V and the model {estimate:.4g} V")
        if max(value, estimate) > split:
            if not min(value, estimate) > 0:
                raise BenchError(
                    f"unit {unit} at {dbm:g} dBm reads {value:.4g} V and "
                    f"the model {estimate:.4g} V, which have no ratio")
            side, error = "db", 10 * math.log10(estimate / value)
        else:
            side, error = "lsb", (estimate - value) / lsb
        largest, where, count = worst[side]
        if where is None or abs(error) > abs(largest):
            largest, where = error, (unit, dbm)
        worst[side] = (largest, where, count + 1)
    for side, (_, where, _) in worst.items():
        if where is None:
            raise BenchError(f"no reading falls on the {side} side of "
                             f"{split * 1e3:g} mV")
    return Agreement(*worst["db"], *worst["lsb"])


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def write_card(path, corner, unit, coupling, extra, rows):
    lines = [f"{'corner':<18} {corner}"]
    for name, value in vars(unit).items():
        lines.append(f"{name:<18} {value:.6g}")
    for index in UNITS:
        lines.append(f"{f'coupling_{index}':<18} {coupling[index]:.6g}")
    for name, value in list(extra.items()) + rows:
        text = f"{value:.6g}" if isinstance(value, float) else str(value)
        lines.append(f"{name:<18} {text}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def drawn_core(netlist):
    """Whether the netlist holds the drawn core, after checking its cells.

    A drawn core comes as one flat subcircuit, whose inner nets are named
    as xd0_g1 where the schematic has xd0.g1.
    """
    text = netlist.read_text()
    for cell in ("core", "trim_dac", "mux", "zero_amp", "comparator",
                 "bias"):
        if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text):
            raise BenchError(f"{netlist} holds no subcircuit {cell}")
    return re.search(r"(?im)^\s*\.subckt\s+core\s(?:(?!^\s*\.ends).)*"
                     r"\bxd0_g1\b", text, re.S) is not None


def block_card(folder, header, netlist, vdd, temp, flat, frequency=FREQUENCY):
    """Block simulations at the corner and the model card they give."""
    simulate(folder, "blocks.sp", blocks_deck(header, netlist, vdd, flat,
                                              frequency))
    op = point(folder, "op.raw", chain_vectors())
    simulate(folder, "drain.sp", drain_deck(header, netlist, vdd,
                                            op["v(vb)"], op["v(outn0)"]))
    drain = read(folder, "drain.raw", ["i(vhold)"])
    card = model_card(folder, temp, drain, flat)
    simulate(folder, "comparator.sp", comparator_deck(header, netlist, vdd))
    return card


def corner_card(folder, header, netlist, vdd, temp, frequency=FREQUENCY):
    """Block simulations, the model card and the comparator threshold."""
    flat = drawn_core(netlist)
    osdi = compile_model(folder)
    unit, coupling, untrimmed, extra = block_card(folder, header, netlist,
                                                  vdd, temp, flat, frequency)
    level, hysteresis = threshold(folder, vdd)
    searched = {index: unit_model.search(unit, untrimmed[index], level)
                for index in UNITS}
    return flat, osdi, unit, coupling, untrimmed, extra, level, hysteresis, \
        searched


def print_codes(searched, codes=None):
    """The model's own search, beside the codes the logic chose if given."""
    print(f"{'unit':>4}  {'logic code':>10}  {'model code':>10}  "
          f"{'model residual mV':>17}")
    for index in UNITS:
        logic = "-" if codes is None else codes[index]
        print(f"{index:>4}  {logic:>10}  {searched[index][0]:>10}  "
              f"{searched[index][1] * 1e3:>17.3f}")


def model_range(folder, corner, header, netlist, vdd, temp):
    """The model's own search and its range in 0.5 dB steps."""
    _, osdi, unit, coupling, untrimmed, extra, level, hysteresis, searched = \
        corner_card(folder, header, netlist, vdd, temp)
    sets = {"m": {index: (untrimmed[index], searched[index][0], 1)
                  for index in UNITS}}
    simulate(folder, "model.sp", model_deck(osdi, unit, {"m": coupling},
                                            sets))
    model = model_readings(folder, unit, {"m": coupling}, sets)
    _, result = composite(model["m"], MODEL_STEP_DB)

    rows = [("threshold_v", level), ("hysteresis_v", hysteresis),
            ("range_05db_model", result.range_db)]
    for index in UNITS:
        rows += [(f"untrimmed_{index}", untrimmed[index]),
                 (f"code_model_{index}", searched[index][0]),
                 (f"residual_model_{index}", searched[index][1])]
    write_card(folder / "model_card.txt", corner, unit, coupling, extra, rows)

    print(f"model card: {folder / 'model_card.txt'}")
    print_codes(searched)
    print(f"comparator threshold {level * 1e3:.3f} mV, hysteresis "
          f"{hysteresis * 1e3:.3f} mV")
    print(f"range at 0.5 dB steps: {result.range_db:g} dB from "
          f"{result.first_dbm:g} dBm")
    return result.range_db


def settings():
    """Run folder, cells and corner that signoff gives a command bench."""
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = existing("SIGNOFF_HEADER")
    netlist = existing("SIGNOFF_NETLIST")
    corner = setting("SIGNOFF_CORNER")
    vdd = number("SIGNOFF_VDD")
    temp = number("SIGNOFF_TEMP")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder, corner, header, netlist, vdd, temp


def entry(name, work, argv=None):
    """Run a command bench at the corner of the run and print its figures."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"usage: {name}.py", file=sys.stderr)
        return 2
    try:
        figures = work(*settings())
    except (BenchError, unit_model.ModelError, raw.RawFileError, ValueError,
            OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        if not math.isfinite(value):
            print(f"{name}: {figure} is {value}", file=sys.stderr)
            return 1
    for figure, value in figures.items():
        print(f"{figure} = {float(value)!r}")
    return 0


def main(argv=None):
    return entry("model", lambda *run: {"range_db": model_range(*run)},
                 argv)


if __name__ == "__main__":
    sys.exit(main())
