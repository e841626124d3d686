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
LA and LB now drive two inverters each before the set-reset latch. At the
start of every evaluation both inverters are in the same state, so the
loads are equal. The bisection at tt now gives 0.6 uV.
