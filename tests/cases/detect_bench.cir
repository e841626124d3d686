Synthetic detect staircase for the post-script tests
* ============================================================================
* detect_bench.cir    Two levels per unit, known slopes
* ============================================================================
* Unit u reads 10^(s*(P - 8u)/10) V with slope s of 1.00, 0.92 and 1.05 dB/dB
* for units 0, 1 and 2, at 8u - 10 and 8u - 2 dBm. Each unit gets 1 us of
* RF off, then its two levels for 1 us each. The select lines have 1 ns
* edges. detect.raw is written by this deck during the tests and is never
* committed.

* ----------------------------------------------------------------------------
* Bench nodes
* ----------------------------------------------------------------------------
vzero  vzero 0 0.4
vsel0  sel0  0 pwl(0 0 5u 0 5.001u 1.8 8u 1.8 8.001u 0)
vsel1  sel1  0 pwl(0 0 8u 0 8.001u 1.8)
bdbm   dbm   0 v = time < 2u ? -200 : dbmof(floor((time-2u)/1u))
.func unitof(k) {floor(k/3)}
.func dbmof(k) {k - 3*unitof(k) == 0 ? -200 : 8*unitof(k) - 18 + 8*(k - 3*unitof(k))}

* ----------------------------------------------------------------------------
* Unit response
* ----------------------------------------------------------------------------
.func selected() {2*(v(sel1) > 0.9) + (v(sel0) > 0.9)}
.func slope(u) {u == 0 ? 1.0 : u == 1 ? 0.92 : 1.05}
bvout  vout  0 v = v(vzero) + pow(10, slope(selected())*(v(dbm) - 8*selected())/10)

.control
tran 50n 11u 0 50n
write detect.raw v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc
.end
