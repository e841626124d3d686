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
estimated wire loads; the core is not drawn yet). Each comes from the run
named beside it: `signoff run signoff/habrad.toml`, the whole sign-off
configuration, on the commit that added this table. Every whole-IP figure
is the circuit with the calibration logic running in Icarus through
d_cosim.

RESULTS_TABLE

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
corner, which prints its table and writes `build/sim/range.png`:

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

`signoff/pending` lists every row, cell and fault of the specification
that is not met or not built yet, with its reason, and CI prints it. In
short: the core is not drawn, so S11 and every other row are judged on the
schematic; the planted layout fault and the datasheet are not built; the crossings beyond the three corners have
not been run for every block; and the two stretch rows for the untrimmed
error and the temperature drift are unmet.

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
