Habrad input range after calibration
* ============================================================================
* range.sp    Whole IP, calibration, then each unit in 2 dB steps
* ============================================================================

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
VDBM dbm 0 pwl(0.000u -200 12.300u -200 12.301u -40 12.550u -40 12.551u -38
+ 12.700u -38 12.701u -36 12.850u -36 12.851u -34 13.000u -34 13.001u -32
+ 13.150u -32 13.151u -30 13.300u -30 13.301u -28 13.450u -28 13.451u -26
+ 13.600u -26 13.601u -24 13.750u -24 13.751u -22 13.900u -22 13.901u -20
+ 14.050u -20 14.051u -18 14.200u -18 14.201u -16 14.350u -16 14.351u -14
+ 14.500u -14 14.501u -12 15.050u -12 15.051u -10 15.600u -10 15.601u -8
+ 16.150u -8 16.151u -6 16.700u -6 16.701u -4 17.650u -4 17.651u -2
+ 18.200u -2 18.201u 0 18.750u 0 18.751u 2 19.300u 2 19.301u 4 19.850u 4
+ 19.851u 6 20.000u 6 20.001u 8 20.150u 8 20.151u 10 20.300u 10 20.301u 12
+ 20.450u 12)
VSL0 sel0_src 0 pwl(0.000u 0 14.650u 0 14.651u {vdd} 15.200u {vdd} 15.201u 0
+ 15.750u 0 15.751u {vdd} 16.300u {vdd} 16.301u 0 16.850u 0 16.851u {vdd}
+ 17.250u {vdd} 17.251u 0 17.800u 0 17.801u {vdd} 18.350u {vdd} 18.351u 0
+ 18.900u 0 18.901u {vdd} 19.450u {vdd} 19.451u 0 20.450u 0)
VSL1 sel1_src 0 pwl(0.000u 0 17.250u 0 17.251u {vdd} 17.800u {vdd} 17.801u 0
+ 18.350u 0 18.351u {vdd} 18.900u {vdd} 18.901u 0 19.450u 0 19.451u {vdd}
+ 20.450u {vdd})
VRST rst_src 0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(ready) v(xdut.xcore.xd0_g1) v(xdut.outn0)
tran 1n 20.450u 0 1n
meas tran ready_at when v(ready)=0.9 rise=1

* Unit 0 gate oxide
* The core is its flat extraction, where the gate is named xd0_g1. M1's
* source is at VSS, so its gate voltage is VGS. VGD is taken against
* its drain, OUTN0.
let gate_drain = v(xdut.xcore.xd0_g1) - v(xdut.outn0)
meas tran oxide_vgs max v(xdut.xcore.xd0_g1) from=12.3u to=20.450u
meas tran oxide_vgd max gate_drain from=12.3u to=20.450u
let oxide_peak_v = max(oxide_vgs, oxide_vgd)
echo "oxide_peak_v = $&oxide_peak_v"

write range.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
