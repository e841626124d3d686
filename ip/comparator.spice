* ============================================================================
* comparator.spice    Preamplifier, StrongARM latch and set-reset latch
* ============================================================================
*
* VBP is the gate of a pfet_01v8 diode (W=4 L=1) carrying 10 uA from VDD. The
* preamplifier tail is two copies of it, 20 uA in all.

.subckt comparator INP INN STROBE DECISION VBP VDD VSS

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

* tail, 2 x 10 uA
XMT1  SRC      VBP    VDD  VDD  sky130_fd_pr__pfet_01v8  W=4    L=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMT2  SRC      VBP    VDD  VDD  sky130_fd_pr__pfet_01v8  W=4    L=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* Short-channel input pair in its own well tied to SRC. A long pfet_01v8
* needs about 1.17 V of VSG at 0.4 V input at ss_cold and leaves the tail in
* triode.
XMP1  PA       INP    SRC  SRC  sky130_fd_pr__pfet_01v8  W=160  L=0.25  nf=1  ad=46.4   as=46.4   pd=320.58 ps=320.58
XMP2  PB       INN    SRC  SRC  sky130_fd_pr__pfet_01v8  W=160  L=0.25  nf=1  ad=46.4   as=46.4   pd=320.58 ps=320.58

* SRC is held to VDD and PA, PB carry 0.2 pF each, so that the latch's
* edges reach INP and INN only faintly. Without them the kickback through
* 10 kohm was over 100 mV.
XCS   SRC      VDD    sky130_fd_pr__cap_mim_m3_1  W=22  L=22
XCPA  PA       VSS    sky130_fd_pr__cap_mim_m3_1  W=10  L=10
XCPB  PB       VSS    sky130_fd_pr__cap_mim_m3_1  W=10  L=10

* loads, 4 segments a side
XRA1   PA       RA1    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRA2   RA1      RA2    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRA3   RA2      RA3    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRA4   RA3      VSS    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRB1   PB       RB1    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRB2   RB1      RB2    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRB3   RB2      RB3    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91
XRB4   RB3      VSS    VSS  sky130_fd_pr__res_high_po  w=1.41  l=91

* ----------------------------------------------------------------------------
* Strobe buffer
* ----------------------------------------------------------------------------

XMB1N STRB     STROBE VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMB1P STRB     STROBE VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB2N CLK      STRB   VSS  VSS  sky130_fd_pr__nfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB2P CLK      STRB   VDD  VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* StrongARM latch, evaluates while CLK is high
* ----------------------------------------------------------------------------

XML0  TL       CLK    VSS  VSS  sky130_fd_pr__nfet_01v8  W=4    L=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XML1  XA       PA     TL   VSS  sky130_fd_pr__nfet_01v8  W=4    L=0.5   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XML2  XB       PB     TL   VSS  sky130_fd_pr__nfet_01v8  W=4    L=0.5   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XML3  LA       LB     XA   VSS  sky130_fd_pr__nfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XML4  LB       LA     XB   VSS  sky130_fd_pr__nfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XML5  LA       LB     VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XML6  LB       LA     VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* precharge
XMR1  LA       CLK    VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMR2  LB       CLK    VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMR3  XA       CLK    VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMR4  XB       CLK    VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Set-reset latch and output
* ----------------------------------------------------------------------------

* The latch outputs are buffered so that their loads are the same at every
* evaluation. A set-reset latch on LA and LB directly loads them by its own
* state and gave about 0.4 mV of input hysteresis.
XMD1N LAI      LA     VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMD1P LAI      LA     VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2N SA       LAI    VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMD2P SA       LAI    VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD3N LBI      LB     VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMD3P LBI      LB     VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4N SB       LBI    VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMD4P SB       LBI    VDD  VDD  sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Q rises when SB falls, that is when INP is above INN
XMS1P Q        SB     VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS2P Q        QB     VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS1N Q        SB     SQ   VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS2N SQ       QB     VSS  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS3P QB       SA     VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS4P QB       Q      VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS3N QB       SA     SQB  VSS  sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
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
CW4   LA    VSS  5f
CW5   LB    VSS  5f
CW6   CLK   VSS  10f

.ends comparator
