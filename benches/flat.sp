Habrad response flatness from 0.5 to 2.5 GHz
* ============================================================================
* flat.sp    IP with pins held, RF on minus RF off per unit
* ============================================================================

.include habrad_ip.inc
.include habrad_pins.inc
.options reltol=1e-5 klu

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Trim codes at 32. Each unit is read with RF off, then at its mid-range
* (-14, -6 and +2 dBm) at 500 MHz to 2.5 GHz, 150 ns a step.
VDBM dbm 0 pwl(0.000u -200 2.650u -200 2.651u -14 3.400u -14 3.401u -200
+ 3.550u -200 3.551u -6 4.300u -6 4.301u -200 4.450u -200 4.451u 2 5.200u 2)
VMHZ mhz 0 pwl(0.000u 1000 2.650u 1000 2.651u 500 2.800u 500 2.801u 1000
+ 2.950u 1000 2.951u 1500 3.100u 1500 3.101u 2000 3.250u 2000 3.251u 2500
+ 3.400u 2500 3.401u 1000 3.550u 1000 3.551u 500 3.700u 500 3.701u 1000
+ 3.850u 1000 3.851u 1500 4.000u 1500 4.001u 2000 4.150u 2000 4.151u 2500
+ 4.300u 2500 4.301u 1000 4.450u 1000 4.451u 500 4.600u 500 4.601u 1000
+ 4.750u 1000 4.751u 1500 4.900u 1500 4.901u 2000 5.050u 2000 5.051u 2500
+ 5.200u 2500)
VSL0 sel0_src 0 pwl(0.000u 0 3.400u 0 3.401u {vdd} 4.300u {vdd} 4.301u 0
+ 5.200u 0)
VSL1 sel1_src 0 pwl(0.000u 0 4.300u 0 4.301u {vdd} 5.200u {vdd})

.control
save v(vdd) v(dbm) v(mhz) v(sel1) v(sel0) v(vout) v(vzero)
tran 1n 5.200u 0 1n
write flat.raw v(vdd) v(dbm) v(mhz) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
