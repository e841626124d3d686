Trim DAC unit gates on VBP
==========================

This failure belongs to the segmented trim DAC, which was not kept
because it made the whole-IP runs too slow (see the note on the
segmented trim DAC's run time). The product uses a binary DAC of wide
unit fingers with divided branch mirrors.

Cause
-----
The first strong-inversion cut of the segmented DAC put its 64 unit gates
(five 0.42/8 PMOS in series a unit, about 7 pF a DAC) straight on VBP. The
bias cell's 10 uA diode then settled some 20 pF with a time constant near
0.5 us, and VB, mirrored from VBP, charged late. A power-up transient at
ss, -40 C, 1.62 V showed VB at 0.12 V of its 0.72 V when the untrimmed
reads start, 2.3 us after the supply. The cal run at ss_cold over the ten
default samples (``signoff sim signoff/habrad.toml cal --corner ss_cold``)
read untrimmed errors of 0.86 to 1.15 V and a worst trimmed error of
24.6 mV.

Fix
---
The unit gates moved to a line of their own in each DAC, VBPD, held by a
small shunt regulator that copies 0.4 uA from VBP. VBP carries only three
small gates a DAC again. The same cal run then gave a worst trimmed error
of 6.0 mV and untrimmed errors within 90 mV.
