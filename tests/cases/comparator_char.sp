comparator characterisation: decisions, timing, kickback, supply, offset
* ============================================================================
* comparator_char.sp    Comparator characterisation testbench
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../ip/comparator.spice

* ----------------------------------------------------------------------------
* Supply, bias and sources
* ----------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VSS    vss    0      0
VDDC   vdd    vddc   0

XMB    vbp    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8  W=4  L=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
IBP    vbp    vss    10u

* INN sits at VZERO. INP is VZERO plus the threshold found by bisection plus
* the test sequence, which changes 10 ns after each strobe ends.
VZERO  inns   0      0.4
VOFS   ofs    inns   dc 0 ac 1
VSEQ   inps   ofs    pwl(
+ 0 0  210n 0  211n -0.14  410n -0.14  411n 0.0005  610n 0.0005
+ 611n -0.0005  810n -0.0005  811n 0.14  1010n 0.14  1011n -0.0005
+ 1210n -0.0005  1211n -0.14  1410n -0.14  1411n 0.0005  1610n 0.0005
+ 1611n 1e-06  1810n 1e-06  1811n -1e-06)
RINP   inps   inp    10k
RINN   inns   inn    10k

* strobe from logic, high 50 ns every 200 ns
VSTR   strs   0      pwl(
+ 0 0  150n 0  150.5n {vdd}  200n {vdd}  200.5n 0  350n 0  350.5n {vdd}
+ 400n {vdd}  400.5n 0  550n 0  550.5n {vdd}  600n {vdd}  600.5n 0  750n 0
+ 750.5n {vdd}  800n {vdd}  800.5n 0  950n 0  950.5n {vdd}  1000n {vdd}
+ 1000.5n 0  1150n 0  1150.5n {vdd}  1200n {vdd}  1200.5n 0  1350n 0
+ 1350.5n {vdd}  1400n {vdd}  1400.5n 0  1550n 0  1550.5n {vdd}  1600n {vdd}
+ 1600.5n 0  1750n 0  1750.5n {vdd}  1800n {vdd}  1800.5n 0  1950n 0
+ 1950.5n {vdd}  2000n {vdd}  2000.5n 0)
RSTR   strs   strobe 200

* ----------------------------------------------------------------------------
* Cell and load
* ----------------------------------------------------------------------------

XCMP   inp    inn    strobe  decision  vbp  vddc  vss  comparator
CDEC   decision  vss  5f

.save v(decision) v(strobe) v(inp) v(inn) v(inps) v(inns) v(vdd) i(VDDC)
+ v(xcmp.pa) v(xcmp.pb) v(xcmp.src)

.control

* preamplifier at rest
op
let preamp_cm_v    = (v(xcmp.pa) + v(xcmp.pb))/2
let tail_margin_mv = 1000*(v(vdd) - v(xcmp.src) - abs(@m.xcmp.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))
let pair_vsd_mv    = 1000*(v(xcmp.src) - v(xcmp.pa))
print preamp_cm_v tail_margin_mv pair_vsd_mv
ac lin 1 1k 1k
let preamp_gain = mag(v(xcmp.pb) - v(xcmp.pa))
print preamp_gain

* offset by bisection on VOFS, one strobe a step, 1.2 uV resolution
set low = -10m
set high = 10m
set step = 0
while $step < 14
  let middle = ($low + $high)/2
  set middle = $&middle
  alter VOFS dc = $middle
  tran 0.05n 200n
  meas tran decided find v(decision) at=199n
  if decided > v(vdd)[0]/2
    set high = $middle
  else
    set low = $middle
  end
  destroy
  let step = $step + 1
  set step = $&step
end
let offset = ($low + $high)/2
let offset_mv = 1000*offset
print offset_mv

* Decision sequence about the threshold just found: 0, -140m, +0.5m, -0.5m,
* +140m, -0.5m, -140m, +0.5m, +1u, -1u.
alter VOFS dc = $&offset
tran 0.05n 2000n
let half = v(vdd)[0]/2
meas tran decision_0 find v(decision) at=199n
meas tran decision_1 find v(decision) at=399n
meas tran decision_2 find v(decision) at=599n
meas tran decision_3 find v(decision) at=799n
meas tran decision_4 find v(decision) at=999n
meas tran decision_5 find v(decision) at=1199n
meas tran decision_6 find v(decision) at=1399n
meas tran decision_7 find v(decision) at=1599n
meas tran decision_8 find v(decision) at=1799n
meas tran decision_9 find v(decision) at=1999n

* wrong decisions at 0.5 mV and 140 mV
let errors = 0
if decision_1 > half
  let errors = errors + 1
end
if decision_2 < half
  let errors = errors + 1
end
if decision_3 > half
  let errors = errors + 1
end
if decision_4 < half
  let errors = errors + 1
end
if decision_5 > half
  let errors = errors + 1
end
if decision_6 > half
  let errors = errors + 1
end
if decision_7 < half
  let errors = errors + 1
end

* distance from a rail at the end of every strobe, 0 V and 1 uV included
let rail_distance_mv = 0
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_0), abs(v(vdd)[0] - decision_0)))
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_1), abs(v(vdd)[0] - decision_1)))
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_2), abs(v(vdd)[0] - decision_2)))
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_3), abs(v(vdd)[0] - decision_3)))
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_4), abs(v(vdd)[0] - decision_4)))
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_5), abs(v(vdd)[0] - decision_5)))
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_6), abs(v(vdd)[0] - decision_6)))
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_7), abs(v(vdd)[0] - decision_7)))
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_8), abs(v(vdd)[0] - decision_8)))
let rail_distance_mv = max(rail_distance_mv, 1000*min(abs(decision_9), abs(v(vdd)[0] - decision_9)))

* strobe to DECISION at 0.5 mV, each a change of state
meas tran toggle_2 when v(decision)=$&half from=550n to=600n
meas tran toggle_3 when v(decision)=$&half from=750n to=800n
meas tran toggle_5 when v(decision)=$&half from=1150n to=1200n
meas tran toggle_7 when v(decision)=$&half from=1550n to=1600n
let resolve_ns = 1e9*(max(max(max(toggle_2 - 550.25n, toggle_3 - 750.25n), toggle_5 - 1150.25n), toggle_7 - 1550.25n))

* kickback through 10 kohm over each strobe, and over the 0.5 mV strobes alone
let kick_inp = abs(v(inp) - v(inps))
let kick_inn = abs(v(inn) - v(inns))
let kickback_mv = 0
let kickback_small_mv = 0
meas tran kick_p0 max kick_inp from=140n to=209n
meas tran kick_n0 max kick_inn from=140n to=209n
let kickback_mv = max(kickback_mv, 1000*max(kick_p0, kick_n0))
meas tran kick_p1 max kick_inp from=340n to=409n
meas tran kick_n1 max kick_inn from=340n to=409n
let kickback_mv = max(kickback_mv, 1000*max(kick_p1, kick_n1))
meas tran kick_p2 max kick_inp from=540n to=609n
meas tran kick_n2 max kick_inn from=540n to=609n
let kickback_mv = max(kickback_mv, 1000*max(kick_p2, kick_n2))
let kickback_small_mv = max(kickback_small_mv, 1000*max(kick_p2, kick_n2))
meas tran kick_p3 max kick_inp from=740n to=809n
meas tran kick_n3 max kick_inn from=740n to=809n
let kickback_mv = max(kickback_mv, 1000*max(kick_p3, kick_n3))
let kickback_small_mv = max(kickback_small_mv, 1000*max(kick_p3, kick_n3))
meas tran kick_p4 max kick_inp from=940n to=1009n
meas tran kick_n4 max kick_inn from=940n to=1009n
let kickback_mv = max(kickback_mv, 1000*max(kick_p4, kick_n4))
meas tran kick_p5 max kick_inp from=1140n to=1209n
meas tran kick_n5 max kick_inn from=1140n to=1209n
let kickback_mv = max(kickback_mv, 1000*max(kick_p5, kick_n5))
let kickback_small_mv = max(kickback_small_mv, 1000*max(kick_p5, kick_n5))
meas tran kick_p6 max kick_inp from=1340n to=1409n
meas tran kick_n6 max kick_inn from=1340n to=1409n
let kickback_mv = max(kickback_mv, 1000*max(kick_p6, kick_n6))
meas tran kick_p7 max kick_inp from=1540n to=1609n
meas tran kick_n7 max kick_inn from=1540n to=1609n
let kickback_mv = max(kickback_mv, 1000*max(kick_p7, kick_n7))
let kickback_small_mv = max(kickback_small_mv, 1000*max(kick_p7, kick_n7))
meas tran kick_p8 max kick_inp from=1740n to=1809n
meas tran kick_n8 max kick_inn from=1740n to=1809n
let kickback_mv = max(kickback_mv, 1000*max(kick_p8, kick_n8))
meas tran kick_p9 max kick_inp from=1940n to=2009n
meas tran kick_n9 max kick_inn from=1940n to=2009n
let kickback_mv = max(kickback_mv, 1000*max(kick_p9, kick_n9))

* supply, idle and averaged over the sequence
meas tran static_current avg i(VDDC) from=100n to=145n
meas tran average_current avg i(VDDC) from=200n to=2000n
let static_ua  = 1e6*static_current
let average_ua = 1e6*average_current
print errors rail_distance_mv resolve_ns kickback_mv kickback_small_mv static_ua average_ua


.endc
.end
