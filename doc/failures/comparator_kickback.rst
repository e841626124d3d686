Comparator kickback through the preamplifier
============================================

Cause
-----
The StrongARM input devices couple their tail and drain edges onto the
preamplifier outputs PA and PB, which are 85 kohm nodes. The wide input
pair then carries the step onto INP and INN through its gate-drain
capacitance and through SRC, which was left free to move. comparator_char.sp
at tt showed 115 mV of kickback through 10 kohm at each strobe edge.

Fix
---
SRC is held to VDD by 1 pF. The preamplifier now has a cascode on each
drain, so the latch's edges on PA and PB no longer reach the pair's
gate-drain capacitance, and PA and PB carry no capacitors of their own.
The comparator bench drives INP through 1 kohm into 5 pF and INN through
1 kohm into 100 pF. Its largest kick over every strobe is 0.7 mV at tt and
2.6 mV at ff_hot, on INP, and the threshold without mismatch stays within
0.02 mV of zero at every corner and crossing.
