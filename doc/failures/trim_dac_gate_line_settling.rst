Trim DAC gate line ringing and drift
====================================

This failure belongs to the segmented trim DAC, which was not kept
because it made the whole-IP runs too slow (see the note on the
segmented trim DAC's run time). The product uses a binary DAC of wide
unit fingers with divided branch mirrors.

Cause
-----
The first regulators for VBPD missed in two ways, both seen in a power-up
transient of the bias cell, core, three DACs, mux and amplifier outside
signoff. A shunt of 20 times the X diode with a 6-unit replica undershot
at ss, -40 C, 1.62 V and came back only at the 0.65 uA of Ib, so VBPD was
still 20 mV high 3 us after the supply. A copy of 0.2 uA from VBP left
the replica with the difference of two similar currents, and the
trim-DAC bench at tt over ten samples gave an LSB from 2.3 to 4.4 mV.

Fix
---
The copy was doubled to about 0.4 uA against a replica of 8 units, so that
Ib/14 is about a tenth of it, and the shunt ratio was cut to 14, which
trades some pull-down for damping. In the same transient VBPD is within
2.5 mV of its final value 3.5 us after the supply and within 0.5 mV at 4 us,
at tt, ss_cold and ff_hot. At ss_cold it still overshoots by 23 mV at 3 us,
which is before the first trial of unit 0. The trim-DAC bench at tt gives
an LSB from 4.5 to 6.3 mV over ten samples.
