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
SRC is held to VDD by 1 pF. The preamplifier has since been redesigned
with a cascode on each drain and no capacitors on PA and PB. The
comparator bench drives INP through 1 kohm into 5 pF and INN through
1 kohm into 100 pF, as in the IP. Over every strobe of its sequence the
largest kick is 0.6 mV at tt and 2.1 mV at ff_hot, on INP, and it has
decayed before the decision is registered. The threshold of a circuit
without mismatch stays within 0.02 mV of zero at every corner and
crossing, so the kick moves no decision.
