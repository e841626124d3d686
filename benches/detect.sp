Habrad main function: calibrated slope of each unit at 1 GHz
* ============================================================================
* detect.sp    Whole IP, calibration, then 4 dB either side of mid-range
* ============================================================================

.include habrad_ip.inc
.include habrad_logic.inc
.options reltol=1e-6 klu

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Input idle through calibration. After READY each unit is read 4 dB below
* and 4 dB above its mid-range, 300 ns a level. Mid-range is the middle of
* the span where a unit's reading is both well above the trim residual
* (LSB/2, near 3.5 mV) and below compression at ss_cold: -14, -6 and
* +2 dBm.
VMHZ mhz 0 1000
VCAR carrier 0 sin(0 1 1g)
VDBM dbm 0 pwl(0 -200 7.5u -200 7.501u -18 7.8u -18 7.801u -10
+              8.1u -10 8.101u -10 8.4u -10 8.401u -2
+              8.7u -2 8.701u -2 9.0u -2 9.001u 6 9.3u 6)
VSL0 sel0_src 0 pwl(0 0 8.1u 0 8.101u {vdd} 8.7u {vdd} 8.701u 0)
VSL1 sel1_src 0 pwl(0 0 8.7u 0 8.701u {vdd})
VRST rst_src  0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(ready)
tran 1n 9.3u 0 1n
meas tran ready_at when v(ready)=0.9 rise=1
write detect.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
