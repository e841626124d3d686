Model bench time-out on the resistance extraction
=================================================

Cause
-----
With the core extracted with resistance in signoff/habrad.toml, the model
bench at tt (``signoff sim signoff/habrad.toml model --corner tt``) gave
no figure, because its command had not finished after the bench's 15
minutes. The block simulations and the calibration took under 2 minutes,
and the transistor check of three calibrated chains took the rest. Magic
splits the core's VSS net into 138 nodes joined by 1,887 resistors (from
0.002 ohm to 4.3e11 ohm), a dense block in the matrix of each of the three
cores. The first 0.3 us of the check took 114 s on that extraction against
35 s on a capacitance-only extraction of the same layout, the two run side
by side in ngspice on the deck that the bench wrote.

Fix
---
The bench's time-out is 30 minutes. At tt on the circuit of commit
a8187f3, with the time-out raised, it took 16.5 minutes and gave model_range_db = 46.5 dB and model_agreement_db =
0.108 dB. The CI time that this adds, most of it in the reruns of the
divider fault, is listed in signoff/pending.

Commit a8187f3 was lost with its machine before it landed. The figures
above are those written down when this note was, and its changes stand
in commit a92ba38.
