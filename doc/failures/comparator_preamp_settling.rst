Comparator preamplifier settling with the large input pair
==========================================================

Cause
-----
The input pair was enlarged to W=480 L=0.5 for its offset, first as one
finger with the 0.2 pF capacitors on PA and PB kept. The drains, the
capacitors and 85 kohm gave a time constant near 70 ns, so 140 ns after a
20 mV input the preamplifier still carried 2 mV of it at the input. The
comparator bench at ss_cold showed a threshold that moved by 1.99 mV with
the previous decision, a 0.5 mV decision left unresolved within the strobe
and 6 wrong decisions.

Fix
---
The pair was split into four fingers, which halves its drain area, and the
capacitors on PA and PB were removed. The threshold then moved by 0.12 mV
at ss_cold. The cascodes added later take the pair's drains off PA and PB,
and the shift is now 0.05 to 0.13 mV at every corner and crossing.
