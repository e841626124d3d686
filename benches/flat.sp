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
* Trim codes at 32. Each unit is read with RF off for 250 ns, then at its
* mid-range (-20, -12 and -4 dBm) at 0.5, 1.5 and 2.5 GHz, 150 ns each.
VDBM dbm 0 pwl(0.000u -200 2.750u -200 2.751u -20 3.200u -20 3.201u -200
+ 3.450u -200 3.451u -12 3.900u -12 3.901u -200 4.150u -200 4.151u -4 4.600u -4)
VMHZ mhz 0 pwl(0.000u 1000 2.750u 1000 2.751u 500 2.900u 500 2.901u 1500
+ 3.050u 1500 3.051u 2500 3.200u 2500 3.201u 1000 3.450u 1000 3.451u 500
+ 3.600u 500 3.601u 1500 3.750u 1500 3.751u 2500 3.900u 2500 3.901u 1000
+ 4.150u 1000 4.151u 500 4.300u 500 4.301u 1500 4.450u 1500 4.451u 2500
+ 4.600u 2500)
VC05 c500  0 sin(0 1 500meg)
VC15 c1500 0 sin(0 1 1.5g)
VC25 c2500 0 sin(0 1 2.5g)
BCAR carrier 0 V = v(c500)*(abs(v(mhz)-500) < 1) + v(c1500)*(abs(v(mhz)-1500) < 1)
+ + v(c2500)*(abs(v(mhz)-2500) < 1)
VSL0 sel0_src 0 pwl(0.000u 0 3.200u 0 3.201u {vdd} 3.900u {vdd} 3.901u 0
+ 4.600u 0)
VSL1 sel1_src 0 pwl(0.000u 0 3.900u 0 3.901u {vdd} 4.600u {vdd})

.control
save v(vdd) v(dbm) v(mhz) v(sel1) v(sel0) v(vout) v(vzero)
tran 1n 4.600u 0 1n
write flat.raw v(vdd) v(dbm) v(mhz) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
