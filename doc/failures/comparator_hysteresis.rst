Comparator hysteresis from the set-reset latch
==============================================

Cause
-----
The NAND set-reset latch was first driven straight from the StrongARM
outputs LA and LB. The input capacitance of each NAND depends on the
latch's state, so the StrongARM saw unequal loads that favoured the last
decision. The offset bisection in comparator_char.sp at tt gave 0.44 mV on
a symmetric circuit.

Fix
---
LA and LB now drive inverters alone before the set-reset latch, and those
inverters are in the same state at the start of every evaluation, so the
loads are equal. The bisection at tt then gave 0.6 uV. In the PMOS
StrongARM that replaced the first latch, LA and LB are reset low and each
drives one inverter. The comparator bench finds the threshold after a high
and after a low decision, each 140 ns after a 20 mV input. They differ by
0.03 to 0.06 mV at every corner and crossing, one or two steps of the
bench's resolution, and most of that is preamplifier settling.
