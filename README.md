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
an empty HOME on a clean clone of commit 8117783, which took 29.6 minutes
on 8 cores and ran `signoff run` on signoff/habrad.toml, signoff/core.toml and
signoff/crossings.toml. signoff/habrad.toml judges its rows at tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot
(1.98 V, 105 C, low), with seeds 1 to 10 for the mismatch rows, and ended
in SIGNOFF PASS (21 of 21 rows, 3 of 3 planted faults). In every run the
core is its Magic extraction (capacitance only, 1,492 fF of wiring), and
the bias, trim DACs, mux, amplifier and comparator are schematics with
estimated wire loads. Every whole-IP figure is the circuit with the
calibration logic running in Icarus through d_cosim. The table gives the
value at tt and the worst over the corners and seeds. The commits after
8117783 change this file, the range plot copied from that run, a note in
the design review's budget, one failure note and the pending list only.

| Figure | Limit | tt | Worst corner | Unit |
|---|---|---|---|---|
| Input range at 1 GHz, calibrated | at least 28 | 38 | 38 (every corner) | dB |
| Zero-level error after trim, worst unit | at most 8 | 4.33 | 4.97 (ff_hot sample 8) | mV |
| Zero-level error before trim, worst unit | reported | 56.7 | 66.2 (ss_cold sample 1) | mV |
| Untrimmed sigma over trim half-range, unit 0 | at most 0.25 | 0.101 | 0.114 (ss_cold, sigma of 10 samples) | ratio |
| Calibration time from RST_N release | at most 15 | 4.35 | 4.35 (ss_cold) | us |
| Amplifier loop phase margin, 5 pF | at least 55 | 86.0 | 73.9 (ff_hot) | deg |
| S11, 0.4 to 2.5 GHz, extracted core | at most -10 | -18.5 | -17.6 (ss_cold) | dB |
| Response change, 0.5 to 2.5 GHz | at most 1.5 | 0.134 | 0.154 (ff_hot) | dB |
| Supply current, 1.8 V, 27 C | at most 0.7 | 0.440 | 0.441 (ss_cold models at 27 C, 1.8 V) | mA |
| Slope about mid-range, worst unit | 0.9 to 1.1 | 1.006 | 0.965 (ss_cold) | dB/dB |
| Model against transistors (a fit residual, see section 4) | at most 0.5 | 0.037 | 0.055 (ff_hot) | dB |
| Model input range, 0.5 dB steps | at least 28 | 35.5 | 34 (ff_hot) | dB |
| Trim DAC worst step between adjacent codes | at most 1.25 | 1.098 | 1.129 (ss_cold sample 2) | LSB |
| Comparator input offset sigma | at most 0.7 | 0.47 | 0.47 (tt, sigma of 10 samples) | mV |
| Comparator resolve time at 0.5 and 1 mV | at most 25 | 1.4 | 5.1 (ss_cold) | ns |
| Mid-range change, -40 to 105 C (stretch) | at most 0.5 | 1.73 | 1.82 (ss_cold) | dB |

The trim DAC and comparator rows are targets of the residual budget (the
design review, section 5), not rows of the specification. In the same run
the drawn core (41,004 um2, 268 by 153 um, shown in
`doc/core_layout.png`) passed DRC in the kit's KLayout deck and Magic's
full rules, matched its schematic in LVS, and the planted layout fault
failed LVS. The calibrated power sweep at tt is shown below
(`doc/range_tt.png`, the plot that `benches/range_post.py` wrote in that
run). The band runs from -26 to +12 dBm, the top of the sweep and the
input's maximum. At -28 dBm the trim residual of unit 0 (-2.7 mV at tt,
its reading at -40 dBm) takes the reading 2.3 dB low.

![Calibrated power sweep at tt](doc/range_tt.png)

The range bench runs at reltol=1e-6, because at 1e-5 a unit read 0.56 dB
high at -30 dBm. `tests/test_convergence.py` holds a -30 dBm reading at the
bench setting within 0.05 dB of a run at reltol=1e-7, vntol=1e-8 and 10 ps
steps. ngspice lowers trtol from 7 to 1 when the logic's XSPICE bridges are
present, so the whole-IP benches hold it at 7 (`xtrtol`), the setting of
the convergence case. Range runs at trtol 7 on commit 2860a9d, whose
circuits are those of c82c149, against the trtol 1 runs of CI on c82c149:
the readings moved by at most 0.07 mV below 10 mV and 0.031 dB above, with
the same 38 dB range at tt, ss_cold and ff_hot. In the CI run the range
bench took 15 to 17 minutes a corner, against 27 at trtol 1.

Three records are made outside CI, each by a make target that writes its
file in doc/ with the command and the commit that made it. They were made
on commit bd53500, whose circuits and benches are those of 8117783.

| Record | Target | What it holds |
|---|---|---|
| doc/crossings.rst | `make crossings` | cal, loop, s11, comparator, trim DAC and detect benches at the five crossings (ss, -40 C, 1.62 V with resistors high and low; ff, 105 C, 1.62 V low; ff, 105 C, 1.98 V high; ff, -40 C, 1.98 V low) |
| doc/mismatch.rst | `make mismatch` | cal and trim DAC benches on 40 samples of draw 2 at tt, ss_cold and ff_hot |
| doc/carrier.rst | `make carrier` | calibration under a steady 1 GHz carrier of -40 to -20 dBm at tt |

At the crossings the trimmed error is 1.71 to 3.00 mV with no mismatch,
the loop gain 44.8 to 49.2 dB, the phase margin 73.7 to 100 degrees, the
comparator's preamplifier gain 12.9 to 19.2 with every decision right, the
trim DAC's worst step 1.034 LSB, S11 -15.7 dB at worst (ff, 105 C, 1.98 V,
high) and the slope 0.965 to 1.005 dB/dB. signoff/crossings.toml keeps the
mended cases as rows, and CI runs it: the trimmed error, the amplifier's
loop gain and margin, and the comparator's decisions, resolve time and gain
at every crossing.

On 40 samples of draw 2 the worst trimmed error is 4.40 mV at tt, 4.22 mV
at ss_cold and 5.59 mV at ff_hot, and no unit of the 120 exceeds 8 mV. The
trim DAC's worst step between adjacent codes is 1.104, 1.136 and 1.083 LSB,
its smallest 0.838, 0.820 and 0.854 LSB, its centre step 0.480 to 0.515
LSB, and trim_sigma_ratio is 0.088, 0.097 and 0.080. The worst unit (unit
0 of sample 20014 at ff_hot) lies above the residual budget of its corner,
because its last trial, at +2.77 mV, was decided as below the threshold;
the design review's section 5 gives the budget and this case.

A steady carrier during calibration is nulled with the offset. From -34 to
-26 dBm it moves unit 0's nulled offset across one code boundary (between
-30 and -28 dBm), and the residual read with the carrier on stays within
3.07 mV, inside LSB/2, at every level (design review R2). Once the carrier
is removed, a -40 dBm or -34 dBm carrier leaves every unit where the idle
calibration does (-3.08 mV at tt), -28 dBm leaves unit 0 one code low
(-9.6 mV), and -20 dBm leaves it 42 mV low. An input below -40 dBm until
READY, as the pin table requires, therefore costs nothing (design review
R8).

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
| `make crossings`, `make mismatch`, `make carrier` | the records of section 1 |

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
  extracted core (-18.5 dB at tt, -17.6 dB at ss_cold, -18.6 dB at ff_hot,
  in the CI run of 8117783),
  but signoff counts it as met on the schematic only, since the bench's
  loads (bias, trim DACs, mux, amplifier) have no layout. DRC, LVS,
  extraction and the planted layout fault pass.
- The model's agreement figure is the residual of a fit to the same
  transistor points on which it is judged, its range assumes a residual of
  one sign on every unit, and it has no output limit (design review R15,
  R16, R18, R29).
- The datasheet is not written.
- The records too long for CI are not made on the model yet.
- The stretch rows for the untrimmed error (11.3 to 66.2 mV) and the
  temperature drift (1.65 to 1.82 dB) are unmet.

## 5. Contents

The folders are listed in the table below.

| Folder | Content |
|---|---|
| ip/ | one hand-written SPICE file a cell |
| layout/ | klayout.db script of the core and its plot |
| rtl/ | calibration logic |
| benches/ | ngspice testbenches, their post scripts and the logic benches |
| habrad/ | raw reader, staircase reader, hand-over, conformance fit, S11, run records |
| model/ | Verilog-A unit model |
| flow/ | OpenROAD flow settings for the logic |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases, with own inputs in tests/cases and planted faults in tests/faults |
| doc/ | design review, records, layout plot and design failure notes |
