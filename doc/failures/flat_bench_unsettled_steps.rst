Flatness read inside the gate's tail
====================================

Cause
-----
The flat bench read each frequency 90 to 150 ns after RF turned on or the
frequency changed, while the gate's mean was still settling with Rb*Cc
(about 62 ns). Adding the body capacitance of the amplifier's feedback
strips moved flatness_db from 0.116 to 0.212 dB, which a settled reading
would not do. Held 450 ns before its first read, with the 0.5 GHz step
repeated at the end and every later step still 150 ns long, the repeat
read 0.057 dB above the first reading in every unit alike at tt, at
reltol 1e-5 and 1e-6 the same (``signoff sim signoff/habrad.toml flat
--corner tt``, uncommitted tree on 59008e2). A steady 0.5 GHz carrier read
the same response within 0.01 mV from 250 ns to 2.25 us after RF turned on,
so the difference lay in the short steps after each change of frequency.

Fix
---
Every RF step of the flat bench is held 450 ns and read over its last
180 ns, with each change on a common zero crossing of the three carriers.
The post script reads 0.5 GHz twice and reports their difference as
flat.repeat_db, held to 0.05 dB by the row flat_repeat_db. The same run
then gives 0.0057 dB for the repeat and 0.127 dB of flatness at tt.

Commit 59008e2 was lost with its machine before it landed. The figures
above are those written down when this note was, and its changes stand
in commit a92ba38.
