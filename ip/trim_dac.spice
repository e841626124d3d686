* ============================================================================
* trim_dac.spice    6-bit current-steering offset trim
* ============================================================================

.subckt trim_dac OUTP OUTN D0 D1 D2 D3 D4 D5 CENTRE VBP VDD VSS

* ----------------------------------------------------------------------------
* Gate line regulator
* ----------------------------------------------------------------------------
* The unit gates hang about 40 pF on VBPD. The shunt XMSH holds the line
* where the replica XMR carries half of the 1.9 uA copy in XMQA and XMQB,
* and sinks up to 30 times that copy while the line rides up with the
* supply at power-up. The line settles within 0.5 mV 0.8 us after the
* supply ramp at ss_cold.
* The replica is one 7/4 finger, about 4 units at the units' VSG. A 7/15
* replica puts a right-half-plane zero near 11 Mrad/s through its drain
* charge, and the loop then ran in a limit cycle. The short X diode and
* shunt keep the pole at X far above the loop crossover.
XMUP VBPD VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=0.9  L=1   nf=1 ad=0.261 as=0.261 pd=2.38  ps=2.38
XMQA Q    VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=1.46 L=1   nf=1 ad=0.423 as=0.423 pd=3.5   ps=3.5
XMQB X    VBP  Q   VDD sky130_fd_pr__pfet_01v8 W=1.46 L=1   nf=1 ad=0.423 as=0.423 pd=3.5   ps=3.5
XMR  D    VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=7    L=4   nf=1 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMD  D    D    VSS VSS sky130_fd_pr__nfet_01v8 W=2    L=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMMA X    D    VSS VSS sky130_fd_pr__nfet_01v8 W=2    L=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMMB X    D    VSS VSS sky130_fd_pr__nfet_01v8 W=2    L=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMX  X    X    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSH VBPD X    VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.5 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78

* ----------------------------------------------------------------------------
* Binary slices
* ----------------------------------------------------------------------------
* Every slice is made of unit fingers of 7/15 in the kit's widest bin, each
* 0.225 uA with about 0.8 % mismatch, so the 31 to 32 step keeps a sigma
* near 0.07 LSB. Bits 3 to 5 use one instance size (W=56, nf=8), because
* the kit scales its corner threshold shift with the total W of an
* instance. D high steers the slice to the P branch.
XU0  SRC0 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=7  L=15 nf=1 ad=2.03  as=2.03  pd=14.58  ps=14.58
XU1  SRC1 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=15 nf=2 ad=4.06  as=4.06  pd=29.16  ps=29.16
XU2  SRC2 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=28 L=15 nf=4 ad=8.12  as=8.12  pd=58.32  ps=58.32
XU3  SRC3 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=56 L=15 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64
XU4A SRC4 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=56 L=15 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64
XU4B SRC4 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=56 L=15 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64
XU5A SRC5 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=56 L=15 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64
XU5B SRC5 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=56 L=15 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64
XU5C SRC5 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=56 L=15 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64
XU5D SRC5 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=56 L=15 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64

* Switch widths follow the slice current, so every SRC node sits at the
* same voltage. With equal switches the 8-unit slice lost 1.3 % through
* the units' output conductance.
XB0 NP NN D0 SRC0 VDD VSS trim_dac_switch n=1
XB1 NP NN D1 SRC1 VDD VSS trim_dac_switch n=2
XB2 NP NN D2 SRC2 VDD VSS trim_dac_switch n=4
XB3 NP NN D3 SRC3 VDD VSS trim_dac_switch n=8
XB4 NP NN D4 SRC4 VDD VSS trim_dac_switch n=16
XB5 NP NN D5 SRC5 VDD VSS trim_dac_switch n=32

* Half-LSB slice
* Two unit fingers in series carry half a unit. CENTRE moves it to the P
* branch once the search is over, so the residual is centred.
XUCA SRCM VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XUCB SRCC VBPD SRCM VDD sky130_fd_pr__pfet_01v8 W=7 L=15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XBC NP NN CENTRE SRCC VDD VSS trim_dac_switch

* ----------------------------------------------------------------------------
* Branch mirrors
* ----------------------------------------------------------------------------
* Each branch diode of 10 fingers is copied at 1:10 into the opposite
* output, so one unit moved to the P branch sinks 22.5 nA more from OUTN
* and 22.5 nA less from OUTP. The ratio sets the LSB but no step. The LSB
* follows RL: at ff, 105 C, 1.98 V with high resistors it reached 8.0 mV
* at 1:6, and at 1:9 its 6 % mismatch spread put 40 samples up to 6.1 mV.
* At 1:10 those 40 samples stay within 5.6 mV, and the untrimmed offset's
* sigma is 0.126 of the half-range at ss_cold over the cal bench's seeds.
* The 4-unit bleeds keep both diodes near 0.9 uA at the end codes, where
* the diode pole would otherwise take microseconds to settle a trial.
XNPD NP   NP VSS VSS sky130_fd_pr__nfet_01v8 W=70 L=2 nf=10 ad=20.3 as=20.3 pd=145.8 ps=145.8
XNPO OUTN NP VSS VSS sky130_fd_pr__nfet_01v8 W=7  L=2 nf=1 ad=2.03  as=2.03  pd=14.58 ps=14.58
XNND NN   NN VSS VSS sky130_fd_pr__nfet_01v8 W=70 L=2 nf=10 ad=20.3 as=20.3 pd=145.8 ps=145.8
XNNO OUTP NN VSS VSS sky130_fd_pr__nfet_01v8 W=7  L=2 nf=1 ad=2.03  as=2.03  pd=14.58 ps=14.58
XBLP NP   VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XBLN NN   VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Common-mode sources
* The mirrors sink about 0.8 uA from each output at code 32. These
* sources put about 2.5 uA back, so that OUTP and OUTN keep roughly the
* 1.35 uA lift of a PMOS-only DAC, which the amplifier's input headroom
* was set with. Half-width fingers give the odd total.
XCMP OUTP VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=17.5 L=4 nf=5 ad=5.075 as=5.075 pd=37.9  ps=37.9
XCMN OUTN VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=17.5 L=4 nf=5 ad=5.075 as=5.075 pd=37.9  ps=37.9

* Estimated wire loads
CW1 OUTP VSS 15f
CW2 OUTN VSS 15f
CW3 VBPD VSS 60f
CW4 NP   VSS 20f
CW5 NN   VSS 20f
CW6 X    VSS 5f
CW7 D    VSS 5f

.ends trim_dac

* ----------------------------------------------------------------------------
* Steering pair
* ----------------------------------------------------------------------------
* Local buffers square up the edges that arrive through the driver's 1 kohm.
.subckt trim_dac_switch NP NN D SRC VDD VSS n=1

* Local buffers
XMI1 DB D  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2 DB D  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI3 DT DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4 DT DB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Steering pair
* One finger at every width, because switches of up to 32 fingers made the
* whole-IP cal run about 30 % slower in ngspice.
XMP NP DB SRC VDD sky130_fd_pr__pfet_01v8 W={0.5*n} L=0.15 nf=1 ad={0.145*n} as={0.145*n} pd={n+0.58} ps={n+0.58}
XMN NN DT SRC VDD sky130_fd_pr__pfet_01v8 W={0.5*n} L=0.15 nf=1 ad={0.145*n} as={0.145*n} pd={n+0.58} ps={n+0.58}

* Estimated wire loads
CW1 SRC VSS 5f
CW2 DB  VSS 2f
CW3 DT  VSS 2f

.ends trim_dac_switch
