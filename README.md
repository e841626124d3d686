# Habrad

Habrad is an RMS power detector IP for the antenna impedance tuner of a
sub-3 GHz transceiver, on SKY130 1.8 V devices (1.62 to 1.98 V, -40 to
105 C). The 50 ohm input is terminated by a res_generic_po divider whose
taps feed three identical square-law detector units 8 dB apart. Each unit
compares an RF-driven NMOS with an unexcited replica, so that the
difference of their drain voltages, averaged by RL*CL, is proportional to
input power. A transmission-gate mux passes one unit to a zero-level
difference amplifier, whose output VOUT sits on the reference VZERO plus
the response. At reset release, with the input idle, SystemVerilog
calibration logic nulls each unit in turn with its 6-bit trim DAC by a
successive-approximation search on a comparator (a cascoded PMOS
preamplifier ahead of a PMOS-input StrongARM latch). Because the units are
identical, a reading is referred to the input by its nominal tap ratio
alone. The termination and the three units form the core, which is drawn
by `layout/core.py` and simulated from its extraction.

```
RFIN -+- termination (50 ohm, taps -1, -9, -17 dB) -- detector x3 (OUTN/OUTP) --+-- mux --> zero_amp --> VOUT
      |                                      trim_dac x3 (into OUTN/OUTP) ------+             |
IBIAS -- bias (VB, VBN, VBP)                                        VZERO --> comparator <--+
CLK, RST_N, SEL[1:0] --> habrad_cal (SystemVerilog) --> TRIM, CENTRE, MUX, STROBE, READY <-- DECISION
```

## 1. Results

Every figure in the table below comes from one run: `bash .ci/run` with
an empty HOME on a clean clone of commit b8dde23, which took 35.5 minutes
on 8 cores and ran `signoff run` on signoff/habrad.toml, signoff/core.toml and
signoff/crossings.toml. signoff/habrad.toml judges its rows at tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot
(1.98 V, 105 C, low), with seeds 1 to 10 for the mismatch rows, and ended
in SIGNOFF PASS (21 of 21 rows, 3 of 3 planted faults). In every run the
core is its Magic extraction (capacitance only), and the bias, trim DACs,
mux, amplifier and comparator are schematics with estimated wire loads.
Every whole-IP figure is the circuit with the calibration logic running in
Icarus through d_cosim. The table gives the value at tt and the worst over
the corners and seeds. doc/datasheet.rst gives every row with its minimum,
typical and maximum, the plots and the application notes. The commits
after b8dde23 change the documents and signoff/pending, and one circuit:
the amplifier's generic poly feedback strips gain the capacitance to
substrate that the kit's model leaves out
(doc/failures/generic_poly_body_capacitance.rst). With it, the short
benches rerun outside CI give a phase margin of 66.6 degrees and a
zero-level error of 6.03 mV at worst, both within their limits.

| Figure | Limit | tt | Worst corner | Unit |
|---|---|---|---|---|
| Input range at 1 GHz, calibrated | at least 28 | 38 | 38 (every corner) | dB |
| Zero-level error after trim, worst unit | at most 8 | 3.83 | 4.56 (ff_hot sample 2) | mV |
| Zero-level error before trim, worst unit | reported | 50.1 | 61.2 (ss_cold sample 8) | mV |
| Untrimmed sigma over trim half-range, unit 0 | at most 0.25 | 0.134 | 0.148 (ss_cold, sigma of 10 samples) | ratio |
| Calibration time from RST_N release | at most 15 | 4.35 | 4.35 (ss_cold) | us |
| Amplifier loop phase margin, 5 pF | at least 55 | 91.3 | 78.2 (ff_hot) | deg |
| S11, 0.4 to 2.5 GHz, extracted core | at most -10 | -18.5 | -17.6 (ss_cold) | dB |
| Response change, 0.5 to 2.5 GHz | at most 1.5 | 0.116 | 0.129 (ff_hot) | dB |
| Supply current, 1.8 V, 27 C | at most 0.7 | 0.440 | 0.441 (ss_cold models at 27 C, 1.8 V) | mA |
| Slope about mid-range, worst unit | 0.9 to 1.1 | 1.006 | 0.963 (ss_cold) | dB/dB |
| Model against a transient of the calibrated chain | at most 0.5 | 0.153 | 0.221 (ss_cold) | dB |
| Model input range, 0.5 dB steps | at least 28 | 38.5 | 38.5 (every corner) | dB |
| Trim DAC worst step between adjacent codes | at most 1.25 | 1.098 | 1.129 (ss_cold sample 2) | LSB |
| Comparator input offset sigma | at most 0.7 | 0.467 | 0.467 (tt, sigma of 10 samples) | mV |
| Comparator resolve time at 0.5 and 1 mV | at most 25 | 1.4 | 5.09 (ss_cold) | ns |
| Mid-range change, -40 to 105 C (stretch) | at most 0.5 | 1.53 | 1.65 (ss_cold) | dB |

The trim DAC and comparator rows are targets of the residual budget (the
design review, section 5), not rows of the specification. In the same run
the drawn core (41,004 um2) passed DRC and LVS and the planted layout
fault failed LVS.

The unit model (model/detector_unit.va) takes every parameter from block
simulations of the extracted core and the schematic blocks at the corner:
the gate coupling by AC, an EKV drain current fitted to a DC sweep of the
excited device, the load, gain and swing of the chain from a DC current
drawn from OUTN, the trim DAC at its codes and the comparator's threshold.
The model bench then runs the whole IP's own calibration and a transient
of the calibrated chain (three copies of the analog top, each reading one
unit over its own window in 2 dB steps), and judges the model at the
transistors' codes. The search on the model ends one code away from the
transistors' at tt and ff_hot, where the nominal untrimmed offset lies
within microvolts of the threshold. In 2 dB steps the check and the model
give the same range at tt (38 dB) and ff_hot (36 dB), and at ss_cold the
check reads 36 dB from -28 dBm against the model's 38 dB from -30 dBm.
The planted divider slip takes model_range_db below 28 dB at every corner.

The records made outside CI are listed in the table below. Each names the
command and the commit that made it.

| Record | Target | Commit | What it holds |
|---|---|---|---|
| doc/crossings.rst | `make crossings` | 39adbc9 | cal, loop, s11, comparator, trim DAC and detect benches at the five crossings |
| doc/mismatch.rst | `make mismatch` | 39adbc9 | cal, trim DAC and comparator benches on 40 samples of draw 2 at every corner |
| doc/carrier.rst | `make carrier` | 39adbc9 | calibration under a steady 1 GHz carrier of -40 to -20 dBm at tt |
| doc/band.rst | `make band` | 8bd3f2a | range at 0.5, 1 and 2.5 GHz at every corner, with the margin at each end |
| doc/model_records.rst | `make records` | 92378c8 | the model's transfer curve at every corner and at -40, 27 and 105 C, its range from 0.4 to 2.5 GHz, and the zero-level error over 1,000 draws a corner |

39adbc9 and 92378c8 hold the circuits of b8dde23. 8bd3f2a predates the
generic poly feedback resistors of the amplifier, which leave the gain at
27 C unchanged. At the crossings the trimmed error is 1.64 to 3.03 mV, the
phase margin 77.9 to 108.4 degrees and S11 -15.7 dB at worst. On 40
samples of draw 2 the worst trimmed error is 3.94, 4.55 and 5.89 mV at tt,
ss_cold and ff_hot, and the model's search over 1,000 draws a corner with
the same spreads ends within 4.83 mV. The range holds 38 dB at 0.5, 1 and
2.5 GHz at every corner, with 0.04 to 0.07 dB to spare at the ends at
ss_cold.

## 2. Use

The project needs `signoff`, the sign-off tool installed on this machine,
which judges every row of the specification at every corner. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in `signoff/pending`. It also needs
ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, KLayout with its Python
module, Magic, Netgen and OpenVAF on the PATH, the SKY130 kit under
`$PDK_ROOT`, OpenROAD flow scripts under `$FLOW_HOME`, and Python 3 with
the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib,
pytest).

The make targets are listed in the table below.

| Target | Job |
|---|---|
| `make layout` | draws the core into build/gds/core.gds |
| `make sim` | calibrated power sweep of the whole IP at tt, its table and build/sim/range.png (about 15 minutes of one core) |
| `make check` | Python packages, logic build, layout, tests, then `signoff run` on every configuration in signoff/, side by side (the CI job) |
| `make crossings`, `make mismatch`, `make carrier`, `make band` | the records of section 1 |
| `make records` | the model records, after `make mismatch` |
| `make plots` | the datasheet's table, model cards and plots from the last `make check` |

## 3. Pins

The IP pins are listed in the table below. The pad is outside the core.

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input, 50 ohm, 0.4 to 2.5 GHz, +12 dBm maximum, below -40 dBm from RST_N release until READY |
| VOUT | out | VZERO plus the selected unit's response, 5 pF load |
| VZERO | in | zero-level reference, 0.4 V nominal, sinks up to 10 uA |
| IBIAS | in | 10 uA bias current into the pin |
| CLK | in | 10 MHz clock (logic) |
| RST_N | in | reset, low active, released at least 2 us after VDD and IBIAS are stable |
| SEL[1:0] | in | unit select once READY is high (0, 1, 2; 3 selects unit 2) |
| READY | out | high when calibration is complete (logic) |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 4. Not met yet

`signoff/pending` lists every row, cell and fault of the specification
that is not met or not built yet, with its reason, and CI prints it. The
items are the following.

- signoff/core.toml ends in SIGNOFF OPEN. Its core_s11_db row simulates the
  extracted core (-18.5 dB at tt, -17.6 dB at ss_cold, in the CI run of
  b8dde23), but signoff counts it as met on the schematic only, since the
  bench's loads have no layout. DRC, LVS, extraction and the planted layout
  fault pass.
- The untrimmed error (stretch, 12.7 to 61.2 mV) is out of reach by area,
  as the datasheet's section 7.4 shows; the trim removes it.
- The temperature drift (stretch, 1.42 to 1.65 dB) is unmet after three
  recorded attempts (doc/failures/temperature_drift_attempt_1 to 3).
- CI took 35.5 minutes against the 30 it aims at, because the planted
  divider fault reruns the model bench, whose transistor check takes 6 to
  8 minutes a corner.

## 5. Contents

The folders are listed in the table below.

| Folder | Content |
|---|---|
| ip/ | one hand-written SPICE file a cell |
| layout/ | klayout.db script of the core and its plot |
| rtl/ | calibration logic |
| benches/ | ngspice testbenches, their post scripts and the logic benches |
| habrad/ | raw reader, staircase reader, hand-over, conformance fit, S11, the model's Python mirror, run records, model records and datasheet plots |
| model/ | Verilog-A unit model |
| flow/ | OpenROAD flow settings for the logic |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases, with own inputs in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, design review, records, plots and design failure notes |
