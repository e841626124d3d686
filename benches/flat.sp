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
* then at its mid-range (-14, -6 and +2 dBm) at 0.5, 1.5, 2.5 and again
* 0.5 GHz. Every RF step is held 450 ns and read over its last 180 ns,
* because the gate's mean settles with Rb*Cc (about 62 ns) after RF turns
* on and after each change of frequency. At 150 ns a step the second
* 0.5 GHz reading sat 0.057 dB above the first. The post script requires
* the two 0.5 GHz readings to agree. Changes fall on multiples of 2 ns,
* where the three carriers all cross zero.
VDBM dbm 0 pwl(0.000u -200 4.250u -200 4.251u -14 6.050u -14 6.051u -200
+ 6.300u -200 6.301u -6 8.100u -6 8.101u -200 8.350u -200 8.351u 2 10.150u 2)
VMHZ mhz 0 pwl(0.000u 1000 4.250u 1000 4.251u 500 4.700u 500 4.701u 1500
+ 5.150u 1500 5.151u 2500 5.600u 2500 5.601u 500 6.050u 500 6.051u 1000
+ 6.300u 1000 6.301u 500 6.750u 500 6.751u 1500 7.200u 1500 7.201u 2500
+ 7.650u 2500 7.651u 500 8.100u 500 8.101u 1000 8.350u 1000 8.351u 500
+ 8.800u 500 8.801u 1500 9.250u 1500 9.251u 2500 9.700u 2500 9.701u 500
+ 10.150u 500)
VC05 c500  0 sin(0 1 500meg)
VC15 c1500 0 sin(0 1 1.5g)
VC25 c2500 0 sin(0 1 2.5g)
BCAR carrier 0 V = v(c500)*(abs(v(mhz)-500) < 1) + v(c1500)*(abs(v(mhz)-1500) < 1)
+ + v(c2500)*(abs(v(mhz)-2500) < 1)
VSL0 sel0_src 0 pwl(0.000u 0 6.050u 0 6.051u {vdd} 8.100u {vdd} 8.101u 0
+ 10.150u 0)
VSL1 sel1_src 0 pwl(0.000u 0 8.100u 0 8.101u {vdd} 10.150u {vdd})

.control
save v(vdd) v(dbm) v(mhz) v(sel1) v(sel0) v(vout) v(vzero)
tran 1n 10.150u 0 1n
write flat.raw v(vdd) v(dbm) v(mhz) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
