* ============================================================================
* trim_dac.spice    6-bit current-steering offset trim
* ============================================================================

.subckt trim_dac OUTP OUTN D0 D1 D2 D3 D4 D5 CENTRE VBP VDD VSS

* Unit reference
* About 3.5 uA copied from VBP is pulled out of a bank of 80 unit fingers,
* so VBPD sets 44 nA a unit. The half-range (32 LSB, near 180 mV at ss_cold)
* then holds four sigma of the untrimmed offset at ss_cold, where 10 seeds
* gave 38 mV. A bank of its own keeps the unit gates off VBP, and the bank
* current slews VBPD within a microsecond at power-up.
XMR1 VREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 VBPD VREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=80 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Binary slices
* A slice of weight n has n unit fingers of 1/2, so the finger geometry is
* the same in every bit. D high steers the slice to OUTP, so VOUT rises
* with the code.
XB0 OUTP OUTN D0 VBPD VDD VSS trim_dac_slice n=1
XB1 OUTP OUTN D1 VBPD VDD VSS trim_dac_slice n=2
XB2 OUTP OUTN D2 VBPD VDD VSS trim_dac_slice n=4
XB3 OUTP OUTN D3 VBPD VDD VSS trim_dac_slice n=8
XB4 OUTP OUTN D4 VBPD VDD VSS trim_dac_slice n=16
XB5 OUTP OUTN D5 VBPD VDD VSS trim_dac_slice n=32

* Half-LSB slice
* One finger of twice the length carries half a unit. CENTRE moves LSB/2
* from OUTN to OUTP once the search is over, so the residual is centred.
XBC OUTP OUTN CENTRE VBPD VDD VSS trim_dac_slice n=1 l=4

* Estimated wire loads
CW1 OUTP VSS 15f
CW2 OUTN VSS 15f
CW3 VBPD VSS 20f

.ends trim_dac

* ----------------------------------------------------------------------------
* One slice
* ----------------------------------------------------------------------------
* n unit fingers of 1/2 at the bank's VGS, one LSB near 7 mV at VOUT
* through 18 kohm and the gain of 4.5.
.subckt trim_dac_slice OUTP OUTN D VBPD VDD VSS n=1 l=2

* Source
XMS SRC VBPD VDD VDD sky130_fd_pr__pfet_01v8 W={n} L={l} nf={n} ad={0.29*n} as={0.29*n} pd={2*n+0.58} ps={2*n+0.58}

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
