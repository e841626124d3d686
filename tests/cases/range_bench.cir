Synthetic range staircase for the post-script tests
* ============================================================================
* range_bench.cir    Synthetic square-law staircase, three units
* ============================================================================
* Unit u reads 1 V at 8u dBm and rises 1 dB per dB between a floor of
* 10^(-1.53) V and a clip of 10^(0.01) V. RF is off for 2 us, then each unit
* steps from -30 to +24 dBm in 2 dB steps of 1 us. range.raw is written by
* this deck during the tests and is never committed.

* ----------------------------------------------------------------------------
* Bench nodes
* ----------------------------------------------------------------------------
vvdd   vdd   0 1.8
vzero  vzero 0 0.4
bdbm   dbm   0 v = time < 2u ? -200 : -30 + 2*(floor((time-2u)/1u) - 28*floor(floor((time-2u)/1u)/28))
bsel1  sel1  0 v = time >= 58u ? 1.8 : 0
bsel0  sel0  0 v = (time >= 30u) && (time < 58u) ? 1.8 : 0

* ----------------------------------------------------------------------------
* Unit response
* ----------------------------------------------------------------------------
bvout  vout  0 v = v(vzero) + min(max(pow(10, (v(dbm) - 8*(2*(v(sel1) > 0.9) + (v(sel0) > 0.9)))/10), pow(10, -1.53)), pow(10, 0.01))

* Tap attenuation nodes for range_taps.raw, off the nominal 0, 8, 16 dB
vtap0  tap0_db 0 0
vtap1  tap1_db 0 8.5
vtap2  tap2_db 0 17

.control
tran 100n 86u 0 100n
write range.raw v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(vdd)
write range_taps.raw v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(vdd) v(tap0_db) v(tap1_db) v(tap2_db)
.endc
.end
