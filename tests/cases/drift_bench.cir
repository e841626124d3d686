Synthetic drift staircase for the post-script tests
* ============================================================================
* drift_bench.cir    Mid-range step per unit at three temperatures
* ============================================================================
* Each unit gets 1 us of RF off, then 1 us at 8u - 6 dBm reading
* 0.2*(1 + a*(T - 27)) V with a of 1e-3, -5e-4 and 2e-4 per degree for
* units 0, 1 and 2. drift_m40.raw, drift_27.raw and drift_105.raw are
* written by this deck during the tests and are never committed.

* ----------------------------------------------------------------------------
* Bench nodes
* ----------------------------------------------------------------------------
.func stepof() {floor(time/1u)}
.func unitof() {floor(stepof()/2)}
vvdd   vdd   0 1.8
vzero  vzero 0 0.4
bsel1  sel1  0 v = unitof() >= 2 ? 1.8 : 0
bsel0  sel0  0 v = unitof() == 1 ? 1.8 : 0
bdbm   dbm   0 v = stepof() - 2*unitof() == 0 ? -200 : 8*unitof() - 6

* ----------------------------------------------------------------------------
* Unit response
* ----------------------------------------------------------------------------
.func drift(u) {u == 0 ? 1e-3 : u == 1 ? -5e-4 : 2e-4}
bvout  vout  0 v = v(vzero) + (v(dbm) > -150)*0.2*(1 + drift(unitof())*(temper - 27))

.control
set temp = -40
tran 50n 6u 0 50n
write drift_m40.raw v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(vdd)
set temp = 27
tran 50n 6u 0 50n
write drift_27.raw v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(vdd)
set temp = 105
tran 50n 6u 0 50n
write drift_105.raw v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(vdd)
.endc
.end
