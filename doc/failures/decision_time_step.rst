Decisions of the whole IP set by the time step
==============================================

Failure
-------
The whole-IP benches stepped at up to 2 ns through every strobe, which left
the latch about four time points across its regeneration at ff_hot. On the
cal bench at ff_hot (``signoff sim signoff/habrad.toml cal --corner
ff_hot``, nominal and seeds 1 to 10, commit 49aac89) the nominal die ended
at code 32 on every unit with +3.76 mV, although its untrimmed error at
code 32 was +0.70 mV, so its MSB decision went against the sign of its
input.

Cause
-----
The latch regenerates 0.4 to 0.8 ns after the strobe crosses half supply at
ff_hot, and the decision flips 1.6 to 1.9 ns after the falling clock edge
(the decision case in tests/cases, at a 0.01 ns step). A 1 to 2 ns step
samples that fast edge too coarsely, and the set-reset latch could keep its
old state.

Fix
---
benches/strobe_steps.inc puts a breakpoint every 0.2 ns from 0.8 to 4.8 ns
after each falling clock edge from the first after release, and every deck
that includes the logic includes it. With the first setting, a point every
0.1 ns from 0 to 6.5 ns, the same eleven runs at ff_hot changed 17 of 33
unit codes, the nominal die ended at code 31 with -2.18 mV, and the worst
error fell from 6.03 to 4.03 mV. One unit got worse (seed 8, unit 2, from
+2.20 to -4.03 mV), as a correct decision can. The 11 runs at tt and at
ss_cold kept every code. That setting cost 2.6 times the CPU of the cal
bench at tt (75 s against 29 s), so the windows were narrowed to where the
latch resolves at every corner. The narrowed setting, with the voted last
bits of commit fb8b902 (``signoff sim signoff/habrad.toml cal --corner
tt,ss_cold,ff_hot``), ends every one of the 99 units at the same code as
the first setting, with the worst trimmed error 3.52, 4.04 and 4.03 mV at
tt, ss_cold and ff_hot. It costs 1.4 times on a cal run at tt (36 s against
25 s of one core) and 1.03 times on the range run at tt (16.3 against
15.8 core-minutes, with the same 38 dB range).

Commit fb8b902 was lost with its machine before it landed. The figures
above are those written down when this note was, and its changes stand
in commit a92ba38.
