Untrimmed and RF-off reads before the bias settled
==================================================

Cause
-----
The first full sign-off run read unit 0's untrimmed error at ss_cold as
1.1 V in every seed, and the flatness bench at ss_cold gave a negative
response. Both took their zero reading 0.6 to 0.8 us after the supply
ramp. At ss_cold VB charges its 5 pF and the six gate RCs (about 23 pF) and
settles only 1.4 us after the supply.

Fix
---
The cal bench reads the untrimmed error late in reset (2.3 to 3.0 us), and
the flatness and drift benches give the bias 4 us before their first RF-off
reading. The requirement that RST_N is released at least 2 us after VDD and
IBIAS are stable covers this settling.
