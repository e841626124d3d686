* ============================================================================
* habrad_ip.inc    Habrad IP with supply, bias, reference and RF port
* ============================================================================
* The including deck drives the bench nodes dbm, mhz and carrier, the sources
* sel1_src and sel0_src, and the IP's digital pins.

.include ../ip/habrad.spice

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
* Supply ramps in 1 us. IBIAS, with a 1 Mohm shunt, comes from its own
* source, so the supply current is the IP's own.
* VZERO comes through 1 kohm with 100 pF, as from an off-core reference.
VSUP  vdd_src 0 pwl(0 0 1u {vdd})
RSUP  vdd_src VDD 0.5
CSUP  VDD 0 100p
IBIAS 0 IBIAS pwl(0 0 1u 10u)
RIB   IBIAS 0 1meg
VREF  vzero_src 0 pwl(0 0 1u 0.4)
RREF  vzero_src VZERO 1k
CREF  VZERO 0 100p

* ----------------------------------------------------------------------------
* RF port
* ----------------------------------------------------------------------------
* 50 ohm port whose available power in dBm is the voltage of node dbm. The
* deck gives a unit sine on node carrier. Node mhz only labels the
* frequency for the post script, because a phase of f(t)*t would sweep
* thousands of cycles through each frequency step.
BPORT port_src 0 V = 2*sqrt(0.1*pwr(10, v(dbm)/10)) * v(carrier)
RPORT port_src RFIN 50

* ----------------------------------------------------------------------------
* Unit select pins
* ----------------------------------------------------------------------------
RSL1 sel1_src sel1 50
CSL1 sel1 0 20f
RSL0 sel0_src sel0 50
CSL0 sel0 0 20f

* ----------------------------------------------------------------------------
* IP
* ----------------------------------------------------------------------------
XDUT RFIN VOUT VZERO IBIAS STROBE DECISION
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5
+ CENTRE0 CENTRE1 CENTRE2 MUX0 MUX1 MUX2 VDD 0 habrad
CLOAD VOUT 0 5p
