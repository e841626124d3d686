Habrad input range at 1 GHz after calibration
* ============================================================================
* range.sp    Whole IP, calibration, then each unit in 2 dB steps
* ============================================================================

.include habrad_ip.inc
.include habrad_logic.inc
.options reltol=1e-5 klu

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Input idle through calibration. After READY the power rises from -30 dBm
* to +12 dBm in 2 dB steps and never beyond. At each level the units whose
* span can hold it are read in turn, 150 ns each: unit 0 up to -2 dBm,
* unit 1 from -16 to +6 dBm and unit 2 from -6 dBm.
VMHZ mhz 0 1000
VDBM dbm 0 pwl(0.000u -200 7.500u -200 7.501u -30 7.650u -30 7.651u -28
+ 7.800u -28 7.801u -26 7.950u -26 7.951u -24 8.100u -24 8.101u -22
+ 8.250u -22 8.251u -20 8.400u -20 8.401u -18 8.550u -18 8.551u -16
+ 8.850u -16 8.851u -14 9.150u -14 9.151u -12 9.450u -12 9.451u -10
+ 9.750u -10 9.751u -8 10.050u -8 10.051u -6 10.500u -6 10.501u -4
+ 10.950u -4 10.951u -2 11.400u -2 11.401u 0 11.700u 0 11.701u 2 12.000u 2
+ 12.001u 4 12.300u 4 12.301u 6 12.600u 6 12.601u 8 12.750u 8 12.751u 10
+ 12.900u 10 12.901u 12 13.050u 12)
VSL0 sel0_src 0 pwl(0.000u 0 8.700u 0 8.701u {vdd} 8.850u {vdd} 8.851u 0
+ 9.000u 0 9.001u {vdd} 9.150u {vdd} 9.151u 0 9.300u 0 9.301u {vdd}
+ 9.450u {vdd} 9.451u 0 9.600u 0 9.601u {vdd} 9.750u {vdd} 9.751u 0 9.900u 0
+ 9.901u {vdd} 10.050u {vdd} 10.051u 0 10.200u 0 10.201u {vdd} 10.350u {vdd}
+ 10.351u 0 10.650u 0 10.651u {vdd} 10.800u {vdd} 10.801u 0 11.100u 0
+ 11.101u {vdd} 11.250u {vdd} 11.251u 0 11.400u 0 11.401u {vdd}
+ 11.550u {vdd} 11.551u 0 11.700u 0 11.701u {vdd} 11.850u {vdd} 11.851u 0
+ 12.000u 0 12.001u {vdd} 12.150u {vdd} 12.151u 0 12.300u 0 12.301u {vdd}
+ 12.450u {vdd} 12.451u 0 13.050u 0)
VSL1 sel1_src 0 pwl(0.000u 0 10.350u 0 10.351u {vdd} 10.500u {vdd} 10.501u 0
+ 10.800u 0 10.801u {vdd} 10.950u {vdd} 10.951u 0 11.250u 0 11.251u {vdd}
+ 11.400u {vdd} 11.401u 0 11.550u 0 11.551u {vdd} 11.700u {vdd} 11.701u 0
+ 11.850u 0 11.851u {vdd} 12.000u {vdd} 12.001u 0 12.150u 0 12.151u {vdd}
+ 12.300u {vdd} 12.301u 0 12.450u 0 12.451u {vdd} 13.050u {vdd})
VRST rst_src 0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(ready) v(xdut.xcore.xd0.g1) v(xdut.outn0)
tran 1n 13.05u 0 1n
meas tran ready_at when v(ready)=0.9 rise=1

* Unit 0 gate oxide
* M1's source is at VSS, so its gate voltage is VGS. VGD is taken against
* its drain, OUTN0.
let gate_drain = v(xdut.xcore.xd0.g1) - v(xdut.outn0)
meas tran oxide_vgs max v(xdut.xcore.xd0.g1) from=7.5u to=13.05u
meas tran oxide_vgd max gate_drain from=7.5u to=13.05u
let oxide_peak_v = max(oxide_vgs, oxide_vgd)
echo "oxide_peak_v = $&oxide_peak_v"

write range.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
