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
* Trim codes at 32. Each unit is read with RF off, then at its mid-range
* (-20, -12 and -4 dBm) at 1 GHz, 150 ns a step, once at each temperature.
VDBM dbm 0 pwl(0.000u -200 2.650u -200 2.651u -20 2.800u -20 2.801u -200
+ 2.950u -200 2.951u -12 3.100u -12 3.101u -200 3.250u -200 3.251u -4 3.400u -4)
VMHZ mhz 0 1000
VCAR carrier 0 sin(0 1 1g)
VSL0 sel0_src 0 pwl(0.000u 0 2.800u 0 2.801u {vdd} 3.100u {vdd} 3.101u 0
+ 3.400u 0)
VSL1 sel1_src 0 pwl(0.000u 0 3.100u 0 3.101u {vdd} 3.400u {vdd})

.control
save v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
option temp=-40
tran 1n 3.400u 0 1n
write drift_m40.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)

option temp=27
tran 1n 3.400u 0 1n
write drift_27.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)

option temp=105
tran 1n 3.400u 0 1n
write drift_105.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
