Habrad mid-range response over temperature
* ============================================================================
* drift.sp    IP with pins held, mid-range response at -40, 27 and 105 C
* ============================================================================

.include habrad_ip.inc
.include habrad_pins.inc
.options reltol=1e-5 klu

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Trim codes at 32, with 4 us for the bias to settle (VB takes 1.4 us
* after the supply at ss_cold). Each unit is read with RF off, then at
* its mid-range (-14, -6 and +2 dBm) at 1 GHz, 150 ns a step, once at each
* temperature.
VDBM dbm 0 pwl(0.000u -200 4.150u -200 4.151u -14 4.300u -14 4.301u -200
+ 4.450u -200 4.451u -6 4.600u -6 4.601u -200 4.750u -200 4.751u 2 4.900u 2)
VMHZ mhz 0 1000
VCAR carrier 0 sin(0 1 1g)
VSL0 sel0_src 0 pwl(0.000u 0 4.300u 0 4.301u {vdd} 4.600u {vdd} 4.601u 0
+ 4.900u 0)
VSL1 sel1_src 0 pwl(0.000u 0 4.600u 0 4.601u {vdd} 4.900u {vdd})

.control
save v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
option temp=-40
tran 1n 4.900u 0 1n
write drift_m40.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)

option temp=27
tran 1n 4.900u 0 1n
write drift_27.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)

option temp=105
tran 1n 4.900u 0 1n
write drift_105.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
