Comparator bench threshold set by the time step
===============================================

Cause
-----
The bisection first ran its transients at a 0.2 ns step. At ff, 105 C and
1.62 V the latch decides within about 1 ns, and the step shifted the
threshold of a circuit without mismatch to +0.33 mV, or -0.31 mV with
another strobe period. The threshold moved further when the 140 mV
decision before a 0.5 mV one added its own residue, and the bench counted
2 wrong decisions at that crossing.

Fix
---
Every transient of the bench now runs at a 0.05 ns step. The same crossing
gives 0.01 mV without mismatch and no wrong decision, and a 0.02 ns step
gives the same threshold.
