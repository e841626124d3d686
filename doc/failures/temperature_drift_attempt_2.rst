Temperature drift attempt 2, bridged feedback with an input shunt
=================================================================

A single poly kind gives the gain no more than the difference of two
temperature coefficients. This attempt stacked them. Each feedback arm of
the generic poly network of attempt 1 was split at its midpoint (FN4, FP4),
and the two midpoints were joined by a 66.4 kohm res_high_po bridge. For a
difference signal the midpoint of the bridge is common to both sides, so
the feedback becomes R1 + R2 + R1*R2/R3 (265.6 kohm) with R3 = 33.2 kohm,
and its product term carries twice the generic poly coefficient less the
high_po one. A 13.1 kohm generic poly shunt across INN and INP brought the
gain back to 4.5. Neither element carries current when the two inputs sit
at the same level, so the op-amp's input common mode and the current into
VZERO did not move. A DC run of the network alone with a 19 kohm source on
each side gave a gain of 4.51 against 4.56.

The drift figures are given in the table below (``signoff sim
signoff/habrad.toml drift loop --corner tt,ss_cold,ff_hot -j 2``).

======== ========== ====================== ====================
Corner   Drift (dB) Loop crossover (MHz)   Phase margin (deg)
======== ========== ====================== ====================
tt       2.063      2.42                   108.7
ss_cold  2.213      2.39                   116.9
ff_hot   1.861      2.26                   101.3
======== ========== ====================== ====================

Cause
-----
The bridge and the shunt cut the feedback factor by 3.9 times, so the loop
crossover fell from 8.8 MHz to 2.4 MHz. The 150 ns steps of the drift bench
then ended far from settled. Unit 0 read 114 mV at tt and 27 C against 166
mV, and the RF-off step of unit 1 still held +33 mV of the unit 0 reading
before it. The cal bench was not run. It allows 150 ns a bit as well. A
hand model of the network, which reproduces attempt 1 within 0.05 dB, puts
a settled version of this network near 1.3 dB at tt. Even with an unbounded
product term, poly alone stays above about 1.1 dB.

Fix
---
The network was not kept. Attempt 3 restores the loop bandwidth with a
smaller Miller capacitor to measure the settled figure.
