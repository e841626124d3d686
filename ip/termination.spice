* ============================================================================
* termination.spice    50 ohm tapped poly termination
* ============================================================================

.subckt termination RFIN TAP0 TAP1 TAP2 VSS

* Tap ratios 0.891, 0.355 and 0.141 (-1, -9 and -17 dB) out of 50 ohm.
* TAP0 sits 1 dB below RFIN to keep unit 0's gate oxide below 1.98 V at
* +12 dBm and ss_cold. Widths of 20 um or more carry the 25 mA peak at
* +12 dBm.
*
* The lengths are the drawn bodies, shortened by the ohms of the drawn core
* outside them on its resistance extraction: the RFIN lead and pad (2.63),
* half of each 0.33 um tap band (0.40 at 20 um, 0.13 at 60 um) and the VSS
* pad up to the pin (0.87). Those ohms keep their value over the poly
* corners, so the last segment is 60 um wide to hold TAP2's share of them
* near the chain's own.
*
* Segment       body   outside   sum (ohm, tt, 27 C)
* RFIN-TAP0     2.41    3.03      5.43
* TAP0-TAP1    26.02    0.80     26.81
* TAP1-TAP2    10.14    0.53     10.67
* TAP2-VSS      6.07    1.00      7.07
* RFIN-VSS                       49.99
XR0 RFIN TAP0 sky130_fd_pr__res_generic_po w=20 l=0.995
XR1 TAP0 TAP1 sky130_fd_pr__res_generic_po w=20 l=10.765
XR2 TAP1 TAP2 sky130_fd_pr__res_generic_po w=20 l=4.195
XR3 TAP2 VSS  sky130_fd_pr__res_generic_po w=60 l=7.55

.ends termination
