* ============================================================================
* mux.spice    Three-way transmission-gate selector
* ============================================================================

.subckt mux IN0N IN0P IN1N IN1P IN2N IN2P S0 S1 S2 OUTN OUTP VDD VSS
XG0 IN0N IN0P S0 OUTN OUTP VDD VSS mux_pair
XG1 IN1N IN1P S1 OUTN OUTP VDD VSS mux_pair
XG2 IN2N IN2P S2 OUTN OUTP VDD VSS mux_pair

* Estimated wire loads
CW1 OUTN VSS 30f
CW2 OUTP VSS 30f
.ends mux

* ----------------------------------------------------------------------------
* One input pair
* ----------------------------------------------------------------------------
* The signal sits at 1.15 to 1.55 V, where the NMOS is nearly off, so the
* PMOS (4/0.15, about 0.9 kohm) carries it. Both sides are identical, so
* the on-resistance adds to each input resistor alike.
.subckt mux_pair INN INP S OUTN OUTP VDD VSS

* Local buffers
XMI1 SB S  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2 SB S  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI3 ST SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4 ST SB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Gates
XMNN OUTN ST INN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN OUTN SB INN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP OUTP ST INP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP OUTP SB INP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimated wire loads
CW1 SB VSS 3f
CW2 ST VSS 3f
.ends mux_pair
