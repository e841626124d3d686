Habrad calibration: untrimmed and trimmed zero-level error
* ============================================================================
* cal.sp    Whole IP, input idle, calibration from reset
* ============================================================================

.include habrad_ip.inc
.include habrad_logic.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Input idle. Each unit is selected in turn late in reset, once VB has
* charged its 23 pF (1.4 us after the supply at ss_cold). RST_N is released
* 2 us after the supply, and each unit is read again once READY is high.
VMHZ mhz 0 1000
VCAR carrier 0 sin(0 1 1g)
VDBM dbm 0 -200
VSL0 sel0_src 0 pwl(0 0 2.4u 0 2.401u {vdd} 2.7u {vdd} 2.701u 0 15.2u 0 15.201u {vdd} 15.7u {vdd} 15.701u 0)
VSL1 sel1_src 0 pwl(0 0 2.7u 0 2.701u {vdd} 3.0u {vdd} 3.001u 0 15.7u 0 15.701u {vdd})
VRST rst_src  0 pwl(0 0 3.0u 0 3.001u {vdd})

* ----------------------------------------------------------------------------
* Noise sources
* ----------------------------------------------------------------------------
* Off here. make noise sets them from the noise bench at each corner, since
* ngspice's devices are silent in a transient: one held random current at
* each detector output and one at the amplifier's inverting input, drawn
* afresh every noise_step_ns from the run's seed. They stop 250 ns after
* READY so that the trimmed reads show the calibration, not the noise.
.param detector_noise_na=0 amplifier_noise_na=0 noise_step_ns=1000
VNON noise_on 0 pwl(0 1 14.8u 1 14.801u 0)
VNN0 noise_n0 0 dc 0 trrandom(2 {noise_step_ns*1e-9} 0 1 0)
VNP0 noise_p0 0 dc 0 trrandom(2 {noise_step_ns*1e-9} 0 1 0)
VNN1 noise_n1 0 dc 0 trrandom(2 {noise_step_ns*1e-9} 0 1 0)
VNP1 noise_p1 0 dc 0 trrandom(2 {noise_step_ns*1e-9} 0 1 0)
VNN2 noise_n2 0 dc 0 trrandom(2 {noise_step_ns*1e-9} 0 1 0)
VNP2 noise_p2 0 dc 0 trrandom(2 {noise_step_ns*1e-9} 0 1 0)
VNA  noise_a  0 dc 0 trrandom(2 {noise_step_ns*1e-9} 0 1 0)
BNN0 0 xdut.outn0    I = {detector_noise_na*1e-9} * v(noise_n0) * v(noise_on)
BNP0 0 xdut.outp0    I = {detector_noise_na*1e-9} * v(noise_p0) * v(noise_on)
BNN1 0 xdut.outn1    I = {detector_noise_na*1e-9} * v(noise_n1) * v(noise_on)
BNP1 0 xdut.outp1    I = {detector_noise_na*1e-9} * v(noise_p1) * v(noise_on)
BNN2 0 xdut.outn2    I = {detector_noise_na*1e-9} * v(noise_n2) * v(noise_on)
BNP2 0 xdut.outp2    I = {detector_noise_na*1e-9} * v(noise_p2) * v(noise_on)
BNA  0 xdut.xamp.inv I = {amplifier_noise_na*1e-9} * v(noise_a) * v(noise_on)

.control
save v(vdd) v(vout) v(vzero) v(ready) v(rst_n) v(l_t0_0) v(l_t0_1) v(l_t0_2) v(l_t0_3) v(l_t0_4) v(l_t0_5)
+ v(l_t1_0) v(l_t1_1) v(l_t1_2) v(l_t1_3) v(l_t1_4) v(l_t1_5) v(l_t2_0) v(l_t2_1) v(l_t2_2) v(l_t2_3) v(l_t2_4) v(l_t2_5)
tran 1n 16.2u 0 2n
write cal.raw v(vdd) v(vout) v(vzero) v(ready) v(rst_n) v(l_t0_0) v(l_t0_1) v(l_t0_2) v(l_t0_3) v(l_t0_4) v(l_t0_5)
+ v(l_t1_0) v(l_t1_1) v(l_t1_2) v(l_t1_3) v(l_t1_4) v(l_t1_5) v(l_t2_0) v(l_t2_1) v(l_t2_2) v(l_t2_3) v(l_t2_4) v(l_t2_5)
let error = v(vout) - v(vzero)
let half = v(vdd)[length(time) - 1] / 2

* Untrimmed, in reset
meas tran untrimmed0 avg error from=2.30u to=2.40u
meas tran untrimmed1 avg error from=2.60u to=2.70u
meas tran untrimmed2 avg error from=2.90u to=3.00u

* Calibration time
meas tran release when v(rst_n)=half rise=1
meas tran done when v(ready)=half rise=1
let cal_time_us = (done - release) * 1e6
echo "cal_time_us = $&cal_time_us"

* Trimmed, after READY
meas tran trimmed0 avg error from=15.10u to=15.20u
meas tran trimmed1 avg error from=15.60u to=15.70u
meas tran trimmed2 avg error from=16.10u to=16.20u

* Final codes
let code0 = 0
let code1 = 0
let code2 = 0
let weight = 1
let bit = 0
while bit < 6
  let level0 = v(l_t0_{$&bit})[length(time) - 1]
  let level1 = v(l_t1_{$&bit})[length(time) - 1]
  let level2 = v(l_t2_{$&bit})[length(time) - 1]
  let code0 = code0 + weight * (level0 gt half)
  let code1 = code1 + weight * (level1 gt half)
  let code2 = code2 + weight * (level2 gt half)
  let weight = weight * 2
  let bit = bit + 1
end
echo "code0 = $&code0"
echo "code1 = $&code1"
echo "code2 = $&code2"

* Trim step
* Each unit moved from code 32 with CENTRE low to its final code with
* CENTRE high, so the LSB is the least-squares slope over the three units.
let step0 = code0 - 31.5
let step1 = code1 - 31.5
let step2 = code2 - 31.5
let lsb = ((trimmed0 - untrimmed0) * step0 + (trimmed1 - untrimmed1) * step1 + (trimmed2 - untrimmed2) * step2) / (step0^2 + step1^2 + step2^2)
let lsb_mv = lsb * 1e3
echo "lsb_mv = $&lsb_mv"
let offset_of_trim = untrimmed0 / (32 * lsb)
echo "offset_of_trim = $&offset_of_trim"

* Figures
let untrimmed0_mv = untrimmed0 * 1e3
let untrimmed1_mv = untrimmed1 * 1e3
let untrimmed2_mv = untrimmed2 * 1e3
let trimmed0_mv = trimmed0 * 1e3
let trimmed1_mv = trimmed1 * 1e3
let trimmed2_mv = trimmed2 * 1e3
echo "untrimmed0_mv = $&untrimmed0_mv"
echo "untrimmed1_mv = $&untrimmed1_mv"
echo "untrimmed2_mv = $&untrimmed2_mv"
echo "trimmed0_mv = $&trimmed0_mv"
echo "trimmed1_mv = $&trimmed1_mv"
echo "trimmed2_mv = $&trimmed2_mv"
let untrimmed_error_mv = max(abs(untrimmed0_mv), max(abs(untrimmed1_mv), abs(untrimmed2_mv)))
let zero_error_mv = max(abs(trimmed0_mv), max(abs(trimmed1_mv), abs(trimmed2_mv)))
echo "untrimmed_error_mv = $&untrimmed_error_mv"
echo "zero_error_mv = $&zero_error_mv"
.endc

.end
