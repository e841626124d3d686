Load capacitor tab vias on the guard ring stack
===============================================

Cause
-----
The first DRC of the whole core (`signoff run signoff/core.toml --only
drc,lvs`) failed via3.1, via3.1_a and via3.2 in KLayout and the via3
spacing rule in Magic, 15 places in each unit. The bottom-plate tab of the
first load capacitor (CL1) dropped to the VSS rail at y = 61 to 62 um, where
the guard ring's stack from met1 to met4 already had its own via3 array, so
the two arrays overlapped.

Fix
---
Both load capacitor tabs end 3 um lower, with their via3 at y = 57 to 58 um
inside the VSS rail and clear of the ring stack. The rerun passed DRC and
LVS.
