Habrad comparator threshold, resolve time and decisions
* ============================================================================
* comparator.sp    Comparator threshold, resolve time and decisions
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
VSUP  VDD 0 {vdd}
VDDC  VDD VDDC 0
IBIAS 0 IBIAS 10u
RIB   IBIAS 0 1meg
XBIAS IBIAS VB VBN VBP VDD 0 bias

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* INN is VZERO behind its 1 kohm and 100 pF. INP is the amplifier output,
* modelled as 1 kohm into its 5 pF load. VPRIOR sets the first strobes of a
* run and VSEQ the sequence from the third, each changed 10 ns after a strobe
* ends.
VZERO ZSRC 0 0.4
RZERO ZSRC INN 1k
CZERO INN 0 100p
VBASE BASE 0 0.4
VOFS  OFS BASE dc 0 ac 1
VPRIOR PRI OFS pwl(0 0 1u 0)
VSEQ  PSRC PRI pwl(
+ 0 0  280n 0  281n 1m  480n 1m  481n -1m  680n -1m  681n 0.5m  880n 0.5m
+ 881n -0.5m  1080n -0.5m  1081n 140m  1280n 140m  1281n -0.5m  1480n -0.5m
+ 1481n -140m  1680n -140m  1681n 0.5m  1880n 0.5m  1881n -1m  2080n -1m
+ 2081n 1m  2280n 1m  2281n -0.5m  2480n -0.5m  2481n 0.5m)
ROUT  PSRC INP 1k
COUT  INP 0 5p

* Strobe from the logic, high for 50 ns every 200 ns, 1 ns edges.
VSTR  STRS 0 pulse(0 {vdd} 20n 1n 1n 49n 200n)
RSTR  STRS STROBE 200

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------
XCMP  INP INN STROBE DECISION VBP VDDC 0 comparator
CDEC  DECISION 0 5f

.control
save v(vdd) v(decision) v(strobe) v(inp) v(inn) v(psrc) v(zsrc) i(vddc)
+ v(xcmp.pa) v(xcmp.pb) v(xcmp.da) v(xcmp.db) v(xcmp.src)

* ----------------------------------------------------------------------------
* Threshold by bisection
* ----------------------------------------------------------------------------
* Each step strobes twice: once at 40 mV on one side, then at the trial
* value 140 ns after the input moved, read as the logic registers it. The
* thresholds after a high and after a low decision differ by the hysteresis
* plus what the preamplifier has not yet settled. The search spans 20 mV
* either side in 10 steps (39 uV), so a systematic offset of several mV
* reads as itself and not as the edge of the search.
let threshold = vector(2)
let prior = vector(2)
let prior[0] = 0.04
let prior[1] = -0.04
let side = 0
while side lt 2
  let low = -0.02
  let high = 0.02
  let first = prior[side]
  alter @vprior[pwl] = [ 0 $&first 80n $&first 81n 0 1u 0 ]
  let step = 0
  while step lt 10
    let middle = (low + high)/2
    alter VOFS dc = $&middle
    tran 0.05n 280n 0 0.05n
    let supply = v(vdd)[0]
    let half = supply/2
    meas tran decided find v(decision) at=268n
    if decided gt half
      let high = middle
    else
      let low = middle
    end
    destroy
    let step = step + 1
  end
  let threshold[side] = (low + high)/2
  let side = side + 1
end
* A threshold at the edge of the search is no measurement, so the offset
* is then printed as 1 V, which fails every offset row.
let edge = (abs(threshold[0]) gt 0.0199) + (abs(threshold[1]) gt 0.0199)
if edge gt 0
  echo "comparator: a threshold lies at the edge of the 20 mV search"
end
let offset = (threshold[0] + threshold[1])/2
let offset_mv = 1000*offset
if edge gt 0
  let offset_mv = 1000
end
let history_mv = 1000*abs(threshold[0] - threshold[1])

* ----------------------------------------------------------------------------
* Preamplifier at the threshold
* ----------------------------------------------------------------------------
alter @vprior[pwl] = [ 0 0 1u 0 ]
alter VOFS dc = $&offset
op
let preamp_cm_v = (v(xcmp.pa) + v(xcmp.pb))/2
let tail_vsd_v = v(vdd) - v(xcmp.src)
let pair_vsd_v = min(v(xcmp.src) - v(xcmp.da), v(xcmp.src) - v(xcmp.db))
let cascode_vsd_v = min(v(xcmp.da) - v(xcmp.pa), v(xcmp.db) - v(xcmp.pb))
echo "preamp_cm_v = $&preamp_cm_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "pair_vsd_v = $&pair_vsd_v"
echo "cascode_vsd_v = $&cascode_vsd_v"
destroy
ac lin 1 1k 1k
let preamp_gain = mag(v(xcmp.pa) - v(xcmp.pb))
echo "preamp_gain = $&preamp_gain"
destroy

* ----------------------------------------------------------------------------
* Decision sequence about the threshold
* ----------------------------------------------------------------------------
* Inputs in mV from the threshold, one per strobe, as VPRIOR and VSEQ set
* them. Steps of 0.5 and 1 mV follow decisions of both signs, and of 140 mV,
* so every small one toggles DECISION.
compose level values (-20) (-20) 1 (-1) 0.5 (-0.5) 140 (-0.5) (-140) 0.5 (-1) 1 (-0.5) 0.5
compose expected values 0 0 1 0 1 0 1 0 0 1 0 1 0 1
let count = length(level)
alter @vprior[pwl] = [ 0 -0.02 280n -0.02 281n 0 1u 0 ]
let finish = 200n*count + 20n
tran 0.05n $&finish 0 0.05n
let supply = v(vdd)[0]
let half = supply/2

* Each decision is read 2 ns before the strobe falls and again just before
* the next strobe. The resolve time is the time DECISION spends on its old
* side after the strobe crosses half supply.
let wrong_decisions = 0
let resolve_ns = 0
let kickback_mv = 0
let k = 0
while k lt count
  let rise = 200n*k + 20.5n
  let register = 200n*k + 68n
  let hold = 200n*k + 219n
  meas tran early find v(decision) at=$&register
  meas tran late find v(decision) at=$&hold
  let want = expected[k] gt 0
  let got = early gt half
  if got ne want
    let wrong_decisions = wrong_decisions + 1
  end
  let got = late gt half
  if got ne want
    let wrong_decisions = wrong_decisions + 1
  end

  if k gt 1
    if abs(level[k]) lt 2
      let stale = v(decision) lt half
      if expected[k] = 0
        let stale = v(decision) gt half
      end
      let window_end = rise + 50n
      meas tran stale_time integ stale from=$&rise to=$&window_end
      let resolve_ns = max(resolve_ns, 1e9*stale_time)
    end
  end

  let window_start = 200n*k + 15n
  let window_end = 200n*k + 79n
  let kick = abs(v(inp) - v(psrc))
  meas tran kick_p max kick from=$&window_start to=$&window_end
  let kick = abs(v(inn) - v(zsrc))
  meas tran kick_n max kick from=$&window_start to=$&window_end
  let kickback_mv = max(kickback_mv, 1000*max(kick_p, kick_n))
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
meas tran idle_current avg i(vddc) from=175n to=215n
meas tran average_current avg i(vddc) from=20n to=$&finish
let idle_ua = 1e6*idle_current
let average_ua = 1e6*average_current

echo "offset_mv = $&offset_mv"
echo "history_mv = $&history_mv"
echo "resolve_ns = $&resolve_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "kickback_mv = $&kickback_mv"
echo "idle_ua = $&idle_ua"
echo "average_ua = $&average_ua"
.endc

.end
