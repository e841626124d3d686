Decision noise of a single strobe
=================================

Failure
-------
Each bit of the trim search was decided on one strobe. The noise bench
(``signoff sim signoff/habrad.toml noise --corner tt,ss_cold,ff_hot``) gives
1.98, 1.90 and 2.01 mV rms at the comparator input at tt, ss_cold and
ff_hot, from 100 kHz to 10 GHz through the preamplifier, against the
design target of 1.0 mV a decision.

Cause
-----
At VOUT the noise is 2.07 mV at tt. The detector's four device halves give
0.70 mV each, its two load resistors 0.85 mV each, the amplifier 0.70 mV
with its input resistors, the trim DAC 0.46 mV and the bias 0.24 mV. The
closed loop and the preamplifier pass it up to about 5 MHz, which the
150 ns settling of each trial needs, so bandwidth cannot take the noise to
half without slowing every bit.

Fix
---
The last two bits are decided by a majority of seven strobes, one a clock.
A majority of N independent strobes narrows the decision by
N C(N-1, (N-1)/2) / 2^(N-1), 1.5 for three, 1.875 for five and 2.19 for
seven, and the noise 100 ns apart is 5 to 18 % correlated, which takes a
little more. From the spectra of the noise bench, three strobes leave
1.38 mV at tt, five 1.12 mV and seven 0.97 mV. Seven strobes give 0.95 to
0.98 mV over the three corners, and the calibration takes 80 clocks
(7.95 us). The upper four bits stay on one strobe. A trial of those bits is
near the threshold less often, because each is 4 to 32 LSB from the last
one, so their noise reaches the residual in about one case in three of what
the last two bits saw.
