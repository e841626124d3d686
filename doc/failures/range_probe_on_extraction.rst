Range bench probe lost on the extracted core
============================================

Cause
-----
Once signoff/habrad.toml gave the core its layout, the range bench at
ss_cold and ff_hot ended with no range figure (``signoff sim
signoff/habrad.toml range --corner ss_cold,ff_hot``). The deck measured
unit 0's gate oxide on v(xdut.xcore.xd0.g1), a net that the flat
extraction names xd0_g1, and the failed measure voided the run. The model
bench probed the same gates in its own decks and failed alike.

Fix
---
The range deck probes v(xdut.xcore.xd0_g1), and the model bench takes the
gate's name from the netlist that signoff supplies, so it reads the
schematic and the extraction alike.
