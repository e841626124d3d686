Habrad input range after calibration
* ============================================================================
* range.sp    Whole IP, calibration, then each unit in 2 dB steps
* ============================================================================
* Run by benches/range.py, which adds the cells of the run

.include habrad_ip.inc
.include habrad_logic.inc
.options reltol=1e-6 klu
.param ghz=1

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Input idle through calibration. After READY the power rises from -40 dBm
* to +12 dBm in 2 dB steps and never beyond. At each level the units that
* the hand-over can pick at some corner are read in turn: unit 0 up to
* -4 dBm, unit 1 from -12 to +4 dBm and unit 2 from -4 dBm. A read takes
* 150 ns on the same unit and 400 ns after a unit change, because VOUT
* takes up to 212 ns to settle within 1 mV after a change from the top of
* the output (settle bench) and the post script reads the last 40 % of
* each step. Units are visited in alternating order so that a level step
* keeps the unit.
VMHZ mhz 0 {1000*ghz}
VCAR carrier 0 sin(0 1 {1e9*ghz})
VDBM dbm 0 pwl(0.000u -200 14.700u -200 14.701u -40 14.950u -40 14.951u -38
+ 15.100u -38 15.101u -36 15.250u -36 15.251u -34 15.400u -34 15.401u -32
+ 15.550u -32 15.551u -30 15.700u -30 15.701u -28 15.850u -28 15.851u -26
+ 16.000u -26 16.001u -24 16.150u -24 16.151u -22 16.300u -22 16.301u -20
+ 16.450u -20 16.451u -18 16.600u -18 16.601u -16 16.750u -16 16.751u -14
+ 16.900u -14 16.901u -12 17.450u -12 17.451u -10 18.000u -10 18.001u -8
+ 18.550u -8 18.551u -6 19.100u -6 19.101u -4 20.050u -4 20.051u -2
+ 20.600u -2 20.601u 0 21.150u 0 21.151u 2 21.700u 2 21.701u 4 22.250u 4
+ 22.251u 6 22.400u 6 22.401u 8 22.550u 8 22.551u 10 22.700u 10 22.701u 12
+ 22.850u 12)
VSL0 sel0_src 0 pwl(0.000u 0 17.050u 0 17.051u {vdd} 17.600u {vdd} 17.601u 0
+ 18.150u 0 18.151u {vdd} 18.700u {vdd} 18.701u 0 19.250u 0 19.251u {vdd}
+ 19.650u {vdd} 19.651u 0 20.200u 0 20.201u {vdd} 20.750u {vdd} 20.751u 0
+ 21.300u 0 21.301u {vdd} 21.850u {vdd} 21.851u 0 22.850u 0)
VSL1 sel1_src 0 pwl(0.000u 0 19.650u 0 19.651u {vdd} 20.200u {vdd} 20.201u 0
+ 20.750u 0 20.751u {vdd} 21.300u {vdd} 21.301u 0 21.850u 0 21.851u {vdd}
+ 22.850u {vdd})
VRST rst_src 0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(ready) v(xdut.xcore.xd0_g1) v(xdut.outn0)
save v(l_t0_0) v(l_t0_1) v(l_t0_2) v(l_t0_3) v(l_t0_4) v(l_t0_5)
+ v(l_t1_0) v(l_t1_1) v(l_t1_2) v(l_t1_3) v(l_t1_4) v(l_t1_5)
+ v(l_t2_0) v(l_t2_1) v(l_t2_2) v(l_t2_3) v(l_t2_4) v(l_t2_5)
+ v(l_centre0) v(l_centre1) v(l_centre2)
tran 1n 22.850u 0 1n
meas tran ready_at when v(ready)=0.9 rise=1

* Unit 0 gate oxide
* The core is its flat extraction, where the gate is named xd0_g1. M1's
* source is at VSS, so its gate voltage is VGS. VGD is taken against
* its drain, OUTN0.
let gate_drain = v(xdut.xcore.xd0_g1) - v(xdut.outn0)
meas tran oxide_vgs max v(xdut.xcore.xd0_g1) from=14.7u to=22.850u
meas tran oxide_vgd max gate_drain from=14.7u to=22.850u
let oxide_peak_v = max(oxide_vgs, oxide_vgd)
echo "oxide_peak_v = $&oxide_peak_v"

* Codes and centre bits that the logic chose, at the end of the sweep
let half = v(vdd)[length(time) - 1] / 2
let code0 = 0
let code1 = 0
let code2 = 0
let weight = 1
let bit = 0
while bit < 6
  let code0 = code0 + weight * (v(l_t0_{$&bit})[length(time) - 1] gt half)
  let code1 = code1 + weight * (v(l_t1_{$&bit})[length(time) - 1] gt half)
  let code2 = code2 + weight * (v(l_t2_{$&bit})[length(time) - 1] gt half)
  let weight = weight * 2
  let bit = bit + 1
end
let centre0 = v(l_centre0)[length(time) - 1] gt half
let centre1 = v(l_centre1)[length(time) - 1] gt half
let centre2 = v(l_centre2)[length(time) - 1] gt half
echo "code0 = $&code0"
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "centre0 = $&centre0"
echo "centre1 = $&centre1"
echo "centre2 = $&centre2"

write range.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
