#!/usr/bin/env python3
# ============================================================================
# model_sweeps.py    Model card, transfer curve and band at one corner
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as bench  # noqa: E402
from habrad import model as unit_model  # noqa: E402

# carrier frequencies of the band record, Hz
FREQUENCIES = np.round(np.arange(0.4e9, 2.55e9, 0.1e9), -6)


def coupling_deck(header, netlist, vdd, flat):
    """Gate coupling of each unit across the band, core loaded as in use."""
    gates = " ".join(bench.gate(unit, flat) for unit in bench.UNITS)
    lines = ["Habrad unit model: gate coupling across the band",
             f'.include "{header}"', f'.include "{netlist}"',
             ".options reltol=1e-6 klu"]
    lines += bench.ruled("Supply, bias and port")
    lines += bench.supply(vdd)
    lines += ["VPORT port_src 0 dc 0 ac 1", "RPORT port_src RFIN 50"]
    lines += bench.ruled("Core, trim DACs at code 32 and amplifier chains")
    lines += [bench.CORE] + bench.trim_dacs(
        vdd, {u: bench.MID_CODE for u in bench.UNITS},
        {u: 0 for u in bench.UNITS}) + bench.chains(vdd)
    lines += bench.ruled("Run") + [
        ".control",
        f"ac lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
        f"write band.raw {gates}", ".endc", ".end", ""]
    return "\n".join(lines)


def sweeps():
    folder = Path(bench.setting("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = bench.existing("SIGNOFF_HEADER")
    netlist = bench.existing("SIGNOFF_NETLIST")
    corner = bench.setting("SIGNOFF_CORNER")
    vdd = bench.number("SIGNOFF_VDD")
    temp = bench.number("SIGNOFF_TEMP")
    (folder / ".spiceinit").write_text(bench.SPICEINIT)
    flat = bench.drawn_core(netlist)
    osdi = bench.compile_model(folder)

    # model card and the search on the model, as in the model bench
    unit, coupling, untrimmed, extra = bench.block_card(folder, header,
                                                        netlist, vdd, temp,
                                                        flat)
    level, _ = bench.threshold(folder, vdd)
    searched = {index: unit_model.search(unit, untrimmed[index], level)
                for index in bench.UNITS}

    # coupling across the band
    bench.simulate(folder, "band.sp", coupling_deck(header, netlist, vdd,
                                                    flat))
    band = bench.read(folder, "band.raw",
                      [bench.gate(index, flat) for index in bench.UNITS])
    frequencies = band["scale"]
    if frequencies.size != FREQUENCIES.size \
            or np.max(np.abs(frequencies - FREQUENCIES)) > 1e3:
        raise bench.BenchError("band.raw does not hold the band's "
                               "frequencies")
    couplings = {f"f{k}": [float(np.abs(band[bench.gate(index, flat)][k]))
                           for index in bench.UNITS]
                 for k in range(frequencies.size)}

    # one model sweep holds every frequency, each with its own couplings
    instances = {index: (untrimmed[index], searched[index][0], 1)
                 for index in bench.UNITS}
    sets = {name: instances for name in couplings}
    bench.simulate(folder, "model.sp",
                   bench.model_deck(osdi, unit, couplings, sets))
    readings = bench.model_readings(folder, unit, couplings, sets)

    lines = ["frequency_hz,unit,dbm,response_v"]
    ranges = {}
    for k, name in enumerate(couplings):
        for (index, dbm), value in sorted(readings[name].items()):
            lines.append(f"{frequencies[k]:.6g},{index},{dbm:g},{value:.9g}")
        _, result = bench.composite(readings[name], bench.MODEL_STEP_DB)
        ranges[frequencies[k]] = result
    (folder / "sweep.csv").write_text("\n".join(lines) + "\n")

    rows = [("threshold_v", level)]
    for index in bench.UNITS:
        rows += [(f"untrimmed_{index}", untrimmed[index]),
                 (f"code_model_{index}", searched[index][0]),
                 (f"residual_model_{index}", searched[index][1])]
    bench.write_card(folder / "model_card.txt", corner, unit,
                     couplings[f"f{int(np.argmin(np.abs(frequencies - 1e9)))}"],
                     extra, rows)

    print(f"{'GHz':>5}  {'range dB':>8}  {'from dBm':>8}  {'to dBm':>7}")
    for frequency, result in ranges.items():
        print(f"{frequency / 1e9:>5.1f}  {result.range_db:>8g}  "
              f"{result.first_dbm:>8g}  {result.last_dbm:>7g}")
    at_1ghz = ranges[min(ranges, key=lambda f: abs(f - 1e9))]
    return at_1ghz.range_db, min(result.range_db for result in
                                 ranges.values())


def main():
    try:
        range_db, band_range_db = sweeps()
    except (bench.BenchError, unit_model.ModelError, ValueError,
            OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    print(f"range_db = {range_db:.4f}")
    print(f"band_range_db = {band_range_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
