Habrad calibration with a carrier present at reset release
* ============================================================================
* cal_carrier.sp    Whole IP, calibration under a steady carrier
* ============================================================================

.include habrad_ip.inc
.include habrad_logic.inc
.options reltol=1e-6 klu
.param carrier_dbm=-40

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* A 1 GHz carrier at carrier_dbm is present from the supply ramp through
* the 11.6 us search to 16.4 us, so the search trims its response out with
* the offset. The carrier
* level moves the nulled offset continuously through the code boundaries.
* Each unit is read with the carrier on after READY, then again once it
* is removed.
VMHZ mhz 0 1000
VCAR carrier 0 sin(0 1 1g)
VDBM dbm 0 pwl(0 {carrier_dbm} 16.4u {carrier_dbm} 16.401u -200)
VSL0 sel0_src 0 pwl(0 0 15.2u 0 15.201u {vdd} 15.7u {vdd} 15.701u 0
+                   17.2u 0 17.201u {vdd})
VSL1 sel1_src 0 pwl(0 0 15.7u 0 15.701u {vdd} 16.7u {vdd} 16.701u 0)
VRST rst_src  0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(vout) v(vzero) v(ready) v(rst_n)
tran 1n 17.7u 0 1n
let error = v(vout) - v(vzero)

* Trimmed, carrier on
meas tran on0 avg error from=15.10u to=15.20u
meas tran on1 avg error from=15.60u to=15.70u
meas tran on2 avg error from=16.10u to=16.20u

* Carrier removed
meas tran off2 avg error from=16.60u to=16.70u
meas tran off0 avg error from=17.10u to=17.20u
meas tran off1 avg error from=17.60u to=17.70u

let residual_mv = 1e3 * max(abs(on0), max(abs(on1), abs(on2)))
let shift_mv = 1e3 * max(abs(off0), max(abs(off1), abs(off2)))
let on0_mv = on0 * 1e3
let on1_mv = on1 * 1e3
let on2_mv = on2 * 1e3
let off0_mv = off0 * 1e3
let off1_mv = off1 * 1e3
let off2_mv = off2 * 1e3
echo "on0_mv = $&on0_mv"
echo "on1_mv = $&on1_mv"
echo "on2_mv = $&on2_mv"
echo "off0_mv = $&off0_mv"
echo "off1_mv = $&off1_mv"
echo "off2_mv = $&off2_mv"
echo "residual_mv = $&residual_mv"
echo "shift_mv = $&shift_mv"
.endc

.end
