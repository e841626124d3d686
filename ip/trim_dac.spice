* ============================================================================
* trim_dac.spice    6-bit segmented current-steering offset trim
* ============================================================================

.subckt trim_dac OUTP OUTN D0 D1 D2 D3 D4 D5 CENTRE VBP VDD VSS

* Gate line regulator
* The unit gates (about 7 pF) sit on VBPD, because on VBP they held the
* bias cell, and VB with it, back by microseconds at power-up. The shunt
* XMSH holds VBPD where the 8-unit replica XR carries the 0.4 uA copy of
* XMQ less Ib/14, and pulls the line down hard while it rides up with the
* supply.
XMS  VBPD VBP  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5  L=3 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMQ  X    VBP  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=8 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XR   D    VBPD VDD  trim_dac_octet
XMD  D    D    VSS  VSS sky130_fd_pr__nfet_01v8 W=1    L=2 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMM  X    D    VSS  VSS sky130_fd_pr__nfet_01v8 W=1    L=2 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMX  X    X    VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSH VBPD X    VSS  VSS sky130_fd_pr__nfet_01v8 W=5.88 L=1 nf=2 ad=1.71  as=1.71  pd=12.2  ps=12.2

* Binary LSB slices
* D high steers the slice to OUTP, so VOUT rises with the code.
XB0  OUTP OUTN D0 SB0 VDD VSS trim_dac_bit
XU0  SB0  VBPD VDD trim_dac_unit
XB1  OUTP OUTN D1 SB1 VDD VSS trim_dac_bit
XU1A SB1  VBPD VDD trim_dac_unit
XU1B SB1  VBPD VDD trim_dac_unit
XB2  OUTP OUTN D2 SB2 VDD VSS trim_dac_bit
XU2A SB2  VBPD VDD trim_dac_unit
XU2B SB2  VBPD VDD trim_dac_unit
XU2C SB2  VBPD VDD trim_dac_unit
XU2D SB2  VBPD VDD trim_dac_unit

* Thermometer decoder
* The three MSBs drive seven equal segments of 8 units, so the step at
* every multiple of 8 (31 to 32 among them) sets one segment against the
* seven LSB units instead of 32 units against 31.
XG1 D3 D4 D5 T1B VDD VSS trim_dac_nor3
XG2 D4 D5 T2B VDD VSS trim_dac_nor2
XG3 D3 D4 D5 T3B VDD VSS trim_dac_aoi21
XG4 D5 T4B VDD VSS trim_dac_inv
XG5 D3 D4 D5 T5B VDD VSS trim_dac_oai21
XG6 D4 D5 T6B VDD VSS trim_dac_nand2
XG7 D3 D4 D5 T7B VDD VSS trim_dac_nand3
XI1 T1B T1 VDD VSS trim_dac_inv
XI2 T2B T2 VDD VSS trim_dac_inv
XI3 T3B T3 VDD VSS trim_dac_inv
XI4 T4B T4 VDD VSS trim_dac_inv
XI5 T5B T5 VDD VSS trim_dac_inv
XI6 T6B T6 VDD VSS trim_dac_inv
XI7 T7B T7 VDD VSS trim_dac_inv

* Thermometer segments
XS1 OUTP OUTN T1B T1 SS1 VDD VSS trim_dac_switch
XS2 OUTP OUTN T2B T2 SS2 VDD VSS trim_dac_switch
XS3 OUTP OUTN T3B T3 SS3 VDD VSS trim_dac_switch
XS4 OUTP OUTN T4B T4 SS4 VDD VSS trim_dac_switch
XS5 OUTP OUTN T5B T5 SS5 VDD VSS trim_dac_switch
XS6 OUTP OUTN T6B T6 SS6 VDD VSS trim_dac_switch
XS7 OUTP OUTN T7B T7 SS7 VDD VSS trim_dac_switch
XV1 SS1 VBPD VDD trim_dac_octet
XV2 SS2 VBPD VDD trim_dac_octet
XV3 SS3 VBPD VDD trim_dac_octet
XV4 SS4 VBPD VDD trim_dac_octet
XV5 SS5 VBPD VDD trim_dac_octet
XV6 SS6 VBPD VDD trim_dac_octet
XV7 SS7 VBPD VDD trim_dac_octet

* Half-LSB cell
* One unit of twice the length carries half a unit. CENTRE moves LSB/2
* from OUTN to OUTP once the search is over, so the residual is centred.
XBC  OUTP OUTN CENTRE SBC VDD VSS trim_dac_bit
XUC  SBC  VBPD VDD trim_dac_unit l=16

* Estimated wire loads
CW1 OUTP VSS 25f
CW2 OUTN VSS 25f
CW3 VBPD VSS 40f
CW4 X    VSS 5f
CW5 D    VSS 5f

.ends trim_dac

* ----------------------------------------------------------------------------
* Unit source
* ----------------------------------------------------------------------------
* Five 0.42/8 PMOS in series, 0.42/40 in all, near 33 nA at tt. Strong
* inversion and 16.8 um2 keep the unit mismatch near 1 %, where the former
* weak-inversion fingers of 2 um2 gave 10 %. L is split in five because
* fingers of L = 20 fail the ss model check. Every slice and the replica
* are built from these same instances, because the kit scales its corner
* threshold shift with the total W of a device, so multi-finger slices
* would not track the units at ss and ff.
.subckt trim_dac_unit SRC VBPD VDD l=8
XM1 S1  VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L={l} nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 S2  VBPD S1  VDD sky130_fd_pr__pfet_01v8 W=0.42 L={l} nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3 S3  VBPD S2  VDD sky130_fd_pr__pfet_01v8 W=0.42 L={l} nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 S4  VBPD S3  VDD sky130_fd_pr__pfet_01v8 W=0.42 L={l} nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM5 SRC VBPD S4  VDD sky130_fd_pr__pfet_01v8 W=0.42 L={l} nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_dac_unit

.subckt trim_dac_octet SRC VBPD VDD
XU1 SRC VBPD VDD trim_dac_unit
XU2 SRC VBPD VDD trim_dac_unit
XU3 SRC VBPD VDD trim_dac_unit
XU4 SRC VBPD VDD trim_dac_unit
XU5 SRC VBPD VDD trim_dac_unit
XU6 SRC VBPD VDD trim_dac_unit
XU7 SRC VBPD VDD trim_dac_unit
XU8 SRC VBPD VDD trim_dac_unit
.ends trim_dac_octet

* ----------------------------------------------------------------------------
* Steering pair
* ----------------------------------------------------------------------------
* DP low steers to OUTP, DN low to OUTN. Minimum switches keep the charge
* that a carry moves small against the unit current.
.subckt trim_dac_switch OUTP OUTN DP DN SRC VDD VSS
XMP OUTP DP SRC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN OUTN DN SRC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
CW1 SRC VSS 2f
.ends trim_dac_switch

.subckt trim_dac_bit OUTP OUTN D SRC VDD VSS
XI1 D  DB VDD VSS trim_dac_inv
XI2 DB DT VDD VSS trim_dac_inv
XSW OUTP OUTN DB DT SRC VDD VSS trim_dac_switch
.ends trim_dac_bit

* ----------------------------------------------------------------------------
* Decoder gates
* ----------------------------------------------------------------------------
.subckt trim_dac_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
CW1 Y VSS 1f
.ends trim_dac_inv

.subckt trim_dac_nand2 A B Y VDD VSS
XMNA Y  A N1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA Y  A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB Y  B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
CW1 Y VSS 1f
.ends trim_dac_nand2

.subckt trim_dac_nand3 A B C Y VDD VSS
XMNA Y  A N1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB N1 B N2  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC N2 C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA Y  A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB Y  B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPC Y  C VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
CW1 Y VSS 1f
.ends trim_dac_nand3

.subckt trim_dac_nor2 A B Y VDD VSS
XMNA Y  A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB Y  B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB Y  B P1  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
CW1 Y VSS 1f
.ends trim_dac_nor2

.subckt trim_dac_nor3 A B C Y VDD VSS
XMNA Y  A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB Y  B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC Y  C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB P2 B P1  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPC Y  C P2  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
CW1 Y VSS 1f
.ends trim_dac_nor3

* Y = not (C or (A and B))
.subckt trim_dac_aoi21 A B C Y VDD VSS
XMNA Y  A N1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC Y  C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB P1 B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPC Y  C P1  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
CW1 Y VSS 1f
.ends trim_dac_aoi21

* Y = not (C and (A or B))
.subckt trim_dac_oai21 A B C Y VDD VSS
XMNA N1 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC Y  C N1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB Y  B P1  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPC Y  C VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
CW1 Y VSS 1f
.ends trim_dac_oai21
