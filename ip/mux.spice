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
* The signal sits at 0.8 to 1.55 V. Standard devices leave a dead zone
* near 0.9 V at ss and -40 C (300 kohm and more), so both devices are low
* threshold, which keeps the pair below 3 kohm there and near 0.8 kohm at
* tt. Both sides are identical, so the on-resistance adds to each input
* resistor alike.
.subckt mux_pair INN INP S OUTN OUTP VDD VSS

* Local buffers
XMI1 SB S  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2 SB S  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI3 ST SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4 ST SB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Gates
XMNN OUTN ST INN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN OUTN SB INN VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNP OUTP ST INP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP OUTP SB INP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Estimated wire loads
CW1 SB VSS 3f
CW2 ST VSS 3f
.ends mux_pair
