Trim DAC bias too slow at power-up
==================================

Cause
-----
The first cut of the trim DAC made each unit of 27 nA from five PMOS of
1/20 in series on VBP, the 10 uA bias line. Three DACs hung about 170 pF of
gate on VBP, which 10 uA slewed in about 17 us. The first cal run at tt
showed VB near 0 V until 4 us and VOUT at the rail during the untrimmed
reads and the first searches.

Fix
---
Each DAC now has a reference bank of 128 unit fingers (1/2) fed with about
3.5 uA copied from VBP, and the units are single 1/2 fingers on that bank's
own gate line. VBP carries only small gates again, the bank line slews in
under a microsecond, and the cal run at tt settles before the untrimmed
reads.
