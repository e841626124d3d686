Trim DAC LSB too large at high resistors
========================================

Cause
-----
The trim DAC's unit current is mirrored from IBIAS, while its step reaches
VOUT through the detector's res_high_po loads and the amplifier, so the LSB
follows the resistor corner. The largest LSB of the corners and crossings
is at ff, 105 C, 1.98 V with resistors high (ff_hot_high), which the
crossings configuration runs without mismatch. At commit 49aac89 the
trim-DAC bench gave 8.0 mV there (``signoff sim signoff/crossings.toml
trim_dac --corner ff_hot_high``), and 7.01 to 8.28 mV over seeds 1 to 10
(same command with ``--samples 10``). The cal bench's in-situ figure was
7.6 mV (``make crossings`` at commit 39adbc9). The residual's worst stack,
(1.25 - 0.5) LSB plus three comparator sigma, is then 7.8 to 8.1 mV
against the specification's 8 mV, with nothing left for decision noise.

The LSB also spreads by about 6 % sigma over mismatch samples. Two trials
showed that the regulator's copy devices do not set that spread. With
XMQA and XMQB at four times the area, or XMD, XMMA and XMMB at four times
the area, the sigma over seeds 1 to 10 at ff_hot_high stayed at 6.8 % and
6.2 % of the mean, and neither change was kept.

Fix
---
The branch diodes went from 6 to 9 fingers, so each is copied at 1:9 into
the opposite output and the LSB falls to 0.675 times its former value with
the unit fingers unchanged. The steps in LSB do not depend on the ratio.
The common-mode sources went from three 7/4 fingers to five 3.5/4 fingers,
because the mirrors now sink less, which leaves OUTP and OUTN about 5 mV
higher at ss_cold than before.

The figures below were run on commit f72a742. The trim-DAC rows used
``signoff sim signoff/habrad.toml trim_dac --corner tt,ss_cold,ff_hot``
(10 samples) and ``signoff sim signoff/crossings.toml trim_dac``. The cal
rows used ``signoff sim signoff/habrad.toml cal --corner C --samples 10``
at each corner and ``signoff sim signoff/crossings.toml cal loop``.

The LSB and the step rows are given in the table below.

======================================  ==============  ==============
Figure                                  Before          After
======================================  ==============  ==============
LSB, ff_hot_high, no mismatch           8.00 mV         5.40 mV
LSB, ff_hot_high, 10 samples            7.01 to 8.28    4.73 to 5.58
LSB, other crossings, no mismatch       5.41 to 7.07    3.64 to 4.76
LSB, corners, 10 samples                not run         3.61 to 4.93
In-situ LSB, ff_hot_high (cal bench)    7.58 mV         5.10 mV
Worst step, corners, 10 samples         1.129 LSB       1.129 LSB
======================================  ==============  ==============

The cal rows are given in the table below.

=====================================  =========  =========  =========
Figure                                 tt         ss_cold    ff_hot
=====================================  =========  =========  =========
trim_sigma_ratio, 10 samples           0.148      0.173      0.130
zero_error_mv, worst of 10 samples     2.72       2.53       4.27
=====================================  =========  =========  =========

At the four crossings of crossing_zero_error_mv the trimmed error is 0.51
to 2.40 mV, against 1.64 to 3.03 mV in the crossings record of commit
39adbc9. The supply current at 1.8 V and 27 C is 0.438 mA at every
corner's models.

Commit f72a742 was lost with its machine before it landed. The figures
above are those written down when this note was, and its changes stand
in commit a92ba38.
