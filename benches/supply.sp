Habrad supply current, calibrated, mid-range input
* ============================================================================
* supply.sp    Whole IP, calibration, then unit 1 at mid-range
* ============================================================================

.include habrad_ip.inc
.include habrad_logic.inc
.options reltol=1e-5 klu

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Input idle through calibration, then -6 dBm at 1 GHz on unit 1 for
* 300 ns. The current into VDD is averaged over the last 150 ns.
VMHZ mhz 0 1000
VCAR carrier 0 sin(0 1 1g)
VDBM dbm 0 pwl(0 -200 14.7u -200 14.701u -6 15.0u -6)
VSL0 sel0_src 0 {vdd}
VSL1 sel1_src 0 0
VRST rst_src  0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(ready) i(vsup)
tran 1n 15.0u 0 1n
meas tran ready_at when v(ready)=0.9 rise=1
meas tran supply_a avg i(vsup) from=14.85u to=15.0u
let supply_ma = -supply_a * 1e3
echo "supply_ma = $&supply_ma"
.endc

.end
