Output not settled after a unit change from the top
===================================================

Cause
-----
In the range bench a unit read right after one at the top of the output
rose 54 mV between the third and the last quarter of its 250 ns step,
and unit 1 at -4 dBm read 256.6 mV against 262.2 mV settled at tt. The
settle bench, which moves the select from unit 0 at the top (-4 dBm) to
units 1 and 2, gave 285, 243 and 200 ns to within 1 mV at tt, ss_cold
and ff_hot (``signoff sim signoff/habrad.toml settle``, on 49aac89 with
the bench added). At tt VOUT sits at the rail there, with D2 pulled near
VSS. The 20 uA first stage took about 50 ns to bring D2 back before VOUT
moved, and after the 16 V/us fall D2 had to return from VDD again, so
VOUT undershot by 170 to 250 mV and rang for another 100 ns.

Fix
---
The amplifier's tail is doubled to 40 uA and its Miller capacitor made
1.41 times larger, which keeps the gain-bandwidth and doubles the speed
of D2. The settle bench then gives 197, 212 and 147 ns at tt, ss_cold and
ff_hot (same command, uncommitted tree on 59008e2). The range bench now
holds a step after a unit change for 400 ns and reads its last 160 ns,
and the row settle_ns (at most 240 ns) holds that at every corner.

Commit 59008e2 was lost with its machine before it landed. The figures
above are those written down when this note was, and its changes stand
in commit a92ba38.
