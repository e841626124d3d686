Readings wrong after a unit change
==================================

Cause
-----
The first range run at tt (150 ns a reading) read unit 1 at 23 mV at
-6 dBm, where it gives near 160 mV, and similar errors after other unit
changes. The waveform showed VOUT falling at about 9 V/us from near 1 V
after the mux left a unit at full scale, undershooting to -82 mV and still
recovering at the end of the reading. The output sink of 60 uA into 5 pF
set the falling slew.

Fix
---
The output sink was doubled to 120 uA (with the output PMOS widened to
match), which also raised the phase margin at tt from 82 to 95 degrees in
the loop bench. The range bench gives 250 ns to a reading after a unit
change and visits the units in alternating order, so that a level step
keeps the unit.
