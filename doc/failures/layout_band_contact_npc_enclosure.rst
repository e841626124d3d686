Nitride cut short of the tap bands' contacts
============================================

Cause
-----
An outside run of the kit's rules on commit 1dd3a07 reported licon.15 (npc
must enclose a poly contact by 0.1 um) six times, at the top and bottom
contact of each of the termination's three tap bands, first at (19.78,
-80.868). The nitride cut of each contact band was drawn 0.1 um inside the
band's top and bottom edges, while the licon column is centred in the
band and ends 0.165 um inside them, which leaves 0.065 um. The kit's
KLayout deck, which signoff runs, has no licon.15, so the DRC of every CI
run passed.

Fix
---
The layout script draws each band's nitride cut from the outline of its
licon array grown by 0.1 um on every side. The kit's deck still passes,
LVS passes, and the divider on the resistance extraction reads the same
49.99 ohm and tap errors as before. tests/test_layout.py checks licon.15
on the drawn core, with known answers at 0.1 and 0.065 um and for a
contact without npc.
