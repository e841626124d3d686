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
None yet. The first-cut binary DAC is kept, and the step row stays open in
signoff/pending. A design that meets the steps needs fewer devices than 72
separate units, for example larger unit currents divided down ahead of the
loads.
