Zero-level amplifier settling over 150 ns
=========================================

Cause
-----
With a 7 kohm nulling resistor the loop had 67 degrees at tt but only
59 degrees at ff_hot, and the 140 mV trim step rang. The ringing decayed
behind the detector's own RL*CL (12 ns, 15 ns at ss_cold) and the 20 ns
closed-loop pole, so the step reached 0.5 mV only after about 155 ns at
ss_cold and 167 ns at ff_hot in the step part of zero_amp_char.sp.

Fix
---
The nulling resistor was raised to 21 kohm, which damps the loop (above 70
degrees at every corner) without a change of current. The same step now
settles within 0.5 mV in 120 ns at tt, 121 ns at ss_cold and 121 ns at
ff_hot.
