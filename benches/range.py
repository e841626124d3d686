#!/usr/bin/env python3
# ============================================================================
# range.py    Calibrated input range, slope and model agreement
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as bench  # noqa: E402
from habrad import fit, post, raw  # noqa: E402

# Slope read 4 dB either side of each unit's mid-range: the middle of the
# span where its reading is well above the trim residual and below
# compression at ss_cold
MID_DBM    = {0: -14.0, 1: -6.0, 2: 2.0}
SLOPE_SPAN = 4.0                     # dB either side


def frequency_ghz():
    text = os.environ.get("SIGNOFF_GHZ", "").strip()
    if not text:
        return 1.0
    try:
        value = float(text)
    except ValueError:
        raise bench.BenchError(f"SIGNOFF_GHZ is not a number: "
                               f"{text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise bench.BenchError(f"SIGNOFF_GHZ is {value}")
    return value


def range_deck(header, netlist, folder, flat, ghz):
    deck = bench.bench_deck(header, netlist, folder, "range.sp")
    deck, count = re.subn(r"(?m)^\.param ghz=\S+$", f".param ghz={ghz:g}",
                          deck)
    if count != 1:
        raise bench.BenchError("benches/range.sp holds no single "
                               ".param ghz")
    if not flat:
        deck = deck.replace("xdut.xcore.xd0_g1", "xdut.xcore.xd0.g1")
    return deck


def logic_codes(output):
    codes, centres = {}, {}
    for unit in bench.UNITS:
        codes[unit] = int(round(bench.echoed(output, f"code{unit}")))
        centres[unit] = int(round(bench.echoed(output, f"centre{unit}")))
        if not 0 <= codes[unit] <= 63 or centres[unit] not in (0, 1):
            raise bench.BenchError(f"the logic left unit {unit} at code "
                                   f"{codes[unit]}, centre {centres[unit]}")
    return codes, centres


def slopes(readings):
    values = {}
    for unit, middle in MID_DBM.items():
        low, high = middle - SLOPE_SPAN, middle + SLOPE_SPAN
        missing = [dbm for dbm in (low, high) if (unit, dbm) not in readings]
        if missing:
            raise bench.BenchError(f"unit {unit} has no reading at "
                                   f"{missing[0]:g} dBm")
        values[unit] = fit.slope_db_per_db(low, readings[(unit, low)],
                                           high, readings[(unit, high)])
    return values


def write_levels(path, readings, model, lsb):
    lines = [f"{'unit':>4}  {'dbm':>6}  {'transistor_v':>12}  "
             f"{'model_v':>12}  {'error':>8}  unit"]
    for (unit, dbm), value in sorted(readings.items()):
        estimate = model[(unit, dbm)]
        if max(value, estimate) > bench.AGREEMENT_SPLIT:
            error = 10 * math.log10(estimate / value) \
                if min(value, estimate) > 0 else float("nan")
            name = "dB"
        else:
            error, name = (estimate - value) / lsb, "LSB"
        lines.append(f"{unit:>4}  {dbm:>6g}  {value:>12.6g}  "
                     f"{estimate:>12.6g}  {error:>8.4f}  {name}")
    path.write_text("\n".join(lines) + "\n")


def calibrated_range(folder, corner, header, netlist, vdd, temp):
    ghz = frequency_ghz()

    # model card from the block simulations, and the model's own search
    flat, osdi, unit, coupling, untrimmed, extra, level, hysteresis, \
        searched = bench.corner_card(folder, header, netlist, vdd, temp,
                                     ghz * 1e9)

    # whole IP: calibration by the logic, then the sweep
    output = bench.simulate(folder, "range.sp",
                            range_deck(header, netlist, folder, flat, ghz))
    codes, centres = logic_codes(output)
    figures, notes = post.range_figures(folder, bench.TAP_DB)
    table = post.rf_on(post.staircase(raw.read(folder / "range.raw")))
    readings = {}
    for step in table:
        if (step.unit, step.dbm) in readings:
            raise bench.BenchError(f"unit {step.unit} is read twice at "
                                   f"{step.dbm:g} dBm")
        readings[(step.unit, step.dbm)] = step.response

    # slope about mid-range
    unit_slopes = slopes(readings)
    figures["slope_db_per_db"], _ = fit.worst(unit_slopes, "max", about=1.0)
    figures.update({f"slope{index}": value
                    for index, value in unit_slopes.items()})

    # the Verilog-A model at the logic's codes, with its own zero level
    sets = {"l": {index: (untrimmed[index], codes[index], centres[index])
                  for index in bench.UNITS}}
    bench.simulate(folder, "model.sp",
                   bench.model_deck(osdi, unit, {"l": coupling}, sets))
    model = bench.model_readings(folder, unit, {"l": coupling}, sets)["l"]
    agreement = bench.agreement(readings, model, unit.lsb)
    figures.update({
        "agreement_db": abs(agreement.db),
        "agreement_low_lsb": abs(agreement.lsb),
        "agreement_db_points": agreement.db_points,
        "agreement_low_points": agreement.lsb_points,
        "oxide_peak_v": bench.echoed(output, "oxide_peak_v"),
    })

    rows = [("threshold_v", level), ("hysteresis_v", hysteresis),
            ("range_2db_transistor", figures["range_db"]),
            ("agreement_db", figures["agreement_db"]),
            ("agreement_low_lsb", figures["agreement_low_lsb"])]
    for index in bench.UNITS:
        rows += [(f"untrimmed_{index}", untrimmed[index]),
                 (f"code_logic_{index}", codes[index]),
                 (f"centre_logic_{index}", centres[index]),
                 (f"code_model_{index}", searched[index][0]),
                 (f"residual_model_{index}", searched[index][1])]
    bench.write_card(folder / "model_card.txt", corner, unit, coupling,
                     extra, rows)
    write_levels(folder / "model_levels.txt", readings, model, unit.lsb)

    for note in notes:
        print(f"note: {note}")
    bench.print_codes(searched, codes)
    print(f"agreement: {agreement.db:+.3f} dB on unit {agreement.db_at[0]} "
          f"at {agreement.db_at[1]:g} dBm over {agreement.db_points} "
          f"readings above {bench.AGREEMENT_SPLIT * 1e3:g} mV, "
          f"{agreement.lsb:+.3f} LSB ({unit.lsb * 1e3:.3f} mV) on unit "
          f"{agreement.lsb_at[0]} at {agreement.lsb_at[1]:g} dBm over "
          f"{agreement.lsb_points} below")
    return figures


def main(argv=None):
    return bench.entry("range", calibrated_range, argv)


if __name__ == "__main__":
    sys.exit(main())
