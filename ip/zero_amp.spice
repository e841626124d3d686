* ============================================================================
* zero_amp.spice    Zero-level difference amplifier
* ============================================================================
*
* VBN is the gate of an nfet_01v8 diode (W=4 L=1) carrying 10 uA. The tail
* (2 x 20 uA) and the output sink (120 uA) mirror it at the same length.

.subckt zero_amp INN INP VZERO OUT VBN VDD VSS
XNETWORK INN INP VZERO INV NONINV OUT VSS zero_amp_network
XOPAMP   INV NONINV OUT VBN VDD VSS zero_amp_opamp
.ends zero_amp

* ============================================================================
* Difference network
* ============================================================================
*
* Gain is Rf/(RL + Rmux + Rin) = 132.8k/(18k + 1k + 10k), near 4.5, with
* the low-threshold mux near 1 kohm at tt. FB is
* OUT in normal use and is a separate port so that a loop bench can break the
* feedback at OUT.

.subckt zero_amp_network INN INP VZERO INV NONINV FB VSS

* input resistors, 10 kohm
XRIN_N  INN     INV     VSS  sky130_fd_pr__res_high_po  w=1.41  l=42.2
XRIN_P  INP     NONINV  VSS  sky130_fd_pr__res_high_po  w=1.41  l=42.2

* feedback resistors, 8 x 16.6 kohm
* Generic poly here, against high_po in RL and Rin. Its temperature
* coefficient is 0.38e-3 per C higher, which raises the gain 5.7 % from
* -40 to 105 C and takes back part of the detector's mobility loss.
XRF_N1  INV     FN1         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_N2  FN1     FN2         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_N3  FN2     FN3         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_N4  FN3     FN4         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_N5  FN4     FN5         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_N6  FN5     FN6         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_N7  FN6     FN7         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_N8  FN7     FB          sky130_fd_pr__res_generic_po  w=1    l=324.8

XRF_P1  NONINV  FP1         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_P2  FP1     FP2         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_P3  FP2     FP3         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_P4  FP3     FP4         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_P5  FP4     FP5         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_P6  FP5     FP6         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_P7  FP6     FP7         sky130_fd_pr__res_generic_po  w=1    l=324.8
XRF_P8  FP7     VZERO       sky130_fd_pr__res_generic_po  w=1    l=324.8

* The kit's generic poly model has no body capacitance, which its high_po
* model includes. The strips' own 0.106 fF/um2 to substrate is added here,
* half a segment at each end, the way the high_po model places it.
XPF_N0  INV     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=163.4
XPF_N1  FN1     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_N2  FN2     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_N3  FN3     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_N4  FN4     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_N5  FN5     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_N6  FN6     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_N7  FN7     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_N8  FB      VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=163.4

XPF_P0  NONINV  VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=163.4
XPF_P1  FP1     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_P2  FP2     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_P3  FP3     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_P4  FP4     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_P5  FP5     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_P6  FP6     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_P7  FP7     VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=326.9
XPF_P8  VZERO   VSS  sky130_fd_pr__model__parasitic__cap_p2ps  w=1  l=163.4

* Cf of 91 fF sets Rf*Cf to the detector's RL*CL (12 ns). This cancels the
* pole that RL and CL put into the feedback factor through the mux.
XCF_N   INV     FB      sky130_fd_pr__cap_mim_m3_1  W=6.6  L=6.6
XCF_P   NONINV  VZERO   sky130_fd_pr__cap_mim_m3_1  W=6.6  L=6.6

.ends zero_amp_network

* ============================================================================
* Two-stage Miller op-amp
* ============================================================================

.subckt zero_amp_opamp INV NONINV OUT VBN VDD VSS

* input pair and mirror load
* The loads are low threshold because the input common mode reaches 1.15 V
* at 1.62 V with ss devices at -40 C and low resistors, where a standard
* pfet_01v8 diode drops 1.18 V and left the pair with 30 mV of VDS.
XM1   D1    INV     TAIL  VSS  sky130_fd_pr__nfet_01v8  W=40  L=1    nf=1  ad=11.6   as=11.6   pd=80.58   ps=80.58
XM2   D2    NONINV  TAIL  VSS  sky130_fd_pr__nfet_01v8  W=40  L=1    nf=1  ad=11.6   as=11.6   pd=80.58   ps=80.58
XM3   D1    D1      VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=40  L=1    nf=1  ad=11.6   as=11.6   pd=80.58   ps=80.58
XM4   D2    D1      VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=40  L=1    nf=1  ad=11.6   as=11.6   pd=80.58   ps=80.58

* tail, 40 uA
* 20 uA left D2 about 50 ns to leave the rail after a unit change from the
* top of the output, and VOUT 285 ns to settle within 1 mV at tt. Twice the
* current with 1.41 times Cc keeps the gain-bandwidth and halves that.
XM5A  TAIL  VBN     VSS   VSS  sky130_fd_pr__nfet_01v8  W=8   L=1    nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58
XM5B  TAIL  VBN     VSS   VSS  sky130_fd_pr__nfet_01v8  W=8   L=1    nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58

* output stage, 120 uA
* The sink sets the falling slew into 5 pF, 24 V/us, so a unit change
* through the mux settles within 200 ns from full scale. M6 is the loads'
* device type at twice their current density, and L=0.7 keeps its gate
* load on D2 small. A short lvt M6 (L=0.35) tracked the loads so poorly
* at ff and 105 C that M4 went into triode.
XM6   OUT   D2      VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=160 L=0.7  nf=1  ad=46.4   as=46.4   pd=320.58  ps=320.58
XM7   OUT   VBN     VSS   VSS  sky130_fd_pr__nfet_01v8  W=48  L=1    nf=1  ad=13.92  as=13.92  pd=96.58   ps=96.58

* Miller compensation. Rz (21 kohm) is far above 1/gm6 on purpose. Its
* left-half-plane zero sits near the output pole and holds the margin with
* 5 pF on OUT.
XRZ   D2    CZ      VSS  sky130_fd_pr__res_high_po  w=1.41  l=90
XCC   CZ    OUT     sky130_fd_pr__cap_mim_m3_1  W=20.4  L=20.4

* estimated wire loads
CW1   D1      VSS  10f
CW2   D2      VSS  10f
CW3   TAIL    VSS  10f
CW4   OUT     VSS  20f
CW5   INV     VSS  5f
CW6   NONINV  VSS  5f

.ends zero_amp_opamp
