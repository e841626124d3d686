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
* 150 ns on the same unit and 250 ns after a unit change, which slews VOUT
* by up to 0.9 V. Units are visited in alternating order so that a level
* step keeps the unit.
VMHZ mhz 0 {1000*ghz}
VCAR carrier 0 sin(0 1 {1e9*ghz})
VDBM dbm 0 pwl(0.000u -200 7.500u -200 7.501u -40 7.750u -40 7.751u -38
+ 7.900u -38 7.901u -36 8.050u -36 8.051u -34 8.200u -34 8.201u -32
+ 8.350u -32 8.351u -30 8.500u -30 8.501u -28 8.650u -28 8.651u -26
+ 8.800u -26 8.801u -24 8.950u -24 8.951u -22 9.100u -22 9.101u -20
+ 9.250u -20 9.251u -18 9.400u -18 9.401u -16 9.550u -16 9.551u -14
+ 9.700u -14 9.701u -12 10.100u -12 10.101u -10 10.500u -10 10.501u -8
+ 10.900u -8 10.901u -6 11.300u -6 11.301u -4 11.950u -4 11.951u -2
+ 12.350u -2 12.351u 0 12.750u 0 12.751u 2 13.150u 2 13.151u 4 13.550u 4
+ 13.551u 6 13.700u 6 13.701u 8 13.850u 8 13.851u 10 14.000u 10 14.001u 12
+ 14.150u 12)
VSL0 sel0_src 0 pwl(0.000u 0 9.850u 0 9.851u {vdd} 10.250u {vdd} 10.251u 0
+ 10.650u 0 10.651u {vdd} 11.050u {vdd} 11.051u 0 11.450u 0 11.451u {vdd}
+ 11.700u {vdd} 11.701u 0 12.100u 0 12.101u {vdd} 12.500u {vdd} 12.501u 0
+ 12.900u 0 12.901u {vdd} 13.300u {vdd} 13.301u 0 14.150u 0)
VSL1 sel1_src 0 pwl(0.000u 0 11.700u 0 11.701u {vdd} 12.100u {vdd} 12.101u 0
+ 12.500u 0 12.501u {vdd} 12.900u {vdd} 12.901u 0 13.300u 0 13.301u {vdd}
+ 14.150u {vdd})
VRST rst_src 0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(ready) v(xdut.xcore.xd0_g1) v(xdut.outn0)
tran 1n 14.150u 0 1n
meas tran ready_at when v(ready)=0.9 rise=1

* Unit 0 gate oxide
* The core is its flat extraction, where the gate is named xd0_g1. M1's
* source is at VSS, so its gate voltage is VGS. VGD is taken against
* its drain, OUTN0.
let gate_drain = v(xdut.xcore.xd0_g1) - v(xdut.outn0)
meas tran oxide_vgs max v(xdut.xcore.xd0_g1) from=7.5u to=14.150u
meas tran oxide_vgd max gate_drain from=7.5u to=14.150u
let oxide_peak_v = max(oxide_vgs, oxide_vgd)
echo "oxide_peak_v = $&oxide_peak_v"

write range.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
