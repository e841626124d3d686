Synthetic port bench for the post-script tests
* ============================================================================
* s11_bench.cir    50 ohm port into 60 ohm parallel 1 pF
* ============================================================================
* One transient of 20 periods per frequency (400, 1000 and 2500 MHz), each
* written to s11_<MHz>.raw in the run folder. The raw files are written by
* this deck during the tests and are never committed.

.param freq=400e6
vport  source 0 sin(0.1 1 {freq})
rport  source rfin 50
rload  rfin   0 60
cload  rfin   0 1p

.control
tran 39p 50n 0 39p
write s11_400.raw v(rfin) i(vport)
alterparam freq=1e9
reset
tran 15.6p 20n 0 15.6p
write s11_1000.raw v(rfin) i(vport)
alterparam freq=2.5e9
reset
tran 6.25p 8n 0 6.25p
write s11_2500.raw v(rfin) i(vport)
.endc
.end
