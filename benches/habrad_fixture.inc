* ============================================================================
* habrad_fixture.inc    Whole-IP testbench fixture with logic
* ============================================================================
* The deck that includes this sets frf and drives the bench nodes dbm, sel1,
* sel0 and rst_n, and runs its own transient.

.include ../ip/core.spice
.include ../ip/habrad.spice

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
* Supply ramps in 1 us. IBIAS has a 1 Mohm shunt as a real current source.
* VZERO comes through 1 kohm with 100 pF, as from an off-core reference.
VSUP  vdd_src 0 pwl(0 0 1u {vdd})
RSUP  vdd_src VDD 0.5
CSUP  VDD 0 100p
IBIAS VDD IBIAS pwl(0 0 1u 10u)
RIB   VDD IBIAS 1meg
VREF  vzero_src 0 pwl(0 0 1u 0.4)
RREF  vzero_src VZERO 1k
CREF  VZERO 0 100p

* ----------------------------------------------------------------------------
* RF port
* ----------------------------------------------------------------------------
* 50 ohm port whose available power in dBm is the voltage of node dbm.
BPORT port_src 0 V = 2*sqrt(0.1*pwr(10, v(dbm)/10)) * sin(6.283185307*{frf}*time)
RPORT port_src RFIN 50

* ----------------------------------------------------------------------------
* Clock and control pins
* ----------------------------------------------------------------------------
* 10 MHz with 1 ns edges through 50 ohm, starting after the supply ramp
VCLK clk_src 0 pulse(0 {vdd} 1.05u 1n 1n 49n 100n)
RCLK clk_src clk 50
CCLK clk 0 20f
RSL1 sel1_src sel1 50
CSL1 sel1 0 20f
RSL0 sel0_src sel0 50
CSL0 sel0 0 20f
RRST rst_src rst_n 50
CRST rst_n 0 20f

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------
* The RTL runs in Icarus. Its outputs leave through bridges with 1 ns edges
* and 1 kohm, the drive of a small standard cell, into the cells' own
* input inverters.
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model habrad_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/habrad_cal.vvp"]

AIN  [decision sel1 sel0 rst_n clk] [d_decision d_sel1 d_sel0 d_rst_n d_clk] logic_in
ACAL [d_decision d_sel1 d_sel0 d_rst_n d_clk]
+    [d_ready d_strobe d_mux2 d_mux1 d_mux0 d_centre2 d_centre1 d_centre0
+     d_t2_5 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+     d_t1_5 d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0
+     d_t0_5 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0] habrad_logic
AOUT [d_ready d_strobe d_mux2 d_mux1 d_mux0 d_centre2 d_centre1 d_centre0
+     d_t2_5 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+     d_t1_5 d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0
+     d_t0_5 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0]
+    [ready l_strobe l_mux2 l_mux1 l_mux0 l_centre2 l_centre1 l_centre0
+     l_t2_5 l_t2_4 l_t2_3 l_t2_2 l_t2_1 l_t2_0
+     l_t1_5 l_t1_4 l_t1_3 l_t1_2 l_t1_1 l_t1_0
+     l_t0_5 l_t0_4 l_t0_3 l_t0_2 l_t0_1 l_t0_0] logic_out

RLS  l_strobe  STROBE  1k
RLM0 l_mux0    MUX0    1k
RLM1 l_mux1    MUX1    1k
RLM2 l_mux2    MUX2    1k
RLC0 l_centre0 CENTRE0 1k
RLC1 l_centre1 CENTRE1 1k
RLC2 l_centre2 CENTRE2 1k
RT00 l_t0_0 TRIM0_0 1k
RT01 l_t0_1 TRIM0_1 1k
RT02 l_t0_2 TRIM0_2 1k
RT03 l_t0_3 TRIM0_3 1k
RT04 l_t0_4 TRIM0_4 1k
RT05 l_t0_5 TRIM0_5 1k
RT10 l_t1_0 TRIM1_0 1k
RT11 l_t1_1 TRIM1_1 1k
RT12 l_t1_2 TRIM1_2 1k
RT13 l_t1_3 TRIM1_3 1k
RT14 l_t1_4 TRIM1_4 1k
RT15 l_t1_5 TRIM1_5 1k
RT20 l_t2_0 TRIM2_0 1k
RT21 l_t2_1 TRIM2_1 1k
RT22 l_t2_2 TRIM2_2 1k
RT23 l_t2_3 TRIM2_3 1k
RT24 l_t2_4 TRIM2_4 1k
RT25 l_t2_5 TRIM2_5 1k

* Decision reaches the logic through a small gate load
CDEC DECISION 0 5f
RDEC DECISION decision 100

* ----------------------------------------------------------------------------
* IP
* ----------------------------------------------------------------------------
XDUT RFIN VOUT VZERO IBIAS STROBE DECISION
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5
+ CENTRE0 CENTRE1 CENTRE2 MUX0 MUX1 MUX2 VDD 0 habrad
CLOAD VOUT 0 5p
