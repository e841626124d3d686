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
* Trim codes at 32, with 4 us for the bias to settle (VB takes 1.4 us
* after the supply at ss_cold). Each unit is read with RF off for 250 ns,
* then at its mid-range (-14, -6 and +2 dBm) at 0.5, 1.5 and 2.5 GHz,
* 150 ns each.
VDBM dbm 0 pwl(0.000u -200 4.250u -200 4.251u -14 4.700u -14 4.701u -200
+ 4.950u -200 4.951u -6 5.400u -6 5.401u -200 5.650u -200 5.651u 2 6.100u 2)
VMHZ mhz 0 pwl(0.000u 1000 4.250u 1000 4.251u 500 4.400u 500 4.401u 1500
+ 4.550u 1500 4.551u 2500 4.700u 2500 4.701u 1000 4.950u 1000 4.951u 500
+ 5.100u 500 5.101u 1500 5.250u 1500 5.251u 2500 5.400u 2500 5.401u 1000
+ 5.650u 1000 5.651u 500 5.800u 500 5.801u 1500 5.950u 1500 5.951u 2500
+ 6.100u 2500)
VC05 c500  0 sin(0 1 500meg)
VC15 c1500 0 sin(0 1 1.5g)
VC25 c2500 0 sin(0 1 2.5g)
BCAR carrier 0 V = v(c500)*(abs(v(mhz)-500) < 1) + v(c1500)*(abs(v(mhz)-1500) < 1)
+ + v(c2500)*(abs(v(mhz)-2500) < 1)
VSL0 sel0_src 0 pwl(0.000u 0 4.700u 0 4.701u {vdd} 5.400u {vdd} 5.401u 0
+ 6.100u 0)
VSL1 sel1_src 0 pwl(0.000u 0 5.400u 0 5.401u {vdd} 6.100u {vdd})

.control
save v(vdd) v(dbm) v(mhz) v(sel1) v(sel0) v(vout) v(vzero)
tran 1n 6.100u 0 1n
write flat.raw v(vdd) v(dbm) v(mhz) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
