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
VDBM dbm 0 pwl(0 -200 14.7u -200 14.701u -18 15.0u -18 15.001u -10
+              15.3u -10 15.301u -10 15.6u -10 15.601u -2
+              15.9u -2 15.901u -2 16.2u -2 16.201u 6 16.5u 6)
VSL0 sel0_src 0 pwl(0 0 15.3u 0 15.301u {vdd} 15.9u {vdd} 15.901u 0)
VSL1 sel1_src 0 pwl(0 0 15.9u 0 15.901u {vdd})
VRST rst_src  0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(ready)
tran 1n 16.5u 0 1n
meas tran ready_at when v(ready)=0.9 rise=1
write detect.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
