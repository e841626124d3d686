Model check read high on its first level
========================================

Cause
-----
The transistor check of the model bench first ran each copy of the analog
top from its own first level, 100 ns long like the others. That level
starts from no carrier at all, so the coupling capacitor and the gate's
mean are still charging when it is read, and every unit read 0.34 dB high
there at ss_cold. In the clean-clone CI run of 635e07d (outside the
record, on a busy machine) this was the worst point of model_agreement_db
at ss_cold, 0.337 dB, while every later level agreed within 0.18 dB.

Fix
---
The first level is held for 200 ns, twice the others, before it is read.
The same run at ss_cold then read 0.015 dB low at that point and 0.179 dB
worst (``signoff sim signoff/habrad.toml model --corner ss_cold``, commit
e199cf3).
