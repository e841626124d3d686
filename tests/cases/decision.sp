Habrad comparator decisions near the threshold at ff_hot
* ============================================================================
* decision.sp    Decisions within 1 mV of the threshold, ff_hot
* ============================================================================
* The test runs this deck at the cal bench's step control (@TMAX@ 2 ns with
* the breakpoints of strobe_steps.inc) and at 0.01 ns. INP moves 10 ns after
* each strobe ends and settles for 140 ns, as a trial does in the IP. Each
* small input but the fifth follows a decision of the other sign, so the
* set-reset latch must flip.

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.temp 105
.param vdd=1.98
.include ../../ip/bias.spice
.include ../../ip/comparator.spice
.param strobe_steps_from=200n
.include @STEPS@

* ----------------------------------------------------------------------------
* Supply, bias and inputs
* ----------------------------------------------------------------------------
VSUP  VDD 0 {vdd}
IBIAS 0 IBIAS 10u
RIB   IBIAS 0 1meg
XBIAS IBIAS VB VBN VBP VDD 0 bias

* INN is VZERO behind 1 kohm and 100 pF, INP the amplifier output as
* 1 kohm into its 5 pF load. Inputs in mV: -20, +0.5, +20, -0.5, +0.3,
* -20, +0.3
VZERO ZSRC 0 0.4
RZERO ZSRC INN 1k
CZERO INN 0 100p
VSEQ  PSRC 0 pwl(0 0.38 260n 0.38 261n 0.4005 460n 0.4005 461n 0.42
+ 660n 0.42 661n 0.3995 860n 0.3995 861n 0.4003 1060n 0.4003 1061n 0.38
+ 1260n 0.38 1261n 0.4003)
ROUT  PSRC INP 1k
COUT  INP 0 5p

* Strobe as from the logic in every second clock: the falling clock edge,
* 0.1 ns through the input bridge and a 1 ns edge through 1 kohm
VSTR  STRS 0 pulse(0 {vdd} 200.6n 1n 1n 49n 200n)
RSTR  STRS STROBE 1k

XCMP  INP INN STROBE DECISION VBP VDD 0 comparator
CDEC  DECISION 0 5f

.control
tran @TMAX@ 1500n 0 @TMAX@
let half = v(vdd)[0] / 2
let k = 0
while k lt 7
  let at = 248n + k * 200n
  meas tran level find v(decision) at=$&at
  let bit = level gt half
  echo "decision$&k = $&bit"
  let k = k + 1
end
.endc

.end
