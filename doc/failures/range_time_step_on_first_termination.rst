Range bench time step on the first termination
==============================================

Cause
-----
With the core of commit 49aac89 extracted with resistance, the range bench
at tt (``signoff sim signoff/habrad.toml range --corner tt``, rerun on a
copy of 49aac89 with parasitics = "rc" on the core) stopped with
'timestep too small' at 13.3016 us, a time step of 1.25e-21 s, and
ngspice recorded no node. The mux had switched from unit 1 to unit 2 at
13.301 us, at +4 dBm. On that termination TAP1 sat 2.24 dB and TAP2
5.85 dB above their nominal ratios, so unit 1 was driven past its full
scale further than any capacitance-only run had driven a selected unit.
On the redrawn termination, VOUT already reaches 1.76 V of the 1.8 V
supply while unit 1 is read at +4 dBm, so the extra 2.2 dB left the
amplifier's output pinned at its rail when the unit changed. That
mechanism is the likely cause. It was not isolated by a separate run.

Fix
---
The termination was redrawn (termination_as_first_drawn.rst), with every
tap within 0.02 dB of its nominal ratio at tt on the resistance
extraction. The range bench on the circuit of commit a8187f3 ran through
the unit change and read 44 dB at tt (first level -32 dBm, last +12 dBm),
with unit 0's peak gate oxide at 1.63 V. The bench's tolerances are
unchanged. ss_cold and ff_hot were not run on the resistance extraction.

Commit a8187f3 was lost with its machine before it landed. The figures
above are those written down when this note was, and its changes stand
in commit a92ba38.
