* ============================================================================
* termination.spice    50 ohm tapped poly termination
* ============================================================================

.subckt termination RFIN TAP0 TAP1 TAP2 VSS

* Tap ratios 0.891, 0.355 and 0.141 (-1, -9 and -17 dB) out of 50 ohm.
* TAP0 sits 1 dB below RFIN to keep unit 0's gate oxide below 1.98 V at
* +12 dBm and ss_cold. Widths of 20 um carry the 25 mA peak at +12 dBm.
XR0 RFIN TAP0 sky130_fd_pr__res_generic_po w=20 l=2.26
XR1 TAP0 TAP1 sky130_fd_pr__res_generic_po w=20 l=11.12
XR2 TAP1 TAP2 sky130_fd_pr__res_generic_po w=20 l=4.44
XR3 TAP2 VSS  sky130_fd_pr__res_generic_po w=20 l=2.93

.ends termination
