Flatness bench stalled at frequency steps
=========================================

Cause
-----
The flatness bench ran for over 12 minutes at tt without finishing. Its
port source was sin(2*pi*f(t)*t) with f stepped by a 1 ns ramp, so each
step swept the phase through thousands of cycles within 1 ns and forced
tiny time steps.

Fix
---
The port now multiplies the power by a unit sine on node carrier. The
flatness bench makes it from three fixed-frequency sine sources gated by
the frequency label, and the run takes about 2 minutes a corner.
