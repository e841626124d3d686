Zero-level amplifier input pair in triode at ss, -40 C, 1.62 V, low resistors
=============================================================================

Cause
-----
With ss devices at -40 C, 1.62 V and low resistors every unit read 72 mV
before trim with no mismatch, against 6 mV at tt. A transient of the IP
with its pins held showed the op-amp's input common mode at 1.15 V, its
tail at 0.41 V and the standard pfet_01v8 diode loads at 0.44 V, so the
input pair had 30 mV of VDS. The loop gain fell from 56 dB to 33 dB, and
the unequal currents of the two feedback resistors then pulled OUTN and
OUTP apart by 7.4 mV through the detector loads. The three sign-off
corners did not show it.

Fix
---
The loads and the output device became pfet_01v8_lvt. A short lvt output
device (W=100 L=0.35) was tried first and put M4 into triode at ff, 105 C,
since its threshold fell further than the loads'. The kept design has
loads of W=40 L=1 and an output device of W=160 L=0.7. Over the corners
and the crossings of the specification the idle error before trim is now
within 1.2 mV, the loop gain 45 to 49 dB and the phase margin 75 to
102 degrees (loop and a held-pin transient through a scratch crossing
configuration).
