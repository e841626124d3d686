Trim DAC slices drawn as multi-finger devices
=============================================

This failure belongs to the segmented trim DAC, which was not kept
because it made the whole-IP runs too slow (see the note on the
segmented trim DAC's run time). The product uses a binary DAC of wide
unit fingers with divided branch mirrors.

Cause
-----
The binary slices and the segments were first written as single devices of
n fingers (W = 0.42 n, nf = n). The kit scales its corner threshold shift
with the total W of a device, so at ss the 8-finger segments shifted less
than the one-finger unit of bit 0. With no mismatch the trim-DAC bench at
ss_cold (``signoff sim signoff/habrad.toml trim_dac --corner ss_cold
--samples 0``) gave every segment carry at 1.06 LSB against steps of 0.97
LSB inside a segment, a systematic error that 40 samples would add to.

Fix
---
Every slice, the segments and the regulator's replica are built from
repeated instances of one unit (0.42 wide, nf = 1). The same run then gave
carries from 0.998 to 1.004 LSB.

The binary DAC in the product uses multi-finger slices again, with 7 um
fingers in the kit's widest bin, where the shift depends little on the
total W. Bits 3 to 5 share one instance size (W = 56, nf = 8), and at ss,
-40 C such an instance carries 0.3 % more per finger than a single
finger, which moves the 31 to 32 step by about 0.01 LSB.
