Comparator preamplifier headroom at the process and resistor crossings
======================================================================

Cause
-----
The preamplifier output common mode is the fixed 10 uA from VBP times a
res_high_po load, so it moves with the resistor corner and temperature by
about 18 % either way, while the window it must fit moves with the PMOS
threshold. comparator_char.sp was run at two crossings beyond the signoff
corners.

- ss transistors, low resistors and capacitors, -40 C, 1.62 V: the common
  mode fell to 0.66 V, the StrongARM input pair (then W=2 L=0.5) ran in weak
  inversion, and a 0.5 mV decision took 42.7 ns with DECISION 0.35 V from a
  rail at the end of one strobe.
- ff transistors, high resistors and capacitors, 105 C, 1.98 V: the common
  mode rose to 1.01 V, within 22 mV of the pair's common source, so the pair
  ran in triode and the preamplifier gain fell to 0.33.

Fix
---
The StrongARM input pair was widened to W=4 L=0.5, which brings the first
crossing to 22.7 ns with DECISION at a rail. The second crossing is still
open. Its decisions are correct only because that run has no mismatch, and
the preamplifier gives no gain there. A tail current that tracks the
res_high_po sheet resistance, from the bias cell, would hold the common mode
at every crossing.

The second crossing was closed by a new preamplifier and latch. An NMOS
sink on each output takes about half of the side's current, so the
res_high_po loads carry about 4 uA and PA and PB sit at 0.26 to 0.59 V over
every corner and crossing on 10 samples. A cascode on each drain keeps the
pair at 0.27 V of VSD or more. A PMOS-input StrongARM reads that common
mode with about 1 V of VSG at 1.62 V. The comparator bench gives a
preamplifier gain of 11.6 to 20.5 and resolves 0.5 mV within 9.6 ns at
every corner and crossing.
