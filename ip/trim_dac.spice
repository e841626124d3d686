* ============================================================================
* trim_dac.spice    6-bit current-steering offset trim
* ============================================================================

.subckt trim_dac OUTP OUTN D0 D1 D2 D3 D4 D5 CENTRE VBP VDD VSS

* Binary slices
* A slice of weight n has n unit fingers of 1 um in each stack device, so
* the narrow-width shift is the same in every bit. D high steers the slice
* to OUTP, so VOUT rises with the code.
XB0 OUTP OUTN D0 VBP VDD VSS trim_dac_slice n=1
XB1 OUTP OUTN D1 VBP VDD VSS trim_dac_slice n=2
XB2 OUTP OUTN D2 VBP VDD VSS trim_dac_slice n=4
XB3 OUTP OUTN D3 VBP VDD VSS trim_dac_slice n=8
XB4 OUTP OUTN D4 VBP VDD VSS trim_dac_slice n=16
XB5 OUTP OUTN D5 VBP VDD VSS trim_dac_slice n=32

* Half-LSB slice
* A stack twice as long carries half the unit. CENTRE moves LSB/2 from
* OUTN to OUTP once the search is over, so the residual is centred.
XBC OUTP OUTN CENTRE VBP VDD VSS trim_dac_half

* Estimated wire loads
CW1 OUTP VSS 15f
CW2 OUTN VSS 15f

.ends trim_dac

* ----------------------------------------------------------------------------
* One slice
* ----------------------------------------------------------------------------
* Five series PMOS of 1/20 fingers at the overdrive of the 4/1 VBP diode
* give near 27 nA a unit, one LSB near 4.3 mV at VOUT through 18 kohm and
* the gain of 4.5.
.subckt trim_dac_slice OUTP OUTN D VBP VDD VSS n=1

* Source stack
XMS1 S1  VBP VDD VDD sky130_fd_pr__pfet_01v8 W={n} L=20 nf={n} ad={0.29*n} as={0.29*n} pd={2*n+0.58} ps={2*n+0.58}
XMS2 S2  VBP S1  VDD sky130_fd_pr__pfet_01v8 W={n} L=20 nf={n} ad={0.29*n} as={0.29*n} pd={2*n+0.58} ps={2*n+0.58}
XMS3 S3  VBP S2  VDD sky130_fd_pr__pfet_01v8 W={n} L=20 nf={n} ad={0.29*n} as={0.29*n} pd={2*n+0.58} ps={2*n+0.58}
XMS4 S4  VBP S3  VDD sky130_fd_pr__pfet_01v8 W={n} L=20 nf={n} ad={0.29*n} as={0.29*n} pd={2*n+0.58} ps={2*n+0.58}
XMS5 SRC VBP S4  VDD sky130_fd_pr__pfet_01v8 W={n} L=20 nf={n} ad={0.29*n} as={0.29*n} pd={2*n+0.58} ps={2*n+0.58}

* Local buffers
XMI1 DB D  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2 DB D  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI3 DT DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4 DT DB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Steering pair
XMP OUTP DB SRC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN OUTN DT SRC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Estimated wire loads
CW1 SRC VSS 2f
CW2 DB  VSS 2f
CW3 DT  VSS 2f

.ends trim_dac_slice

* ----------------------------------------------------------------------------
* Half-LSB slice
* ----------------------------------------------------------------------------
* Ten unit devices in series, half the current of a unit slice.
.subckt trim_dac_half OUTP OUTN D VBP VDD VSS

* Source stack
XMS1 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 S2 VBP S1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 S3 VBP S2 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 S4 VBP S3 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 S5 VBP S4 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 S6 VBP S5 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 S7 VBP S6 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 S8 VBP S7 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9 S9 VBP S8 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 SRC VBP S9 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Local buffers
XMI1 DB D  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2 DB D  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI3 DT DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4 DT DB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Steering pair
XMP OUTP DB SRC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN OUTN DT SRC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Estimated wire loads
CW1 SRC VSS 2f
CW2 DB  VSS 2f
CW3 DT  VSS 2f

.ends trim_dac_half
