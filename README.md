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
an empty HOME on a clean clone of commit 432785d, beside the shared lock,
which ran `signoff run` on signoff/habrad.toml, signoff/core.toml and
signoff/crossings.toml and took 47 minutes on 8 cores with the machine to
itself. signoff/habrad.toml
judges its rows at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 105 C, low), with seeds 1 to 10 for
the mismatch rows, and ended in SIGNOFF PASS (27 of 27 rows, 2 of 2
planted faults). signoff/crossings.toml ended in SIGNOFF PASS (8 of 8
rows, 1 of 1 planted fault). signoff/core.toml ended in SIGNOFF OPEN, with
only core_s11_db open for its listed reason (section 4). Every lock check
passed. The clean-clone runs of e3a9ef7 and 4f01a9f gave the same minimum,
typical and maximum for every row. doc/characteristics.rst,
doc/model_card.rst, doc/run_minutes.rst and the plots that `make plots`
draws from a CI run are taken from the run of 432785d. The earlier runs of 6ed218a and c8e97d0 wrote the
same value for every row that they share with it, apart from the slope
and the model's agreement, which the range bench now reads from its own
sweep, as told below. In every run the
core is its Magic extraction with resistance, and the bias, trim DACs, mux,
amplifier and comparator are schematics with estimated wire loads. Every
whole-IP figure is the circuit with the calibration logic running in
Icarus through d_cosim, with a time point every 0.2 ns through each
comparator decision. The table gives the value at tt and the worst over
the corners and seeds. doc/datasheet.rst gives every row with its minimum,
typical and maximum, the plots and the application notes.

Since the CI run of b8dde23 that the last table came from, the
termination was redrawn for a resistance extraction
(doc/failures/termination_as_first_drawn.rst), the coupled gates are
contacted at both ends (coupled_gate_contacted_at_one_end.rst), the trim
DAC's branch mirrors are 1:10 (trim_dac_lsb_at_high_resistors.rst and
trim_dac_lsb_sampled_spread.rst), the amplifier's tail is doubled
(zero_amp_recovery_from_top.rst), and the last two bits of each search
are decided by a majority of nine strobes and the first four by a
majority of three, so the calibration takes 116 clocks
(decision_noise_single_strobe.rst,
decision_noise_on_resistance_extraction.rst and
decision_noise_on_early_bits.rst). The first clean-clone CI run
on the resistance extraction (f988d5a, a commit lost with its machine
before it landed) missed flatness_db, decision_noise_mv and settle_ns and
ran the range bench and the model check past their time-outs. The
clean-clone CI run of 2efb8df, with the circuits of b85be42, ended in
SIGNOFF FAIL on signoff/habrad.toml only because the detect bench ran
past 30 minutes at ss_cold with the three records beside it; its time-out
is now 60 minutes. The clean-clone CI run of b85be42 was green, and the
noise record then attempted on 438ace9, with its circuits, left a unit
two codes off at 7.63 mV, because the first four bits were decided by
one strobe; they are now voted. doc/design_review.rst sections 8 to 10
list those misses and their fixes.

| Figure | Limit | tt | Worst corner | Unit |
|---|---|---|---|---|
| Input range at 1 GHz, calibrated | at least 28 | 40 | 40 (every corner) | dB |
| Zero-level error after trim, worst unit | at most 8 | 2.96 | 2.96 (tt sample 10) | mV |
| Zero-level error before trim, worst unit (stretch) | at most 8 | 70.7 | 82.0 (ss_cold sample 9) | mV |
| Untrimmed sigma over trim half-range, unit 0 | at most 0.25 | 0.113 | 0.126 (ss_cold, sigma of 10 samples) | ratio |
| Calibration time from RST_N release | at most 15 | 11.55 | 11.55 (tt) | us |
| Amplifier loop phase margin, 5 pF | at least 55 | 86.8 | 73.4 (ff_hot) | deg |
| S11, 0.4 to 2.5 GHz, extracted core | at most -10 | -18.95 | -18.64 (ff_hot) | dB |
| Response change, 0.5 to 2.5 GHz | at most 1.5 | 0.971 | 1.091 (ss_cold) | dB |
| Supply current, 1.8 V, 27 C | at most 0.7 | 0.455 | 0.456 (ss_cold models at 27 C, 1.8 V) | mA |
| Slope about mid-range, worst unit | 0.9 to 1.1 | 0.996 | 0.972 (ss_cold) | dB/dB |
| Model against the calibrated sweep, readings above 8 mV | at most 0.5 | 0.135 | 0.135 (tt) | dB |
| Model against the calibrated sweep, readings of 8 mV and below | at most 0.25 | 0.042 | 0.052 (ss_cold) | LSB |
| Model input range, 0.5 dB steps | at least 28 | 41 | 41 (tt and ff_hot; 42 at ss_cold) | dB |
| Mid-range change, -40 to 105 C (stretch) | at most 0.5 | 1.41 | 1.47 (ss_cold) | dB |
| Decision noise at the comparator, nine strobes | at most 1.0 | 0.878 | 0.885 (ss_cold) | mV |
| Settling after a unit change from the top | at most 240 | 197 | 213 (ss_cold) | ns |
| Trim DAC LSB at VOUT | at most 6 | 4.13 | 5.04 (ff, 105 C, 1.98 V, resistors high, sample 5) | mV |
| Trim DAC worst step between adjacent codes | at most 1.25 | 1.098 | 1.129 (ss_cold sample 2) | LSB |
| Comparator input offset sigma | at most 0.7 | 0.468 | 0.468 (tt, sigma of 10 samples) | mV |
| Comparator offset, mean and three sigma | -2.1 to 2.1 | -1.58 to 1.23 | same (tt, 10 samples) | mV |
| Comparator resolve time at 0.5 and 1 mV | at most 25 | 1.4 | 5.09 (ss_cold) | ns |

The agreement at 8 mV and below and the rows from decision noise down are
the project's own, not rows of the specification: the noise, trim DAC and comparator rows are targets of the
residual budget (doc/design_review.rst section 5), and the settling row
holds the range bench's read delay. The trim DAC LSB at the largest-LSB
crossing comes from signoff/crossings.toml. In the same run the drawn core
(50,085 um2) passed DRC and LVS, the planted layout fault failed LVS, and
on the core's resistance extraction the divider read 49.99 ohm at tt and
every tap within 0.041 dB of its nominal ratio at tt, ss_cold and ff_hot.
The kit's KLayout deck, which that DRC runs, has no licon.15 (npc
enclosing every poly contact by 0.1 um), so tests/test_layout.py checks
it on the drawn core in every CI run. The planted divider slip and
swapped trim DAC were caught. At the
crossings of signoff/crossings.toml the trimmed error is 1.36 mV at worst
and the loop phase margin 73.1 degrees at least. The calibrated range
spans -28 to +12 dBm at tt and ff_hot and -32 to +8 dBm at ss_cold. After
a change onto unit 0 driven 0.38 V past its full scale, where the output
sits at the rail, VOUT creeps for 282 ns at tt; the settle bench prints
it and no row judges it (section 4).

The unit model (model/detector_unit.va) takes every parameter from block
simulations of the extracted core and the schematic blocks at the corner:
the gate coupling by AC, an EKV drain current fitted to a DC sweep of the
excited device, the load, gain and swing of the chain from a DC current
drawn from OUTN, the trim DAC at its codes and the comparator's threshold.
The model bench prints the model's range in 0.5 dB steps from those block
simulations and the model's own search. The range bench makes the same
block simulations in its own run, lets the whole IP calibrate with its
logic, sweeps the input from -40 to +12 dBm in 2 dB steps and judges the
model, swept at the codes that the logic chose and at its own zero level,
against every reading: in dB where either reading exceeds 8 mV and in
trim DAC LSB where both lie at or below it. In the CI run of 432785d
the logic and the model's search end on the same code of every unit at
every corner (29, 30 and 28 at tt, ss_cold and ff_hot). The model reads
low by 0.135, 0.132 and 0.058 dB at worst over 30, 31 and 29 readings
above 8 mV, and lies within 0.042, 0.052 and 0.016 LSB over 7, 6 and 8
readings at or below it.
The planted divider slip took model_range_db to 21 to
24 dB, and the planted swapped trim DAC took crossing_zero_error_mv to
108 to 164 mV at its four crossings.

The records made outside CI are listed in the table below. Each names the
command and the commit that made it.

| Record | Target | Commit | What it holds |
|---|---|---|---|
| doc/crossings.rst | `make crossings` | bb2a4b8 | cal, loop, s11, comparator, trim DAC and detect benches at the five crossings, without mismatch |
| doc/mismatch.rst | `make mismatch` | bb2a4b8 | cal, trim DAC and comparator benches on 40 samples of draw 2 at tt, ss_cold and ff_hot, and cal and trim DAC at ff, 105 C, 1.98 V with resistors high |
| doc/carrier.rst | `make carrier` | 39adbc9 | calibration under a steady 1 GHz carrier of -40 to -20 dBm at tt |
| doc/band.rst | `make band` | 8bd3f2a | range at 0.5, 1 and 2.5 GHz at every corner, with the margin at each end |
| doc/noise.rst | `make noise` | bbdb7e6 | the cal bench with seeded noise sources, sized by the noise bench, on 40 samples of draw 2 at tt, ss_cold and ff_hot |
| doc/model_records.rst | `make records` | 92378c8 | the model's transfer curve at every corner and at -40, 27 and 105 C, its range from 0.4 to 2.5 GHz, and the zero-level error over 1,000 draws a corner |

doc/crossings.rst was made on bb2a4b8, with the machine to itself, and
every figure equals the records of 4f01a9f and e62b34b, whose circuits and
logic are the same; bb2a4b8 differs from them only in the nitride cut of
the drawn tap bands. At its five crossings the trimmed error is 0.55 to 1.36 mV and
the detect bench's slope 0.971 to 0.988. doc/mismatch.rst was made on
bb2a4b8, with the machine to itself, and every figure equals the record
of bbdb7e6, whose circuits and logic are those of 6ed218a. On its 40 samples the worst unit's trimmed error is 3.00, 3.09
and 2.84 mV at tt, ss_cold and ff_hot and 3.76 mV at the largest-LSB
crossing, where the LSB spans 4.00 to 5.38 mV against the 6.0 mV target;
the trim sigma ratio is 0.166 to 0.192. Those transients are noiseless,
and every figure equals that of the record on 438ace9, whose first four
bits were decided on one strobe.
`make noise` on 438ace9 was stopped at ff_hot after tt and ss_cold read
7.63 and 6.49 mV at worst (doc/failures/decision_noise_on_early_bits.rst).
doc/noise.rst was made on bbdb7e6, whose circuits and logic are those of
6ed218a, with three strobes on the first four bits and the machine to
itself: the worst unit reads 5.16, 4.42 and 4.08 mV at tt, ss_cold and
ff_hot, and none of the 360 exceeds 8 mV.
39adbc9 and 92378c8 hold the circuits of b8dde23, and 8bd3f2a predates
the generic poly feedback resistors of the amplifier. Those three records
therefore stand for their own commits only, and signoff/pending lists them
(records_stale). On the resistance extraction the range at 1 GHz is given
by the CI run of 6ed218a in the table above, not by `make band`.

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
| `make sim` | calibrated power sweep of the whole IP at tt, its table and build/sim/range.png (47 minutes of one core in the CI run of 6ed218a) |
| `make check` | Python packages, logic build, layout, tests, then `signoff run` on every configuration in signoff/, side by side (the CI job) |
| `make crossings`, `make mismatch`, `make carrier`, `make band` | the records of section 1 |
| `make noise` | the cal bench with seeded noise sources sized by the noise bench, 40 samples a corner, into doc/noise.rst (several hours of two cores; NOISE_JOBS sets the cores) |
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
| RST_N | in | reset, low active, released at least 2 us after VDD and IBIAS are stable, and again after the temperature has moved |
| SEL[1:0] | in | unit select once READY is high (0, 1, 2; 3 selects unit 2) |
| READY | out | high when calibration is complete (logic) |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 4. Not met yet

`signoff/pending` lists every row, cell and fault of the specification
that is not met or not built yet, with its reason, and CI prints it. The
items are the following.

- signoff/core.toml ends in SIGNOFF OPEN. Its core_s11_db row simulates the
  core's resistance extraction (-18.95 dB at tt and -18.64 dB at ff_hot in
  the CI run of 432785d), but signoff counts it as met on the schematic
  only, since the bench's loads have no layout. DRC, LVS, extraction, the
  divider rows and the planted layout fault pass.
- The untrimmed error (stretch, 7.9 to 82.0 mV) is out of reach by area,
  as the datasheet's section 7.4 shows; the trim removes it.
- The temperature drift (stretch, 1.28 to 1.47 dB) is unmet after three
  recorded attempts (doc/failures/temperature_drift_attempt_1 to 3).
- CI took 53, 58 and 47 minutes (e3a9ef7, f4ac905 and 432785d) against
  the 30 it aims at. The range bench on the core's resistance extraction
  took 45 to 49 minutes a corner in the run of e3a9ef7, in one ngspice
  process a corner. doc/ci_time.rst gives each
  bench's measured minutes against the budget, 437 against 315.
- The carrier, band and model records of section 1 predate the circuits
  of b85be42 and the three-strobe decisions of the first four bits; the
  crossings, mismatch and noise records are of the present circuits.
- The change onto a unit driven past its full scale creeps at the rail
  for 282 ns at tt; the settle bench prints it and no row judges it.
- The model view's per-corner cards and tests, and the return-loss
  variant habrad_vswr are not built yet. The
  votes would take the variant's calibration to 23 us, over its 15 us.

## 5. Contents

The folders are listed in the table below.

| Folder | Content |
|---|---|
| ip/ | one hand-written SPICE file a cell |
| layout/ | klayout.db script of the core and its plot |
| rtl/ | calibration logic |
| benches/ | ngspice testbenches, their post scripts and the logic benches |
| habrad/ | raw reader, staircase reader, hand-over, conformance fit, S11, the model's Python mirror, run records, model records, run minutes and datasheet plots |
| model/ | Verilog-A unit model |
| flow/ | OpenROAD flow settings for the logic |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases, with own inputs in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, design review, records, plots and design failure notes |
