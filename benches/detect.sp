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
VDBM dbm 0 pwl(0 -200 12.3u -200 12.301u -18 12.6u -18 12.601u -10
+              12.9u -10 12.901u -10 13.2u -10 13.201u -2
+              13.5u -2 13.501u -2 13.8u -2 13.801u 6 14.1u 6)
VSL0 sel0_src 0 pwl(0 0 12.9u 0 12.901u {vdd} 13.5u {vdd} 13.501u 0)
VSL1 sel1_src 0 pwl(0 0 13.5u 0 13.501u {vdd})
VRST rst_src  0 pwl(0 0 3.0u 0 3.001u {vdd})

.control
save v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero) v(ready)
tran 1n 14.1u 0 1n
meas tran ready_at when v(ready)=0.9 rise=1
write detect.raw v(vdd) v(dbm) v(sel1) v(sel0) v(vout) v(vzero)
.endc

.end
