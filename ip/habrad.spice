* ============================================================================
* habrad.spice    Habrad analog top
* ============================================================================

.subckt habrad RFIN VOUT VZERO IBIAS STROBE DECISION
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5
+ CENTRE0 CENTRE1 CENTRE2 MUX0 MUX1 MUX2 VDD VSS

* Bias
XBIAS IBIAS VB VBN VBP VDD VSS bias

* Termination and detectors
XCORE RFIN VB OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 VDD VSS core

* Trim DACs
XDAC0 OUTP0 OUTN0 TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5 CENTRE0 VBP VDD VSS trim_dac
XDAC1 OUTP1 OUTN1 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 CENTRE1 VBP VDD VSS trim_dac
XDAC2 OUTP2 OUTN2 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 CENTRE2 VBP VDD VSS trim_dac

* Selector and zero-level amplifier
XMUX OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 MUX0 MUX1 MUX2 SELN SELP VDD VSS mux
XAMP SELN SELP VZERO VOUT VBN VDD VSS zero_amp

* Comparator
XCMP VOUT VZERO STROBE DECISION VBP VDD VSS comparator

* Estimated wire loads
CW1 OUTN0 VSS 40f
CW2 OUTP0 VSS 40f
CW3 OUTN1 VSS 40f
CW4 OUTP1 VSS 40f
CW5 OUTN2 VSS 40f
CW6 OUTP2 VSS 40f
CW7 SELN  VSS 30f
CW8 SELP  VSS 30f
CW9 VOUT  VSS 50f

.ends habrad
