#!/usr/bin/env python3
# ============================================================================
# model.py    Unit model from block simulations, checked on transistors
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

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

# Transistor check: each unit over its own window in 2 dB steps, unit 0
# from the lowest range start seen at any corner (ss_cold) to the top of
# its swing, the others 8 dB a tap higher
CHECK_FIRST    = -30.0
CHECK_LEVELS   = 14
LAST_DBM       = 12.0
STEP_DB        = 2.0
LEVEL_TIME     = 100e-9              # s a level

# The first level is held twice as long, because its coupling capacitor
# charges from no carrier at all and its gate tail would read 0.34 dB high
# after 100 ns (ss_cold, every unit alike)
FIRST_TIME     = 2 * LEVEL_TIME
WINDOW         = 40e-9               # s, read at the end of each level
MAX_STEP       = 1e-9                # s

# Model sweep
MODEL_FIRST    = -40.0
MODEL_STEP_DB  = 0.5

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

# The agreement window runs from the response of the transistor composite
# at its range's lower end up to the output swing, taken as the VOUT where
# the chain's incremental gain has fallen to half.
SWING_GAIN     = 0.5
HANDOVER_UP    = 0.6                 # V, as the range bench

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


def blocks_deck(header, netlist, vdd, flat):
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
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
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
# Transistor calibration and check
# ----------------------------------------------------------------------------

def cal_deck(header, netlist, folder):
    """benches/cal.sp with its includes written out for this folder."""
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
    deck = expand(ROOT / "benches" / "cal.sp")
    deck = deck.replace("$ROOT/build/cosim/habrad_cal.vvp", "./habrad_cal.vvp")
    if "$ROOT" in deck:
        raise BenchError("benches/cal.sp names $ROOT where no logic is")
    title, body = deck.split("\n", 1)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                      body])


def calibrate(folder, header, netlist):
    """Codes and trimmed residuals of the whole IP's own calibration."""
    output = simulate(folder, "cal.sp", cal_deck(header, netlist, folder))
    codes = {unit: int(round(echoed(output, f"code{unit}"))) for unit in UNITS}
    residuals = {unit: echoed(output, f"trimmed{unit}_mv") * 1e-3
                 for unit in UNITS}
    if not all(0 <= code <= 63 for code in codes.values()):
        raise BenchError(f"the calibration ended at codes {codes}")
    return codes, residuals


def check_levels(unit):
    """A unit's own window, 8 dB a tap above the one before."""
    first = CHECK_FIRST + TAP_DB[unit]
    return levels(first, last=first + STEP_DB * (CHECK_LEVELS - 1))


def staircase(steps):
    points = [f"0 {steps[0]:g}"]
    for index, dbm in enumerate(steps[1:], start=1):
        start = FIRST_TIME + (index - 1) * LEVEL_TIME
        points.append(f"{start:.6g} {dbm - STEP_DB:g} "
                      f"{start + 0.5e-9:.6g} {dbm:g}")
    return " ".join(points)


def check_gate(unit, flat):
    """Excited gate of the unit read in its own copy of the core."""
    return (f"v(xcore{unit}.xd{unit}_g1)" if flat
            else f"v(xcore{unit}.xd{unit}.g1)")


def check_vectors(flat):
    names = [f"v({node}{unit})" for unit in UNITS
             for node in ("dbm", "vout", "vzero")]
    return ["v(vb)"] + names + [check_gate(unit, flat) for unit in UNITS]


def check_deck(header, netlist, vdd, flat, codes):
    """Three copies of the analog top, each reading one unit over its window.

    Each copy has its own port, core, mux and amplifier, and only the read
    unit has its trim DAC, at the code of the transistor calibration with
    CENTRE high. The other units' outputs stay on the mux as in the IP.
    """
    stop = FIRST_TIME + (CHECK_LEVELS - 1) * LEVEL_TIME
    saved = " ".join(check_vectors(flat))
    lines = ["Habrad unit model: transistor check of the calibrated chain",
             f'.include "{header}"', f'.include "{netlist}"',
             "* Tighter than the default, because looser tolerances give the",
             "* excited gate a false rectified bias shift. KLU is faster here.",
             ".options reltol=1e-6 klu"]
    lines += ruled("Supply and bias")
    lines += supply(vdd)
    for unit in UNITS:
        outputs = " ".join(f"{side}{other}_{unit}" for other in UNITS
                           for side in ("N", "P"))
        selects = " ".join(f"S{unit}_{other}" for other in UNITS)
        pins = " ".join(f"T{unit}_{bit}" for bit in range(6))
        lines += ruled(f"Copy {unit}, reading unit {unit}")
        lines += [
            "* 50 ohm port whose available power in dBm is v(dbm)",
            f"BPORT{unit} port_src{unit} 0 V = 2*sqrt(0.1*pwr(10, "
            f"v(dbm{unit})/10)) * sin({2 * math.pi * FREQUENCY:.10g}*time)",
            f"RPORT{unit} port_src{unit} RFIN{unit} 50",
            f"VDBM{unit}  dbm{unit} 0 pwl({staircase(check_levels(unit))})",
            f"XCORE{unit} RFIN{unit} VB {outputs} VDD 0 core"]
        for bit, level in enumerate(bits(codes[unit])):
            lines.append(f"VT{unit}_{bit} T{unit}_{bit} 0 {level * vdd:g}")
        lines += [
            f"VC{unit}   C{unit} 0 {vdd:g}",
            f"XDAC{unit} P{unit}_{unit} N{unit}_{unit} {pins} C{unit} VBP "
            "VDD 0 trim_dac"]
        lines += [f"CW{side}{other}_{unit} {side}{other}_{unit} 0 40f"
                  for other in UNITS for side in ("N", "P")]
        for other in UNITS:
            level = vdd if other == unit else 0
            lines.append(f"VS{unit}_{other} S{unit}_{other} 0 {level:g}")
        lines += [
            f"XMUX{unit} {outputs} {selects} SELN{unit} SELP{unit} VDD 0 mux",
            f"XAMP{unit} SELN{unit} SELP{unit} VZERO{unit} VOUT{unit} VBN "
            "VDD 0 zero_amp",
            f"VREF{unit} zero_src{unit} 0 {VZERO:g}",
            f"RREF{unit} zero_src{unit} VZERO{unit} 1k",
            f"CREF{unit} VZERO{unit} 0 100p",
            f"CL{unit}   VOUT{unit} 0 5p",
            f"CWN{unit}S SELN{unit} 0 30f",
            f"CWP{unit}S SELP{unit} 0 30f",
            f"CWO{unit}  VOUT{unit} 0 50f"]
    lines += ruled("Run") + [
        ".control", f"save {saved}",
        f"tran {MAX_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
        f"write check.raw {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def check_readings(folder, flat, gate_sensitivity):
    """Staircase readings of VOUT-VZERO a unit.

    Through the linear Rb the mean gate voltage equals VB once settled. The
    rest is the tail of the 50 ns gate coupling after each step, which a
    100 ns level does not fully settle, so it is taken out to first order.
    """
    columns = read(folder, "check.raw", check_vectors(flat))
    time = columns["scale"]
    if time.size < 100 or np.any(np.diff(time) <= 0):
        raise BenchError("check.raw holds no rising time scale")
    readings, shifts = {}, {}
    for unit in UNITS:
        wave = columns[f"v(vout{unit})"] - columns[f"v(vzero{unit})"]
        for index, dbm in enumerate(check_levels(unit)):
            end = FIRST_TIME + index * LEVEL_TIME
            start = end - WINDOW
            level = window_mean(time, columns[f"v(dbm{unit})"], start, end)
            if abs(level - dbm) > 1e-3:
                raise BenchError(f"the staircase of unit {unit} reads "
                                 f"{level:.4g} dBm where {dbm:g} dBm is due")
            shift = (window_mean(time, columns[check_gate(unit, flat)], start,
                                 end)
                     - window_mean(time, columns["v(vb)"], start, end))
            shifts[(unit, dbm)] = shift
            readings[(unit, dbm)] = (window_mean(time, wave, start, end)
                                     - gate_sensitivity * shift)
    return readings, shifts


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


def gate_sensitivity(unit):
    """VOUT per volt of mean gate shift on the excited device alone."""
    ut = unit_model.thermal_voltage(unit.temp)
    args = (unit.vt, unit.slope, unit.ispec, unit.theta, ut)
    delta = 1e-4
    gm = (unit_model.drain(unit.vb + delta, *args)
          - unit_model.drain(unit.vb - delta, *args)) / (2 * delta)
    return float(unit.gain * unit.rl * gm)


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


def agreement(transistor, model, floor, ceiling):
    """Worst |dB| of model over transistor inside the window, and where."""
    worst = None
    for (unit, dbm), value in sorted(transistor.items()):
        if value < floor or value + VZERO > ceiling:
            continue
        estimate = model.get((unit, dbm))
        if estimate is None:
            raise BenchError(f"the model has no point for unit {unit} at "
                             f"{dbm:g} dBm")
        if not estimate > 0:
            raise BenchError(f"the model gives {estimate:.4g} V for unit "
                             f"{unit} at {dbm:g} dBm")
        error = 10 * math.log10(estimate / value)
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, unit, dbm)
    if worst is None:
        raise BenchError("no transistor point lies inside the agreement "
                         "window")
    return worst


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


def write_levels(path, check, shifts, model, floor, ceiling):
    lines = [f"{'unit':>4}  {'dbm':>6}  {'gate_shift_v':>12}  "
             f"{'transistor_v':>12}  {'model_v':>12}  {'error_db':>8}  "
             "judged"]
    for (unit, dbm), value in sorted(check.items()):
        estimate = model[(unit, dbm)]
        error = 10 * math.log10(estimate / value) \
            if value > 0 and estimate > 0 else float("nan")
        judged = "yes" if floor <= value and value + VZERO <= ceiling \
            else "no"
        lines.append(f"{unit:>4}  {dbm:>6g}  {shifts[(unit, dbm)]:>12.4g}  "
                     f"{value:>12.6g}  {estimate:>12.6g}  {error:>8.4f}  "
                     f"{judged}")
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


def block_card(folder, header, netlist, vdd, temp, flat):
    """Block simulations at the corner and the model card they give."""
    simulate(folder, "blocks.sp", blocks_deck(header, netlist, vdd, flat))
    op = point(folder, "op.raw", chain_vectors())
    simulate(folder, "drain.sp", drain_deck(header, netlist, vdd,
                                            op["v(vb)"], op["v(outn0)"]))
    drain = read(folder, "drain.raw", ["i(vhold)"])
    card = model_card(folder, temp, drain, flat)
    simulate(folder, "comparator.sp", comparator_deck(header, netlist, vdd))
    return card


def corner_card(folder, header, netlist, vdd, temp):
    """Block simulations, the model card and the comparator threshold."""
    flat = drawn_core(netlist)
    osdi = compile_model(folder)
    unit, coupling, untrimmed, extra = block_card(folder, header, netlist,
                                                  vdd, temp, flat)
    level, hysteresis = threshold(folder, vdd)
    searched = {index: unit_model.search(unit, untrimmed[index], level)
                for index in UNITS}
    return flat, osdi, unit, coupling, untrimmed, extra, level, hysteresis, \
        searched


def print_codes(codes, residuals, searched):
    print(f"{'unit':>4}  {'cal code':>8}  {'model code':>10}  "
          f"{'cal residual mV':>15}  {'model residual mV':>17}")
    for index in UNITS:
        cal_code = "-" if codes is None else codes[index]
        cal_residual = "-" if residuals is None \
            else f"{residuals[index] * 1e3:.3f}"
        print(f"{index:>4}  {cal_code:>8}  {searched[index][0]:>10}  "
              f"{cal_residual:>15}  {searched[index][1] * 1e3:>17.3f}")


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
    print_codes(None, None, searched)
    print(f"comparator threshold {level * 1e3:.3f} mV, hysteresis "
          f"{hysteresis * 1e3:.3f} mV")
    print(f"range at 0.5 dB steps: {result.range_db:g} dB from "
          f"{result.first_dbm:g} dBm")
    return result.range_db


def model_check(folder, corner, header, netlist, vdd, temp):
    """The model against an independent transient of the calibrated chain."""
    flat, osdi, unit, coupling, untrimmed, extra, level, hysteresis, \
        searched = corner_card(folder, header, netlist, vdd, temp)

    # calibration on transistors, then the calibrated chain
    codes, residuals = calibrate(folder, header, netlist)
    simulate(folder, "check.sp", check_deck(header, netlist, vdd, flat,
                                            codes))
    check, shifts = check_readings(folder, flat, gate_sensitivity(unit))

    # the model at the transistors' codes, and at its own
    sets = {
        "t": {index: (unit_model.offset_for(unit, residuals[index],
                                            codes[index]), codes[index], 1)
              for index in UNITS},
        "m": {index: (untrimmed[index], searched[index][0], 1)
              for index in UNITS},
    }
    couplings = {name: coupling for name in sets}
    simulate(folder, "model.sp", model_deck(osdi, unit, couplings, sets))
    model = model_readings(folder, unit, couplings, sets)

    # ranges and agreement
    chosen, transistor_range = composite(check, STEP_DB)
    floor = next(reading.response for reading in chosen
                 if reading.dbm == transistor_range.first_dbm)
    ceiling = extra["swing_edge"]
    error, worst_unit, worst_dbm = agreement(check, model["t"], floor,
                                             ceiling)
    _, model_range_2db = composite(model["t"], STEP_DB)
    _, own_range = composite(model["m"], MODEL_STEP_DB)

    rows = [
        ("threshold_v", level), ("hysteresis_v", hysteresis),
        ("floor_v", floor), ("ceiling_v", ceiling),
        ("range_2db_transistor", transistor_range.range_db),
        ("range_2db_model", model_range_2db.range_db),
        ("range_05db_model", own_range.range_db),
    ]
    for index in UNITS:
        rows += [(f"untrimmed_{index}", untrimmed[index]),
                 (f"code_cal_{index}", codes[index]),
                 (f"code_model_{index}", searched[index][0]),
                 (f"residual_cal_{index}", residuals[index]),
                 (f"residual_model_{index}", searched[index][1])]
    write_card(folder / "model_card.txt", corner, unit, coupling, extra, rows)
    write_levels(folder / "model_levels.txt", check, shifts, model["t"],
                 floor, ceiling)

    print(f"model card: {folder / 'model_card.txt'}")
    print_codes(codes, residuals, searched)
    print(f"comparator threshold {level * 1e3:.3f} mV, hysteresis "
          f"{hysteresis * 1e3:.3f} mV")
    print(f"range at 2 dB steps: transistors {transistor_range.range_db:g} dB "
          f"from {transistor_range.first_dbm:g} dBm, model "
          f"{model_range_2db.range_db:g} dB from "
          f"{model_range_2db.first_dbm:g} dBm, difference "
          f"{model_range_2db.range_db - transistor_range.range_db:+g} dB")
    if transistor_range.first_dbm == CHECK_FIRST:
        print(f"note: the transistors' range starts at the first level of "
              f"the check, {CHECK_FIRST:g} dBm, and may reach lower")
    print(f"agreement window {floor * 1e3:.2f} mV to VOUT {ceiling:.3f} V, "
          f"worst {error:+.3f} dB on unit {worst_unit} at {worst_dbm:g} dBm")
    return abs(error)


def bench(check):
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = existing("SIGNOFF_HEADER")
    netlist = existing("SIGNOFF_NETLIST")
    corner = setting("SIGNOFF_CORNER")
    vdd = number("SIGNOFF_VDD")
    temp = number("SIGNOFF_TEMP")
    (folder / ".spiceinit").write_text(SPICEINIT)
    if check:
        return "agreement_db", model_check(folder, corner, header, netlist,
                                           vdd, temp)
    return "range_db", model_range(folder, corner, header, netlist, vdd, temp)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--check"]):
        print("usage: model.py [--check]", file=sys.stderr)
        return 2
    try:
        name, value = bench(argv == ["--check"])
    except (BenchError, unit_model.ModelError, raw.RawFileError, ValueError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
