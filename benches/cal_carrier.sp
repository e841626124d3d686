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
* A 1 GHz carrier at carrier_dbm is present from the supply ramp until
* 9.2 us, so the search trims its response out with the offset. The carrier
* level moves the nulled offset continuously through the code boundaries.
* Each unit is read with the carrier on after READY, then again once it
* is removed.
VMHZ mhz 0 1000
VCAR carrier 0 sin(0 1 1g)
VDBM dbm 0 pwl(0 {carrier_dbm} 9.2u {carrier_dbm} 9.201u -200)
VSL0 sel0_src 0 pwl(0 0 8.0u 0 8.001u {vdd} 8.5u {vdd} 8.501u 0
+                   10.0u 0 10.001u {vdd})
VSL1 sel1_src 0 pwl(0 0 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0)
VRST rst_src  0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(vout) v(vzero) v(ready) v(rst_n)
tran 1n 10.5u 0 1n
let error = v(vout) - v(vzero)

* Trimmed, carrier on
meas tran on0 avg error from=7.90u to=8.00u
meas tran on1 avg error from=8.40u to=8.50u
meas tran on2 avg error from=8.90u to=9.00u

* Carrier removed
meas tran off2 avg error from=9.40u to=9.50u
meas tran off0 avg error from=9.90u to=10.00u
meas tran off1 avg error from=10.40u to=10.50u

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
