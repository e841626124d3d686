Narrow tap bands and the VSS strap in the first redraw
======================================================

Cause
-----
The first redraw of the termination (``signoff run signoff/core.toml
--only drc,lvs``) failed both checks. KLayout reported npc.1 (minimum
width 0.27 um) on the three tap bands, because the nitride cut was still
drawn 0.1 um inside each band, which left 0.13 um on a 0.33 um band. LVS
found the sources, guard rings and MIM plates of all three units on an
untied net, because the met2 strap from the VSS star began at the strap's
own x and never reached the star.

Fix
---
The nitride cut is 0.37 um wide across each band, running 0.02 um past
its edges onto the bodies, and the strap's horizontal leg starts at the
star. The rerun passed DRC and LVS. Along the band the cut still ended
0.065 um past the contacts, short of licon.15, which the kit's KLayout
deck does not check (layout_band_contact_npc_enclosure.rst).
