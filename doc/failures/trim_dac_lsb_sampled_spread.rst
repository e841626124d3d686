Trim DAC LSB over fresh mismatch samples at high resistors
==========================================================

Failure
-------
The row crossing_trim_lsb_sampled_mv of signoff/crossings.toml judges the
trim DAC's LSB at VOUT on the worst of 10 samples at ff, 105 C, 1.98 V
with resistors high, against the 6.0 mV target of the residual budget.
With the 1:9 branch mirrors of commit a92ba38 its 10 seeds stayed within
the target, but 40 samples of the same bench (``signoff sim
signoff/crossings.toml trim_dac --corner ff_hot_high --samples 40``) gave
4.73 to 6.13 mV, with a nominal 5.41 mV and a sigma of 0.33 mV (6 % of
the LSB). On that spread a fresh draw of 10 samples goes over 6.0 mV
about two times in five.

Cause
-----
The nominal LSB left 0.59 mV, 1.8 sigma, to the target. The spread is the
mismatch of the unit fingers, the regulator's copy devices and the branch
mirrors together, and no one of them sets it. Six trials with the same
command, each on 40 samples, gave the figures below.

==========================================  =======  ============  ======
Trial                                       Nominal  40 samples    Sigma
==========================================  =======  ============  ======
a92ba38 as committed                        5.41     4.73 to 6.13  0.329
XMQA, XMQB at W=2.92 L=2                    3.85     3.34 to 4.45  0.252
XMD, XMMA, XMMB at W=4 L=4                  5.39     4.81 to 5.98  0.293
Mirrors at 1:9 with 9 output fingers        5.24     4.59 to 5.90  0.312
All three changes                           3.72     3.29 to 4.16  0.212
Mirrors at 1:10                             4.88     4.27 to 5.54  0.297
1:10 and XMD, XMMA, XMMB at W=4 L=4         4.87     4.34 to 5.40  0.265
==========================================  =======  ============  ======

Figures are in mV. A longer copy stack halves the unit current and so the
trim range as well, and larger copy devices load the gate line
regulator's loop, whose stability was set with the present sizes
(trim_dac_gate_line_limit_cycle.rst). The trim sigma ratio grows as the
LSB falls, so the ratio was not taken below 1:10.

Fix
---
The branch diodes went from 9 to 10 fingers, so each is copied at 1:10
into the opposite output. The nominal LSB at ff_hot_high is 4.88 mV, with
the target 3.8 sigma away, and the steps in LSB are unchanged. On the cal
bench at ss_cold (``signoff sim signoff/habrad.toml cal --corner
ss_cold``, 10 samples) the trim sigma ratio is 0.126 against 0.25, and the
worst trimmed error 2.33 mV.
