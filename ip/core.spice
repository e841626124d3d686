* ============================================================================
* core.spice    Termination and three detector units
* ============================================================================

.subckt core RFIN VB OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 VDD VSS
XT  RFIN TAP0 TAP1 TAP2 VSS termination
XD0 TAP0 VB OUTN0 OUTP0 VDD VSS detector
XD1 TAP1 VB OUTN1 OUTP1 VDD VSS detector
XD2 TAP2 VB OUTN2 OUTP2 VDD VSS detector

.ends core
