Trim DAC gate line in a limit cycle
===================================

Cause
-----
The first regulator of the wide-finger trim DAC took its replica from five
7/15 unit fingers, with the X diode and the shunt at L = 1. In the nominal
cal run at ss_cold, with VBPD saved in a copy of the deck, the shunt
pulled the line 90 mV below its final value 1.4 us after the supply, the
X node then sat near 0 V and the line crept back on the 2 uA pull-up
alone. From 3 us it ran in a relaxation cycle of about 0.2 us and 20 mV
peak to peak, still running at 9 us, and the unit gates drew a rectified
2 uA from the line. The drain charge of the long replica gives a
right-half-plane zero near 11 Mrad/s, close to the loop crossover, and
the falling line kicked the replica's drain node to -0.8 V, so the loop
lagged during the power-up slew.

Fix
---
The replica is one 7/4 finger, about four units at the units' VSG, whose
zero lies far above the crossover. The X diode and the shunt moved to
L = 0.5 at a ratio of 30. In the same cal run at ss_cold VBPD is within
0.5 mV of its final value 0.8 us after the supply ramp, before the first
untrimmed read, and it moves by 0.3 mV peak to peak during the searches.
A copy of the trim-DAC bench with a supply ramp settles the line at tt
and ff_hot within 0.2 to 0.3 us of the ramp.
