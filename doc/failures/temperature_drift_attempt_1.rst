Temperature drift attempt 1, feedback resistors in generic poly
===============================================================

The eight feedback resistors on each side of the zero-level amplifier were
changed from res_high_po (w=1.41 l=70.8) to res_generic_po (w=1 l=324.8),
which has the same 16.6 kohm at 27 C. The input path (RL, the mux and Rin)
stays high_po, so the gain follows the difference of the two temperature
coefficients (0.89e-3 against 0.51e-3 per C) and rises 5.7 % from -40 to
105 C.

The drift figures with and without the change are given in the table below
(``signoff sim signoff/habrad.toml drift --corner tt,ss_cold,ff_hot -j 2``).

======== ============= ==================
Corner   high_po (dB)  generic_po (dB)
======== ============= ==================
tt       1.731         1.526
ss_cold  1.816         1.647
ff_hot   1.646         1.419
======== ============= ==================

Cause
-----
For 0.5 dB the gain must rise 1.33 times from -40 to 105 C, and the two
poly kinds give 1.06 times. At 25 uA the detector pair is in strong
inversion. Its mean current for a 57 mV gate swing falls from 3.51 uA at
-40 C to 1.95 uA at 105 C (2.56 dB, DC sweeps of the 24/2.1 pair at tt).
By hand estimate, the 50 ohm generic poly termination takes back about
0.5 dB of this and the high_po loads about 0.3 dB. The detector current is no lever either.
At any one temperature the same mean current changes by less than 10 %
between 15 and 60 uA, and it falls by only 20 % at 10 uA, where the
overdrive at -40 C (about 70 mV by hand) would be below the 90 mV gate
swing 4 dB above mid-range.

Fix
---
The generic poly feedback is kept, because it trims about 0.2 dB at every
corner and every binding row still holds. The figures in the table below
are at tt, ss_cold and ff_hot unless a corner is named.

===================================== =================================
Row                                   Figure
===================================== =================================
Slope about mid-range                 0.963 to 1.012 dB/dB
S11                                   -17.6 to -18.6 dB
Flatness, 0.5 to 2.5 GHz              0.116 to 0.129 dB
Phase margin                          78.2 to 108.4 degrees
Phase margin, five crossings          77.9 to 108.4 degrees
Supply current, 1.8 V, 27 C           0.441 mA
Zero-level error, 10 samples          4.56 mV worst
Zero-level error, 10 samples, seed 2  5.89 mV worst
Trim sigma ratio, seed 2              0.162 worst
Calibration time                      4.35 us
Input range at tt and ff_hot           38 dB
Model agreement                       0.025 to 0.048 dB
Model input range                     34 to 36.5 dB
===================================== =================================

Generic poly matches about six times worse per area than high_po, and its
16 segments take about 5,200 um2 against 1,600 um2. A run of the amplifier
alone on 30 samples at tt (both inputs at 1.35 V behind 18.7 kohm) gives an
output offset sigma of 8.52 mV against 8.21 mV with high_po, so the new
resistors add about 2.3 mV. The unchanged design on the same seed 2 draw
gives 4.91 mV worst and a trim sigma ratio of 0.139. The untrimmed offsets of the two
runs differ sample by sample by more than 2.3 mV, so the new resistors
appear to shift the draws of other devices as well, and the two runs do
not hold exactly the same samples.

The commands were ``signoff sim signoff/habrad.toml loop detect flat
supply s11 --corner tt,ss_cold,ff_hot -j 2``, ``signoff sim
signoff/habrad.toml cal --corner tt,ss_cold,ff_hot --samples 10`` (with
and without ``--seed 2``), ``signoff sim signoff/crossings.toml loop cal``,
``signoff sim signoff/habrad.toml model --corner tt,ss_cold,ff_hot`` and
``signoff sim signoff/habrad.toml range --corner tt`` (and ff_hot).
