* Habrad calibration logic through d_cosim, smoke test
* ============================================================================
* cosim_smoke.sp    Calibration logic in Icarus against a behavioural path
* ============================================================================

.param vdd=1.8 lsb=4.3m vcomp=0.9m
.param offset0=58m offset1=-3.6m offset2=-120m

* ----------------------------------------------------------------------------
* Supply, reference and control sources
* ----------------------------------------------------------------------------

vdd   vdd     0 {vdd}
vzero vzero   0 0.4

vclk  clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk  clk_src clk 50
cclk  clk     0 20f

vrst  rst_src 0 pwl(0 0 2u 0 2.001u {vdd})
rrst  rst_src rst_n 50
crst  rst_n   0 20f

* sel walks the units in reset and again after ready
vsel0 sel0_src 0 pwl(0 0 0.6u 0 0.601u {vdd} 1.2u {vdd} 1.201u 0
+                    10.6u 0 10.601u {vdd} 11.1u {vdd} 11.101u 0)
rsel0 sel0_src sel0 50
csel0 sel0     0 20f
vsel1 sel1_src 0 pwl(0 0 1.2u 0 1.201u {vdd} 2.0u {vdd} 2.001u 0
+                    11.1u 0 11.101u {vdd})
rsel1 sel1_src sel1 50
csel1 sel1     0 20f

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------

.model from_analog adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n
.model to_analog   dac_bridge out_low=0 out_high=1.8 out_undef=0.9
+                             t_rise=1n t_fall=1n
.model habrad_logic d_cosim simulation="ivlng" sim_args=["build/cosim/habrad_cal.vvp"]

ain  [decision sel1 sel0 rst_n clk]
+    [d_decision d_sel1 d_sel0 d_rst_n d_clk] from_analog

acal [d_decision d_sel1 d_sel0 d_rst_n d_clk]
+    [d_ready d_strobe d_mux2 d_mux1 d_mux0 d_centre2 d_centre1 d_centre0
+     d_trim2_5 d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0
+     d_trim1_5 d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0
+     d_trim0_5 d_trim0_4 d_trim0_3 d_trim0_2 d_trim0_1 d_trim0_0] habrad_logic

aout [d_ready d_strobe d_mux2 d_mux1 d_mux0 d_centre2 d_centre1 d_centre0
+     d_trim2_5 d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0
+     d_trim1_5 d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0
+     d_trim0_5 d_trim0_4 d_trim0_3 d_trim0_2 d_trim0_1 d_trim0_0]
+    [ready strobe mux2 mux1 mux0 centre2 centre1 centre0
+     trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+     trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+     trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0] to_analog

* ----------------------------------------------------------------------------
* Behavioural stand-in for the units, mux, amplifier and comparator
* ----------------------------------------------------------------------------

.func code(b0, b1, b2, b3, b4, b5) {(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5) / 1.8}

bcode0 code0 0 v = code(v(trim0_0), v(trim0_1), v(trim0_2), v(trim0_3), v(trim0_4), v(trim0_5))
bcode1 code1 0 v = code(v(trim1_0), v(trim1_1), v(trim1_2), v(trim1_3), v(trim1_4), v(trim1_5))
bcode2 code2 0 v = code(v(trim2_0), v(trim2_1), v(trim2_2), v(trim2_3), v(trim2_4), v(trim2_5))

berror0 error0 0 v = {offset0} + (v(code0) - 32) * {lsb} + v(centre0) / 1.8 * {lsb} / 2
berror1 error1 0 v = {offset1} + (v(code1) - 32) * {lsb} + v(centre1) / 1.8 * {lsb} / 2
berror2 error2 0 v = {offset2} + (v(code2) - 32) * {lsb} + v(centre2) / 1.8 * {lsb} / 2

* Settling of the amplifier loop, 20 ns
btarget target 0 v = v(vzero) + (v(mux0) * v(error0) + v(mux1) * v(error1)
+                                 + v(mux2) * v(error2)) / 1.8
rout    target vout 20k
cout    vout   0    1p

* The comparator tracks in 1 ns while strobe is high and holds its decision
* on a capacitor while it is low.
bcomp 0 decision i = v(strobe) / 1.8 * ((v(vout) > v(vzero) + {vcomp} ? 1.8 : 0)
+                                      - v(decision)) / 1k
chold decision 0 1p
rhold decision 0 1g

.tran 1n 11.6u 0 5n

.control
set num_threads=1

* d_cosim opens its .vvp file when the run starts, relative to the working
* folder, so the run moves to the project root first.
cd $inputdir/../..
run

* A failed measure keeps its old value, so a run with no ready stops here.
let release_s = 0
let ready_s   = 0
meas tran release_s when v(rst_n)=0.9 rise=1
meas tran ready_s   when v(ready)=0.9 rise=1
if ready_s <= release_s
  echo "error: ready never rose after release"
  quit 1
end
let cal_time_us = (ready_s - release_s) * 1e6
echo "cal_time_us = $&cal_time_us"

let excess = v(vout) - v(vzero)

* Untrimmed error per unit, selected by sel in reset
meas tran untrimmed0 find excess at=0.55u
meas tran untrimmed1 find excess at=1.15u
meas tran untrimmed2 find excess at=1.95u
let untrimmed0_mv = untrimmed0 * 1e3
let untrimmed1_mv = untrimmed1 * 1e3
let untrimmed2_mv = untrimmed2 * 1e3
echo "untrimmed0_mv = $&untrimmed0_mv"
echo "untrimmed1_mv = $&untrimmed1_mv"
echo "untrimmed2_mv = $&untrimmed2_mv"

* Final codes and residual per unit after ready
meas tran code0_final find v(code0) at=11.5u
meas tran code1_final find v(code1) at=11.5u
meas tran code2_final find v(code2) at=11.5u
meas tran residual0 find excess at=10.55u
meas tran residual1 find excess at=11.05u
meas tran residual2 find excess at=11.55u
let residual0_mv = residual0 * 1e3
let residual1_mv = residual1 * 1e3
let residual2_mv = residual2 * 1e3
echo "residual0_mv = $&residual0_mv"
echo "residual1_mv = $&residual1_mv"
echo "residual2_mv = $&residual2_mv"
.endc

.end
