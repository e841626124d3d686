* ============================================================================
* detector.spice    Square-law detector with matched replica
* ============================================================================

.subckt detector IN VB OUTN OUTP VDD VSS

* Excited device M1 and replica M2, each split in two halves for a
* common-centroid ABBA row. 24/2.1 at 25 uA puts the overdrive near 0.13 V,
* so full scale (OUTP-OUTN near 0.22 V) comes at a gate swing near the
* overdrive, just before M1 starts to cut off. W*L of 50 um2 each.
XM1A OUTN G1 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2.1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1B OUTN G1 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2.1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2A OUTP G2 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2.1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2B OUTP G2 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2.1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Coupling and gate bias
* Cc of 3 pF against about 0.3 pF of gate keeps the coupling near 0.9, and
* Rb*Cc near 50 ns puts the high-pass corner near 3 MHz.
XCC IN G1 sky130_fd_pr__cap_mim_m3_1 W=38.5 L=38.5
XRB1 VB G1 VSS sky130_fd_pr__res_high_po w=1.41 l=72
XRB2 VB G2 VSS sky130_fd_pr__res_high_po w=1.41 l=72
* The replica gate gets the same RC to ground, so noise on VB reaches both
* gates alike. Both gates sit on the bottom plate, because LVS takes a
* MIM's top plate first, so the replica is written with VSS first.
XCR VSS G2 sky130_fd_pr__cap_mim_m3_1 W=38.5 L=38.5

* Loads and averaging
* RL near 18 kohm gives IRL near 0.45 V at 25 uA. CL near 0.67 pF makes
* tau near 12 ns, 75 times the 2 GHz ripple period.
XRL1 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=76
XRL2 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=76
XCL1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18
XCL2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18

.ends detector
