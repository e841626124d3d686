Segmented trim DAC too slow for the whole-IP benches
====================================================

Cause
-----
The binary DAC's 31 to 32 step reaches 2.5 LSB, because its 44 nA unit
fingers run in weak inversion (design review R12). A 3+3 segmented DAC was
built from one strong-inversion unit (five 0.42/8 pfet_01v8 in series, 33 nA,
about 1 % mismatch), repeated 72 times with a thermometer decoder for the
three MSBs and a regulated gate line. Its trim-DAC bench gave steps of 1.01
to 1.11 LSB over 40 samples of draw 2 at tt and ss_cold. The three DACs
added about 1,100 transistors to the IP, and a nominal cal run at tt took
155 s of analysis against 19 s before (``rusage`` in a copy of the cal
bench), nearly all of it in matrix load. The range bench, 27 minutes a
corner before, would then take hours, beyond what CI can carry.

A second version drew each segment and the LSB slices as one stack of a
wider device (W = 3.36 um for a segment) to cut the count. It ran about
twice as fast, but the segments no longer tracked the 0.42 um units and
the steps reached 1.87 to 2.30 LSB over 10 samples at tt, ss_cold and
ff_hot (``signoff sim signoff/habrad.toml trim_dac --corner
tt,ss_cold,ff_hot``).

Fix
---
The third design keeps six binary slices but builds them from unit
fingers of 7/15 in the kit's widest bin, one instance per slice of up to
8 fingers, at 0.225 uA and about 0.8 % mismatch each. The slices steer
into two NMOS branch diodes, each copied at 1:6 into the opposite output,
so the LSB at the loads stays near 37 nA while the units run in moderate
inversion. Each DAC has 71 transistors against 53 before, 54 more for
the IP. The trim-DAC bench over 40 samples of draw 2 (``signoff sim
signoff/habrad.toml trim_dac --corner tt,ss_cold,ff_hot --samples 40
--seed 2``) gives a worst step of 1.10, 1.14 and 1.08 LSB and a smallest
step of 0.84, 0.82 and 0.85 LSB at tt, ss_cold and ff_hot. A nominal cal
run at tt takes 18.6 s of analysis against 15.0 s for the first cut,
both measured with ``rusage`` in copies of the same run on this machine.
The step row trim_carry_lsb now holds the steps over 10 samples at every
corner.
