Decision noise of seven strobes on the resistance extraction
============================================================

Failure
-------
With the core on its resistance extraction, the noise bench of the
clean-clone CI run of f988d5a (a commit lost with its machine before it
landed) gave 0.997, 1.0016 and 0.980 mV a voted decision at tt, ss_cold
and ff_hot against the design target of 1.0 mV.
The capacitance-only core had given 0.95 to 0.98 mV. Contacting the
coupled gates at both ends left ss_cold at 1.0011 mV (``signoff sim
signoff/habrad.toml noise --corner ss_cold`` on an uncommitted tree).

Cause
-----
Seven strobes on each of the last two bits left 2 to 5 % of margin on the
capacitance-only core. The part of the noise that is slow against the
100 ns strobe spacing, which no vote removes, is largest at ss_cold
(0.70 mV, strobes 17 % correlated), and the resistance of the drawn
wiring added the rest.

Fix
---
The last two bits are decided by a majority of nine strobes, which
narrows a decision by 2.46 for independent strobes against 2.19 for seven.
The same bench then gives 0.879, 0.886 and 0.867 mV at tt, ss_cold and
ff_hot, 11 % or more inside the target. The calibration takes 92 clocks
(9.15 us from the release of RST_N at 10 MHz), and every whole-IP bench
starts its reads 1.2 us later.
