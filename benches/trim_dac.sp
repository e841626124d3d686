Habrad trim DAC steps at VOUT over all codes
* ============================================================================
* trim_dac.sp    Trim DAC on unit 0, code sweep at VOUT
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
* VZERO sits at 0.7 V instead of 0.4 V, so that codes 0 and 63 stay inside
* the output swing with an untrimmed offset of either sign. The nominal
* gain of the difference network does not depend on it.
VSUP  VDD 0 {vdd}
VDAC  VDDA 0 {vdd}
IBIAS 0 IBIAS 10u
RIB   IBIAS 0 1meg
XBIAS IBIAS VB VBN VBP VDD 0 bias
VREF  vzero_src 0 0.7
RREF  vzero_src VZERO 1k
CREF  VZERO 0 100p

* ----------------------------------------------------------------------------
* Core, unit 0 trim DAC, mux and amplifier
* ----------------------------------------------------------------------------
* The RF input is idle behind its 50 ohm port. The DAC has a supply source
* of its own to read its current.
RPORT RFIN 0 50
XCORE RFIN VB OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 VDD 0 core
XDAC  OUTP0 OUTN0 D0 D1 D2 D3 D4 D5 CEN VBP VDDA 0 trim_dac
XMUX  OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 HI LO LO SELN SELP VDD 0 mux
XAMP  SELN SELP VZERO VOUT VBN VDD 0 zero_amp
CLOAD VOUT 0 5p
RHI   VDD HI 1k
RLO   LO 0 1k

* ----------------------------------------------------------------------------
* Code inputs
* ----------------------------------------------------------------------------
* Each input comes through 1 kohm, as from a standard-cell driver.
VD0  d0_src  0 0
VD1  d1_src  0 0
VD2  d2_src  0 0
VD3  d3_src  0 0
VD4  d4_src  0 0
VD5  d5_src  0 0
VCEN cen_src 0 0
RD0  d0_src  D0  1k
RD1  d1_src  D1  1k
RD2  d2_src  D2  1k
RD3  d3_src  D3  1k
RD4  d4_src  D4  1k
RD5  d5_src  D5  1k
RCEN cen_src CEN 1k

.control
op
set last = $curplot
setplot new
set store = $curplot
let vhigh = {$last}.v(vdd)
let error = vector(64)
let vsd = vector(64)

* Code sweep, CENTRE low
* Each operating point makes a plot of its own. Its figures are copied into
* the store plot, and the plot is then destroyed.
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = vhigh * (rest - 2 * floor(rest / 2))
    alter vd{$&bit} dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  set last = $curplot
  setplot $store
  let error[code] = {$last}.v(vout) - {$last}.v(vzero)
  let top = max({$last}.v(xdac.src0), {$last}.v(xdac.src5))
  let vsd[code] = {$last}.v(vdda) - top
  if code = 32
    let supply = -{$last}.i(vdac)
  end
  destroy $last
  let code = code + 1
end

* Centre step at code 32
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = $&vhigh
alter vcen dc = $&vhigh
op
set last = $curplot
setplot $store
let centre = {$last}.v(vout) - {$last}.v(vzero) - error[32]
let vsd_centre = {$last}.v(vdda) - {$last}.v(xdac.srcc)

* Steps in LSB
* At ss_cold the zero-level amplifier's gain falls with VOUT, which bows
* the steps by up to 30 % over the 64 codes. Each step is therefore taken
* against the local slope of a second-order fit, so that the figures are
* the DAC's own. The LSB is the plain mean step.
let lsb = (error[63] - error[0]) / 63
let step = error[1,63] - error[0,62]
let u = (vector(64) - 31.5) / 31.5
let s2 = 64 * mean(u * u)
let s4 = 64 * mean(u * u * u * u)
let sy = 64 * mean(error)
let suy = 64 * mean(u * error)
let su2y = 64 * mean(u * u * error)
let slope = suy / s2
let curve = (64 * su2y - s2 * sy) / (64 * s4 - s2 * s2)
let middle = (vector(63) - 31) / 31.5
let local = (slope + 2 * curve * middle) / 31.5
let step = step / local
let lsb_mv = lsb * 1e3
let half_range_mv = 32 * lsb_mv
let carry_step_lsb = vecmax(step)
let min_step_lsb = vecmin(step)
let centre_step_lsb = centre / local[32]
let vout_step_max_lsb = vecmax(error[1,63] - error[0,62]) / lsb
let source_vsd_mv = 1e3 * min(vecmin(vsd), vsd_centre)
let dac_supply_ua = supply * 1e6
echo "lsb_mv = $&lsb_mv"
echo "half_range_mv = $&half_range_mv"
foreach carry 3 7 15 23 31 39 47 55
  let carry_lsb = step[$carry]
  echo "carry_{$carry}_lsb = $&carry_lsb"
end
echo "carry_step_lsb = $&carry_step_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "centre_step_lsb = $&centre_step_lsb"
echo "vout_step_max_lsb = $&vout_step_max_lsb"
echo "source_vsd_mv = $&source_vsd_mv"
echo "dac_supply_ua = $&dac_supply_ua"
.endc

.end
