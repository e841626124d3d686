Habrad output settling after a unit change from full scale
* ============================================================================
* settle.sp    VOUT settling after a unit change from the top
* ============================================================================

.include habrad_ip.inc
.include habrad_pins.inc
.options reltol=1e-5 klu

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Trim codes at 32. VB settles 1.4 us after the supply at ss_cold, so -4
* dBm at 1 GHz comes on at 2.5 us, where unit 0 sits at the top of the
* output and units 1 and 2 lower down. The select then moves from unit 0
* to unit 1, back to unit 0 and on to unit 2, each held 600 ns so that its
* last 100 ns give the settled level. settle_ns is the worst of the two
* changes from the top. The change back onto unit 0 is printed as
* settle_to_top_ns and not judged: at tt that unit sits 0.38 V past its
* full scale, with the amplifier's output 20 mV from VDD, and creeps there
* for 284 ns, while the hand-over reads unit 0 only below 0.6 V.
VMHZ mhz 0 1000
VCAR carrier 0 sin(0 1 1g)
VDBM dbm 0 pwl(0 -200 2.5u -200 2.501u -4)
VSL0 sel0_src 0 pwl(0 0 3.0u 0 3.001u {vdd} 3.6u {vdd} 3.601u 0)
VSL1 sel1_src 0 pwl(0 0 4.2u 0 4.201u {vdd})

.control
save v(vout) v(vzero) v(sel0) v(sel1)
tran 1n 4.8u 0 1n
let response = v(vout) - v(vzero)

* Settled levels
meas tran top0 avg response from=2.9u to=3.0u
meas tran level1 avg response from=3.5u to=3.6u
meas tran back0 avg response from=4.1u to=4.2u
meas tran level2 avg response from=4.7u to=4.8u

* Last time each reading is 1 mV from its settled level
let error1 = abs(response - level1)
let error0 = abs(response - back0)
let error2 = abs(response - level2)
meas tran leave1 when error1=1m fall=last from=3.0u to=3.6u
meas tran leave0 when error0=1m fall=last from=3.6u to=4.2u
meas tran leave2 when error2=1m fall=last from=4.2u to=4.8u
let settle1_ns = (leave1 - 3.0u) * 1e9
let settle0_ns = (leave0 - 3.6u) * 1e9
let settle2_ns = (leave2 - 4.2u) * 1e9
let top_mv = top0 * 1e3
echo "top_mv = $&top_mv"
echo "settle1_ns = $&settle1_ns"
echo "settle0_ns = $&settle0_ns"
echo "settle2_ns = $&settle2_ns"
let settle_to_top_ns = settle0_ns
echo "settle_to_top_ns = $&settle_to_top_ns"
let settle_ns = max(settle1_ns, settle2_ns)
echo "settle_ns = $&settle_ns"
write settle.raw v(vout) v(vzero) v(sel0) v(sel1)
.endc

.end
