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
SRC is held to VDD by 1 pF, PA and PB carry 0.2 pF each, and the latch input
pair is W=4 L=0.5. The kickback at tt is now 2.7 mV on the 0.5 mV strobes and
11.5 mV on the 140 mV strobes, common mode, and gone within 5 ns. The larger
PA and PB time constant (about 25 ns) leaves the 0.5 mV decisions after a
140 mV one correct.
