* ============================================================================
* bias.spice    Bias mirrors for detectors, amplifier and DACs
* ============================================================================

.subckt bias IBIAS VB VBN VBP VDD VSS

* Input diode
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS reference
* 10 uA into a 4/1 PMOS diode gives VBP for the comparator tail and the
* trim DAC cells.
XMN1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS reference
* VBN comes from a diode of its own, fed from VBP, so the amplifier tail
* does not see the pin's wiring and noise.
XMP3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Detector gate bias
* 25 uA from two 4/1 PMOS halves plus a 2/1 into a copy of one detector
* device (two 12/2.1 halves), so VB tracks the detector's own Vgs.
XMP2A VB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B VB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2C VB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0A VB VB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2.1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB0B VB VB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2.1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* VB decoupling
* 5 pF holds VB against the RF that leaks back through the gate resistors.
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* Estimated wire loads
CW0 IBIAS VSS 20f
CW1 VBN   VSS 30f
CW2 VBP   VSS 60f
CW3 VB    VSS 40f

.ends bias
