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
successive-approximation search on a StrongARM comparator. Because the
units are identical, a reading is referred to the input by its nominal tap
ratio alone.

```
RFIN -+- termination (50 ohm, taps -1, -9, -17 dB) -- detector x3 (OUTN/OUTP) --+-- mux --> zero_amp --> VOUT
      |                                      trim_dac x3 (into OUTN/OUTP) ------+             |
IBIAS -- bias (VB, VBN, VBP)                                        VZERO --> comparator <--+
CLK, RST_N, SEL[1:0] --> habrad_cal (SystemVerilog) --> TRIM, CENTRE, MUX, STROBE, READY <-- DECISION
```

## 1. Results

The figures below are first-cut figures on the schematic (transistors with
estimated wire loads, since the core is not drawn yet). All of them come
from one run: `bash .ci/run` on a clean clone of commit aa1d861, which runs
`signoff run signoff/habrad.toml` at tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, resistors and capacitors high) and ff_hot (1.98 V, 105 C, low),
with seeds 1 to 10 for the mismatch rows. That run ended with spec 16 of 16
items passed. The commit that added this table changed only documents, and
a repeat of the same run on that commit (20fc70e) gave the same figures,
line for line in signoff's values table.
Every whole-IP figure is the circuit with the calibration logic running in
Icarus through d_cosim. The table gives the value at tt and the worst over
the corners and seeds.

| Figure | Limit | tt | Worst corner | Unit |
|---|---|---|---|---|
| Input range at 1 GHz, calibrated | at least 28 | 38 | 38 (tt) | dB |
| Zero-level error before trim, worst unit | reported | 71.9 | 85.6 (ss_cold sample 7) | mV |
| Zero-level error after trim, worst unit | at most 8 | 4.13 | 4.4 (ff_hot sample 5) | mV |
| Untrimmed sigma over trim half-range, unit 0 | at most 0.25 | 0.141 | 0.172 (ss_cold, sigma of 10 samples) | ratio |
| Calibration time from RST_N release | at most 15 | 4.35 | 4.35 (tt) | us |
| Amplifier loop phase margin, 5 pF | at least 55 | 94.4 | 84.3 (ff_hot) | deg |
| S11, 0.4 to 2.5 GHz, worst | at most -10 | -18 | -17.1 (ss_cold) | dB |
| Response change, 0.5 to 2.5 GHz | at most 1.5 | 0.119 | 0.127 (ff_hot) | dB |
| Supply current, 1.8 V, 27 C | at most 0.7 | 0.381 | 0.382 (ss_cold temp=27 vdd=1.8) | mA |
| Slope about mid-range, worst unit | 0.9 to 1.1 | 0.958 | 0.958 (tt) | dB/dB |
| Model against transistors | at most 0.5 | 0.0172 | 0.0222 (ss_cold) | dB |
| Model input range, 0.5 dB steps | at least 28 | 35.5 | 34 (ff_hot) | dB |
| Mid-range change, -40 to 105 C (stretch) | at most 0.5 | 1.65 | 1.78 (ss_cold) | dB |

The calibrated power sweep at tt is shown below (`doc/range_tt.png`, the
plot that `benches/range_post.py` wrote in that run). The band runs from
-28 to +10 dBm. Below it the trim residual of unit 0 (+3.3 mV at tt) lifts
the readings out of the 1 dB band, and at +12 dBm, the top of the sweep and
the input's maximum, unit 2 reaches the output swing.

![Calibrated power sweep at tt](doc/range_tt.png)

## 2. Use

The project needs `signoff`, the sign-off tool installed on this machine,
which judges every row of the specification at every corner. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in `signoff/pending`. It also needs
ngspice 45 with XSPICE d_cosim and Icarus Verilog 13 on the PATH, the
SKY130 kit under `$PDK_ROOT`, OpenROAD flow scripts under `$FLOW_HOME`, and
Python 3 with the packages in `requirements.txt` (numpy, scipy, scikit-rf,
matplotlib, pytest).

The main job is the calibrated power sweep of the whole IP at the typical
corner, which prints its table and writes `build/sim/range.png` (about
12 minutes on one core):

    make sim

The whole check (Python packages, logic build, tests, then `signoff run`
on every configuration in `signoff/`) is the one that CI runs:

    make check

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

The run named above ended in SIGNOFF PASS, because every row that
`signoff/habrad.toml` judges is met. That configuration cannot see the
items below, which keep the IP from a release: there is no drawn core and
no layout configuration yet, so S11 is judged on the schematic although the
specification asks for the extracted core.

`signoff/pending` lists every row, cell and fault of the specification
that is not met or not built yet, with its reason, and CI prints it. In
short: the core is not drawn, so S11 and every other row are judged on the
schematic; the planted layout fault and the datasheet are not built;
the crossings beyond the three corners have not been run for every block;
and the two stretch rows for the untrimmed error and the temperature drift
are unmet.

## 5. Contents

| Folder | Content |
|---|---|
| ip/ | one hand-written SPICE file a cell |
| rtl/ | calibration logic |
| benches/ | ngspice testbenches, their post scripts and the logic benches |
| habrad/ | raw reader, staircase reader, hand-over, conformance fit, S11 |
| flow/ | OpenROAD flow settings for the logic |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with own inputs in tests/cases |
| doc/ | design review and design failure notes |
