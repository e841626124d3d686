Feedback resistors simulated without their body capacitance
===========================================================

Cause
-----
The first attempt at a smaller temperature drift gave the amplifier's
feedback resistors in res_generic_po. The kit's generic poly model is a
bare resistor, while its high_po model places the strip's capacitance to
substrate (0.106 fF/um2) at both ends. The new strips, 1 by 324.8 um, carry
about 35 fF each, and the 16 of them were simulated without it in every
run up to the clean-clone CI run of b8dde23 and the records of 39adbc9.
The omission was found by reading the kit's model during review.

Fix
---
ip/zero_amp.spice adds the strips' capacitance with the kit's own
parasitic model, half a segment at each end, as the high_po model does.
The loop, detect and cal benches at tt, ss_cold and ff_hot (10 samples)
and the drift and flat benches at tt were rerun with it (``signoff sim
signoff/habrad.toml loop detect cal --corner tt,ss_cold,ff_hot`` and
``signoff sim signoff/habrad.toml drift flat --corner tt``). Every row
still holds, with less margin than the CI run of b8dde23 showed: phase
margin 66.6 to 86.6 degrees (78.2 worst before), flatness 0.212 dB at tt
(0.116), zero-level error 6.03 mV worst at ff_hot sample 10 (4.56), slope
0.965 to 1.012 dB/dB, drift 1.43 dB at tt. The records and the CI figures
of the README and the datasheet predate this mend.
