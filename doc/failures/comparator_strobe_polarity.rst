Comparator latch evaluating while the strobe is low
===================================================

Cause
-----
The PMOS StrongARM evaluates while its tail gate is low. The first cut of
it took that gate from two inverters after STROBE, so the latch was reset
for the whole strobe and evaluated between strobes. The comparator bench at
tt (signoff sim, comparator, tt) showed DECISION holding the decision
of the first strobe of every run, so both bisections ran to their limits.

Fix
---
The tail and the reset switches now take CLKB from one inverter on STROBE,
so the latch evaluates exactly while STROBE is high. The same bench then
gave a threshold within 1 uV of zero and no wrong decisions.
