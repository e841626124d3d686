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
VDBM dbm 0 pwl(0 {carrier_dbm} 14.0u {carrier_dbm} 14.001u -200)
VSL0 sel0_src 0 pwl(0 0 12.8u 0 12.801u {vdd} 13.3u {vdd} 13.301u 0
+                   14.8u 0 14.801u {vdd})
VSL1 sel1_src 0 pwl(0 0 13.3u 0 13.301u {vdd} 14.3u {vdd} 14.301u 0)
VRST rst_src  0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(vout) v(vzero) v(ready) v(rst_n)
tran 1n 15.3u 0 1n
let error = v(vout) - v(vzero)

* Trimmed, carrier on
meas tran on0 avg error from=12.70u to=12.80u
meas tran on1 avg error from=13.20u to=13.30u
meas tran on2 avg error from=13.70u to=13.80u

* Carrier removed
meas tran off2 avg error from=14.20u to=14.30u
meas tran off0 avg error from=14.70u to=14.80u
meas tran off1 avg error from=15.20u to=15.30u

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
