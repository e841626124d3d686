Detector response inflated by transient tolerances
==================================================

Cause
-----
The first RF transients of unit 0 (1 GHz, tt, default ngspice tolerances
with a 20 ps step) gave a response up to 55 % above the quasi-static
prediction from the device's own DC curve, and a 4 dB input step gave only
3 dB of output in the middle of the range. The gate node, which is
isolated by Cc and a 17 kohm Rb, settled at a mean 1.3 mV above VB. That is
a rectified charge error of the integration of the nonlinear gate
capacitance, not a circuit effect: it fell to 0.38 mV with a 5 ps step and
to 0.04 mV with ``reltol=1e-5``.

Fix
---
Every RF bench sets ``.options reltol=1e-5``. With it, the response agrees
with 2 ps steps and with the quasi-static prediction within 4 %, and the
run is no slower.

A residual of the same error remains at ``reltol=1e-5``. The model bench
found unit 0 at -10 dBm (tt) 5 % high with 2 ps steps and 0.3 % high with
50 ps steps, and no shift at ``reltol=1e-6``, which costs about eight
times the run time. The model bench therefore caps its steps at 50 ps and
removes the measured gate shift to first order. The other RF benches keep
``reltol=1e-5`` with the simulator's own step. Their own error was not
measured; the 5 % seen with 2 ps steps is about 0.2 dB.
