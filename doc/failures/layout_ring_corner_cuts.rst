Overlapping cuts at the guard ring corners
==========================================

Cause
-----
The first smoke cell (one ABBA transistor row, one res_high_po, the four
termination segments and one MIM), checked by signoff's drc and lvs in a
scratch analog configuration, matched in LVS but failed DRC in both decks
(licon.2, ct.1, ct.2, mcon.1, mcon.2) at the four corners of the p-tap guard
ring. Each of the four ring sides was drawn as a full-length strip with its
own licon and mcon array, so the arrays of two sides overlapped at every
corner.

Fix
---
The corners belong to the horizontal sides. The cut arrays of the vertical
sides stop 0.1 um short of them, and the rerun of the same check passed.
