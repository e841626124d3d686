Temperature drift attempt 3, bridged feedback with a faster op-amp
==================================================================

Attempt 2 was repeated with the Miller capacitor cut from W=L=17.2 to
W=L=8.7 and the nulling resistor raised from l=90 to l=351, which restores
the gain-bandwidth that the smaller feedback factor had taken. A DC run of
the network with a high_po source resistor and a fixed 720 ohm mux gave
these gains at tt:

============ ========= ========= =========
Network      -40 C     27 C      105 C
============ ========= ========= =========
attempt 1    4.504     4.639     4.766
attempt 3    4.354     4.613     4.859
============ ========= ========= =========

The static ratio from -40 to 105 C is therefore 1.116 against 1.058, which
would take the 1.526 dB of attempt 1 at tt to about 1.3 dB. The bench
figures are given in the table below (``signoff sim signoff/habrad.toml
loop drift --corner tt,ss_cold,ff_hot -j 1``).

======== ========== ====================== ====================
Corner   Drift (dB) Loop crossover (MHz)   Phase margin (deg)
======== ========== ====================== ====================
tt       1.540      15.9                   72.6
ss_cold  1.684      23.8                   56.1
ff_hot   1.373      8.9                    85.0
======== ========== ====================== ====================

Cause
-----
The loop crossed over faster, but the output still settled slowly. At tt
and 27 C unit 0 read 157.7 mV at the end of its 150 ns step and was still
rising, against 167.6 mV and flat for attempt 1, and the RF-off step after
it held 7.4 mV. The slow part was not traced further. A likely cause is
that the feedback capacitor spans the whole bridged network, so Rf*Cf no
longer matches the detector's RL*CL. The phase margin at ss_cold was 56.1
degrees, one degree above its limit. The op-amp's own offset now reaches
the output with a noise gain near 22 instead of 5.6, which moved the RF-off
level of unit 0 from +0.1 mV to -3.9 mV. Even settled, the figure would be
about 1.3 dB, and any poly network stays above about 1.1 dB. The row needs
a gain that rises 1.33 times from -40 to 105 C, and the kit's poly
resistors differ by 0.38e-3 per C.

Fix
---
The design keeps attempt 1. The row stays unmet, at 1.42 to 1.65 dB.
