Coupled gates contacted at one end
==================================

Cause
-----
On the core's resistance extraction the flat bench read 1.66, 1.80 and
1.57 dB from 0.5 to 2.5 GHz at tt, ss_cold and ff_hot against the
specification's 1.5 dB, with unit 2 the worst (clean-clone CI run of
f988d5a, a commit lost with its machine before it landed). The capacitance-only extraction had read 0.127 dB at tt. Each
12 um finger of M1A and M1B was contacted only at its top end, and the
extraction put 195 and 199 ohm between the coupling capacitor's plate and
the two gates. With the gate capacitance that pole took 0.63 dB of gate
voltage against the tap at 2.5 GHz, and the resistive load it made on
the taps took another 0.5 to 0.8 dB from the divider itself, where the
schematic lost 0.07 dB (an AC run of the extracted core with its bias,
a 50 ohm source, tt).

Fix
---
Each coupled finger is also contacted at its bottom end, and each foot
rises on met3 over its own finger to the head strap. The replica's gates
carry no RF and keep one contact. On the new extraction the AC run loses
0.22 dB of gate voltage against the tap and 0.39 to 0.54 dB at the taps
at 2.5 GHz. The extraction still places 120 to 175 ohm between the plate
and each gate, which is its lumped view of the finger's poly.
