Slope row missed at the corners by the choice of levels
=======================================================

Cause
-----
With the levels 4 dB either side of -14, -6 and +2 dBm, ss_cold gave a
slope of 0.88 through compression (with the mux dead zone still in place).
Moved down to -20, -12 and -4 dBm, ff_hot gave 1.10, because the trim
residual of up to LSB/2 (3.5 mV) is a large share of the low reading
there.

Fix
---
After the mux fix the levels went back to -14, -6 and +2 dBm, where the
low reading is well above the residual and the high one is below
compression at ss_cold. The detect bench then gave 0.96 to 1.01 at the
three corners.
