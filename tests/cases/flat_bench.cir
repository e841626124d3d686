Synthetic flatness staircase for the post-script tests
* ============================================================================
* flat_bench.cir    RF off, then three frequencies, units interleaved
* ============================================================================
* Units 0, 1 and 2 get 1 us each of RF off at 500 MHz, then 1 us each at
* 500 MHz, again at 1000 MHz, again at 2500 MHz and at 500 MHz once more,
* so another unit always lies between a step and its own RF-off step. VOUT
* carries a unit offset of 5, -3 and 8 mV in every step, and RF adds 0.1 V
* times a gain per unit and frequency:
*   unit 0: 1.00 0.90 0.80 1.002   unit 1: 1.00 1.10 0.85 0.995
*   unit 2: 1.00 1.00 0.95 1.00
* flat.raw is written by this deck during the tests and is never committed.

* ----------------------------------------------------------------------------
* Bench nodes
* ----------------------------------------------------------------------------
.func stepof() {floor(time/1u)}
.func slot() {floor(stepof()/3)}
.func unitof() {stepof() - 3*slot()}
vzero  vzero 0 0.4
bsel1  sel1  0 v = unitof() >= 2 ? 1.8 : 0
bsel0  sel0  0 v = unitof() == 1 ? 1.8 : 0
bdbm   dbm   0 v = slot() == 0 ? -200 : -6
bmhz   mhz   0 v = slot() <= 1 ? 500 : slot() == 2 ? 1000 : slot() == 3 ? 2500 : 500

* ----------------------------------------------------------------------------
* Unit response
* ----------------------------------------------------------------------------
.func offset(u) {u == 0 ? 0.005 : u == 1 ? -0.003 : 0.008}
.func gainone(s) {(s == 1)*1.00 + (s == 2)*0.90 + (s == 3)*0.80 + (s == 4)*1.002}
.func gaintwo(s) {(s == 1)*1.00 + (s == 2)*1.10 + (s == 3)*0.85 + (s == 4)*0.995}
.func gainthree(s) {(s == 1)*1.00 + (s == 2)*1.00 + (s == 3)*0.95 + (s == 4)*1.00}
.func rfgain(u, s) {(u == 0)*gainone(s) + (u == 1)*gaintwo(s) + (u == 2)*gainthree(s)}
bvout  vout  0 v = v(vzero) + offset(unitof()) + 0.1*rfgain(unitof(), slot())

.control
tran 50n 15u 0 50n
write flat.raw v(dbm) v(mhz) v(sel1) v(sel0) v(vout) v(vzero)
.endc
.end
