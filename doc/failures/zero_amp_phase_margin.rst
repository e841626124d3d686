Zero-level amplifier phase margin short at tt
=============================================

Cause
-----
The first cut had a second stage of W=120 L=0.5 and a nulling resistor of
1.2 kohm, close to 1/gm6. The wide device put about 0.35 pF on the first
stage output, which pulled the output pole down to about 16 MHz against a
loop crossover of 7.6 MHz, and the resistor gave no lead. The Tian loop
bench (the loop part of zero_amp_char.sp) showed 55 degrees at tt, with the
detector stand-in, 1.5 kohm of mux and 5 pF on OUT.

Fix
---
The second stage is now W=50 L=0.3, which carries the same 60 uA with a
quarter of the gate, and the nulling resistor is 21 kohm of res_high_po.
Its left-half-plane zero sits near the output pole. zero_amp_char.sp gives
84.6 degrees at tt, 97.9 at ss_cold and 72.5 at ff_hot.
