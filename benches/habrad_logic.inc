* ============================================================================
* habrad_logic.inc    Calibration logic in Icarus with its pins
* ============================================================================
* The including deck drives rst_n through the source rst_src.

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------
* 10 MHz with 1 ns edges through 50 ohm, starting after the supply ramp
VCLK clk_src 0 pulse(0 {vdd} 1.05u 1n 1n 49n 100n)
RCLK clk_src clk 50
CCLK clk 0 20f
RRST rst_src rst_n 50
CRST rst_n 0 20f

* ----------------------------------------------------------------------------
* Time step control
* ----------------------------------------------------------------------------
* ngspice drops trtol from 7 to 1 once XSPICE devices are present. The
* bridges only pass the logic's levels, so trtol is held at 7, as in the
* convergence case. At tt the range run then took 402,343 steps against
* 745,490. Against the trtol 1 runs at tt, ss_cold and ff_hot it read
* within 0.07 mV where the response is below 10 mV and within 0.031 dB
* above, with the same 38 dB range (range bench, commit 2860a9d).
.options xtrtol=7

* Fine steps around each strobe from the first after release
.param strobe_steps_from=3.1u
.include strobe_steps.inc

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

