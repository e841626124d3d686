Trim range short of four sigma at ss_cold
=========================================

Cause
-----
With a unit current of 27 nA the LSB at VOUT was 3.1 to 4.2 mV at ss_cold,
so the half-range was near 125 mV. The cal bench at ss_cold over seeds 1
to 10 gave an untrimmed sigma of 38 mV for unit 0 and a ratio of 0.34
against the limit of 0.25. A DC breakdown of the same seeds showed that
most of the offset is the detector pair's own, raised by the higher gm/I
at -40 C.

Fix
---
The DAC reference bank went from 128 to 80 unit fingers, which raises the
unit to 44 nA and the LSB to 5.2 to 8.0 mV at ss_cold. The cal bench at
ss_cold then gave a ratio of 0.17, with a worst trimmed error of 4.1 mV,
and 0.12 and 4.4 mV at ff_hot.
