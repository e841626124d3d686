Divider bench read against drain pieces
=======================================

Cause
-----
The first divider bench took each M1 half's source as the fourth word of
its line in the flat extraction, as the schematic writes it. Magic may
write a device's drain and source the other way round, and on the core of
49aac89 one half in each unit came out so. The bench then read each tap
against an OUTN piece as well, which carries no chain current at DC and so
gave TAP1 and TAP2 0.04 and 0.06 dB higher than against the sources (``signoff sim
signoff/core.toml divider --corner tt``).

Fix
---
The bench takes whichever of a half's two diffusion terminals lies on a
VSS piece.
