Decision noise on the first four bits
=====================================

Failure
-------
``make noise NOISE_JOBS=8`` on 438ace9, which has the circuits of
b85be42, reran the cal bench with seeded noise sources on the 40 samples
of draw 2. It was stopped at the start of ff_hot, once tt and ss_cold had
shown the cause, so it wrote no doc/noise.rst. Against the same samples
without noise (``make mismatch`` on the same commit):

=======  =======================  ===============  ==================
Corner   Worst trimmed error      Codes moved      Moved by two codes
=======  =======================  ===============  ==================
tt       7.63 mV (sample 20003)   33 of 120 units  3
ss_cold  6.49 mV (sample 20019)   15 of 120 units  0
=======  =======================  ===============  ==================

Without noise the same units read 3.00 and 3.09 mV at worst. The 7.63 mV
unit (unit 0 of sample 20003) reads -0.95 mV without noise, and ended on
code 24 instead of 22.

Cause
-----
Only the last two bits were voted. Bits 5 to 2 were each decided by one
strobe, which carries 1.95 to 2.06 mV rms at the comparator input (noise
bench, ``comparator_noise_mv``). On sample 20003 the trial at code 24
stood 5.58 mV above the threshold in the noiseless run, one strobe decided
it low, and the search kept bit 3, so the last bits could only come down
to code 24. A wrong decision on any bit leaves the unit about as far from
the threshold as the trial was, plus the centre step, whichever bit it is.
The reasoning of decision_noise_single_strobe.rst, that the upper trials
lie near the threshold less often, held for the count of such events but
not for their size, and the noise record is what showed it.

Fix
---
The first four bits are each decided by a majority of three strobes
(EARLY_VOTES in rtl/habrad_cal.sv), and the last two by nine as before.
A unit takes 2 + 4 x 4 + 2 x 10 = 38 clocks, and the calibration 116
clocks, 11.55 us against the 15 us limit. Every bench that reads after
READY reads 2.4 us later. The noise bench prints the three-strobe figure
as ``early_decision_noise_mv``.

The noise bench at tt gives 1.41 mV for a majority of three strobes,
against 2.03 mV for one and 0.878 mV for nine. The cal bench with the same
noise sources on the same 40 samples at tt (``signoff sim
signoff/habrad.toml cal --corner tt --samples 40 --seed 2 --at
detector_noise_na=81.317 --at amplifier_noise_na=24.875 --at
noise_step_ns=2.0``, on the commit of this fix) reads 5.16 mV at worst
(sample 20009, -0.93 mV without noise), and moved 28 of the 120 units by
one code and none by two. Unit 0 of sample 20003 reads 3.29 mV. The
record of all three corners, ``make noise`` on bbdb7e6 (doc/noise.rst),
reads 5.16, 4.42 and 4.08 mV at worst at tt, ss_cold and ff_hot. Unit by
unit against ``make mismatch`` on the same commit and samples, without
noise, 73 of the 360 units ended one code away (28, 22 and 23 a corner)
and none two.
