Trim DAC steering switches of one width
=======================================

Cause
-----
The wide-finger trim DAC first steered every slice through switches of the
same width. A slice of many units then dropped more across its switch than
a slice of one, so the SRC nodes sat at different voltages, and the units'
output conductance made the 8-unit slice 1.3 % short. The trim-DAC bench
without mismatch, run while the design was built, gave the 31 to 32 step
at 0.964 LSB. Drawing the wide switches with up to 32 fingers instead made
the whole-IP cal run about 30 % slower.

Fix
---
Each switch is a single finger whose width follows its slice current
(0.5 um a unit), so every SRC node sits at the same voltage. The bench
without mismatch then gives every step between 0.980 and 1.024 LSB at tt,
ss_cold and ff_hot (``signoff sim signoff/habrad.toml trim_dac --corner
tt,ss_cold,ff_hot --samples 0``).
