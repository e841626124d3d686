Zero-level amplifier input pair headroom at slow transistors and low resistors
==============================================================================

Cause
-----
The input common mode rises to 1.10 V when ss transistors at -40 C and
1.62 V meet low resistors, because RL drops less voltage. The input pair's
drain on the output side is set by the second stage's VSG, which is high in
pfet_01v8 at that corner. With a second stage of W=36 L=0.3 the pair kept
only 36 mV above saturation, and the op-amp's input error grew by 3.8 mV
between VOUT at 0.4 V and 1.4 V. zero_amp_char.sp showed it with the ss
transistors and low resistors and capacitors. The three signoff corners
were not affected.

Fix
---
The second stage was widened to W=50 L=0.3, which lowers its VSG and lifts
the pair's drain. The margin at that crossing is now 57 mV and the input
error at 1.4 V is 1.7 mV (about 9 mV at VOUT, 1 % of the span). The
systematic offset grows to 0.75 mV at tt, which the trim removes.
