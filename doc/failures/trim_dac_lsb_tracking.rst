Trim DAC LSB spread over corners
================================

Cause
-----
The first regulator of the wide-finger trim DAC copied its replica
current through an NMOS mirror of one W = 1 device against one W = 2
device at L = 1. The two widths shift their thresholds differently over
the corners, and the mirror ratio went from 2.7 at ss_cold to 1.8 at
ff_hot. The trim-DAC bench with no mismatch (``signoff sim
signoff/habrad.toml trim_dac --corner tt,ss_cold,ff_hot --samples 0``)
gave an LSB of 5.9 mV at ss_cold, 7.8 mV at tt and 9.3 mV at ff_hot,
against a target of 6 to 7 mV.

Fix
---
The mirror is built from equal instances (W = 2, L = 2), and the copy of
VBP is two W = 1.46 devices in series, so that narrow single devices no
longer set the unit current. The unit current is then 0.225 uA at all
three corners, and the same run gives an LSB of 6.96 mV at ss_cold,
6.55 mV at tt and 5.98 mV at ff_hot. Over 40 samples of draw 2 the LSB
sigma is 0.4 to 0.55 mV.
