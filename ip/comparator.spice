* ============================================================================
* comparator.spice    Preamplifier, PMOS StrongARM and set-reset latch
* ============================================================================

.subckt comparator INP INN STROBE DECISION VBP VDD VSS

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

* tail, 2 x 10 uA
XMT1  SRC      VBP    VDD  VDD  sky130_fd_pr__pfet_01v8  W=4    L=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMT2  SRC      VBP    VDD  VDD  sky130_fd_pr__pfet_01v8  W=4    L=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* Input pair in its own well tied to SRC. L=0.5 keeps VSG near 1 V at
* ss_cold, which leaves the tail about 0.2 V at 1.62 V, and 240 um2 a side
* holds the pair's offset near 0.5 mV sigma.
XMP1  DA       INP    SRC  SRC  sky130_fd_pr__pfet_01v8  W=480  L=0.5   nf=4  ad=69.6   as=104.4  pd=241.16 ps=361.74
XMP2  DB       INN    SRC  SRC  sky130_fd_pr__pfet_01v8  W=480  L=0.5   nf=4  ad=69.6   as=104.4  pd=241.16 ps=361.74

* Cascodes with their gates on VSS hold DA and DB about 0.3 V below SRC.
* They take the pair's drain capacitance and output resistance off PA and
* PB, so the loads alone set the gain and the outputs settle faster. L=0.25
* keeps both the pair and the cascode at 0.27 V or more of VSD at ff_hot
* with resistors high. W=16 L=0.15 left the cascode 0.135 V at ff, 105 C
* and 1.62 V.
XMC1  PA       VSS    DA   DA   sky130_fd_pr__pfet_01v8  W=8    L=0.25  nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMC2  PB       VSS    DB   DB   sky130_fd_pr__pfet_01v8  W=8    L=0.25  nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58

* SRC held to VDD against the latch edges
XCS   SRC      VDD    sky130_fd_pr__cap_mim_m3_1  W=22  L=22

* sink reference, about 5 uA
XMQ0  NB       VBP    VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMQ1  NB       NB     VSS  VSS  sky130_fd_pr__nfet_01v8  W=6    L=12    nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58

* Each sink takes about half of a side's current from its load, so the
* loads carry about 4 uA and PA and PB sit near 0.4 V with 106 kohm. The
* full 10 uA in 85 kohm put PA and PB above the pair's saturation limit at
* ff, 105 C with resistors high.
XMK1  PA       NB     VSS  VSS  sky130_fd_pr__nfet_01v8  W=6    L=12    nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMK2  PB       NB     VSS  VSS  sky130_fd_pr__nfet_01v8  W=6    L=12    nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58

* loads, 5 segments a side
XRA1   PA       RA1    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRA2   RA1      RA2    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRA3   RA2      RA3    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRA4   RA3      RA4    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRA5   RA4      VSS    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRB1   PB       RB1    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRB2   RB1      RB2    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRB3   RB2      RB3    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRB4   RB3      RB4    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRB5   RB4      VSS    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91

* ----------------------------------------------------------------------------
* Strobe buffer
* ----------------------------------------------------------------------------

XMB1N CLKB     STROBE VSS  VSS  sky130_fd_pr__nfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1P CLKB     STROBE VDD  VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* PMOS StrongARM latch, evaluates while CLKB is low
* ----------------------------------------------------------------------------

* The PMOS input pair keeps about 1.2 V of VSG at the preamplifier's low
* common mode, even at 1.62 V supply.
XML0  TL       CLKB   VDD  VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XML1  XA       PA     TL   VDD  sky130_fd_pr__pfet_01v8  W=16   L=0.5   nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
XML2  XB       PB     TL   VDD  sky130_fd_pr__pfet_01v8  W=16   L=0.5   nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
XML3  LA       LB     XA   VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XML4  LB       LA     XB   VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XML5  LA       LB     VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XML6  LB       LA     VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* reset to VSS
XMR1  LA       CLKB   VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMR2  LB       CLKB   VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMR3  XA       CLKB   VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMR4  XB       CLKB   VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Set-reset latch and output
* ----------------------------------------------------------------------------

* LA and LB each drive one inverter alone, whose input is the same at every
* evaluation. A set-reset latch on LA and LB directly loads them by its own
* state and gave about 0.4 mV of input hysteresis.
XMD1N SA       LA     VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMD1P SA       LA     VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2N SB       LB     VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMD2P SB       LB     VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Q rises when SA falls, that is when INP is above INN
XMS1P Q        SA     VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS2P Q        QB     VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS1N Q        SA     SQ   VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS2N SQ       QB     VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS3P QB       SB     VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS4P QB       Q      VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS3N QB       SB     SQB  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS4N SQB      Q      VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* output inverter, and a twin on Q to balance the latch
XMO1N DECISION QB     VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMO1P DECISION QB     VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMO2N QD       Q      VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMO2P QD       Q      VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* estimated wire loads
CW1   SRC   VSS  10f
CW2   PA    VSS  10f
CW3   PB    VSS  10f
CW8   DA    VSS  5f
CW9   DB    VSS  5f
CW4   LA    VSS  5f
CW5   LB    VSS  5f
CW6   CLKB  VSS  10f
CW7   NB    VSS  5f

.ends comparator
