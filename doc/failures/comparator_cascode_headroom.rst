Comparator preamplifier cascode headroom
========================================

Cause
-----
The cascodes on the input pair's drains were first W=16 L=0.15 with their
gates on VSS. Their VSG at ff and 105 C is about 0.5 V, which put DA and
DB only just above PA and PB. The comparator bench at ff, 105 C and
1.62 V with resistors and capacitors low gave 0.135 V of VSD across the
cascode, and the common mode of PA and PB is 0.14 V higher still with
resistors high. A W=4 L=0.5 cascode, tried next, went the other way and
left the input pair 0.07 V of VSD at ff, 105 C and 1.98 V with resistors
high.

Fix
---
The cascodes are W=8 L=0.25, whose VSG tracks the pair's own. At ff,
105 C and 1.98 V with resistors high both the pair and the cascode keep
0.27 V or more, and at ss_cold the pair keeps 0.31 V and the tail 0.22 V.
