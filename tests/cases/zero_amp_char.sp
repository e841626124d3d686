zero_amp characterisation: loop margin, settling, offset, swing, supply
* ============================================================================
* zero_amp_char.sp    Zero-level amplifier characterisation testbench
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../ip/zero_amp.spice

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VSS    vss    0      0
VDDA   vdd    vdda   0
VDDL   vdd    vddl   0

IBN    vdd    vbn    10u
XMB    vbn    vbn    vss  vss  sky130_fd_pr__nfet_01v8  W=4  L=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

VZS    vzs    0      0.4
RZS    vzs    vzero  1k
VZSL   lvzs   0      0.4
RZSL   lvzs   lvzero 1k

* The trim step is scaled to 31.1 mV on the detector's own RL at every
* corner, so that VOUT steps by about 140 mV (32 LSB) at a gain of 4.5.
VRA    ra     0      31.1m
XRREF  ra     rb     vss  sky130_fd_pr__res_high_po  w=1.41  l=76.9
VRREF  rb     0      0
VSTEP  stp    0      dc 0 pwl(0 0 200n 0 201n 1 500n 1 501n 0 800n 0 801n -1 1100n -1 1101n 0)

* ----------------------------------------------------------------------------
* Main copy
* ----------------------------------------------------------------------------

* detector stand-in, the unit's drain as a 25 uA sink
XRLP   vdd    outp   vss  sky130_fd_pr__res_high_po  w=1.41  l=76.9
XRLN   vdd    outn   vss  sky130_fd_pr__res_high_po  w=1.41  l=76.9
XCLP   outp   vss    sky130_fd_pr__cap_mim_m3_1  W=18.15  L=18.15
XCLN   outn   vss    sky130_fd_pr__cap_mim_m3_1  W=18.15  L=18.15
IDP    outp   vss    25u
BIDN   outn   vss    I = 25u + v(stp)*i(VRREF)

* mux stand-in
RMP    outp   inp    1.5k
RMN    outn   inn    1.5k
CMP1   outp   vss    30f
CMP2   inp    vss    30f
CMN1   outn   vss    30f
CMN2   inn    vss    30f

XMAIN  inn    inp    vzero  out  vbn  vdda  vss  zero_amp
CLOAD  out    vss    5p
CCMP   out    vss    5f

* ----------------------------------------------------------------------------
* Loop copy, broken at OUT by a Tian probe
* ----------------------------------------------------------------------------

XRLPL  vdd    loutp  vss  sky130_fd_pr__res_high_po  w=1.41  l=76.9
XRLNL  vdd    loutn  vss  sky130_fd_pr__res_high_po  w=1.41  l=76.9
XCLPL  loutp  vss    sky130_fd_pr__cap_mim_m3_1  W=18.15  L=18.15
XCLNL  loutn  vss    sky130_fd_pr__cap_mim_m3_1  W=18.15  L=18.15
IDPL   loutp  vss    25u
IDNL   loutn  vss    25u

RMPL   loutp  linp   1.5k
RMNL   loutn  linn   1.5k
CMPL1  loutp  vss    30f
CMPL2  linp   vss    30f
CMNL1  loutn  vss    30f
CMNL2  linn   vss    30f

XNETL  linn   linp   lvzero linv  lnoninv  lfb  vss  zero_amp_network
XAMPL  linv   lnoninv  lao  vbn  vddl  vss  zero_amp_opamp
VI     lao    lfb    dc 0 ac 1
II     0      lao    dc 0 ac 0
CLOADL lfb    vss    5p
CCMPL  lfb    vss    5f

.save v(vzero) v(vzs) v(out) v(xmain.inv) v(xmain.noninv) v(xmain.xopamp.d2) v(xmain.xopamp.tail) v(vdda) v(lao) v(lfb) v(linv) v(lnoninv) i(VI) i(VDDA) i(VRREF)

.control

* operating point
op
let supply_ua  = i(VDDA)*1e6
let vos_uv     = (v(xmain.noninv) - v(xmain.inv))*1e6
let input_cm_v = v(xmain.noninv)
let vout_v     = v(out)
let vzero_sink_ua = 1e6*(v(vzero) - v(vzs))/1k
let pair_margin_mv = 1000*(v(xmain.xopamp.d2) - v(xmain.xopamp.tail) - @m.xmain.xopamp.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin_mv = 1000*(v(xmain.xopamp.tail) - @m.xmain.xopamp.xm5a.msky130_fd_pr__nfet_01v8[vdsat])
let load_margin_mv = 1000*(v(vdda) - v(xmain.xopamp.d2) - abs(@m.xmain.xopamp.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
print supply_ua vos_uv input_cm_v vout_v vzero_sink_ua pair_margin_mv tail_margin_mv load_margin_mv

* loop gain by Tian probe, then open-loop gain of the loaded op-amp
ac dec 40 1k 2g
let vprobe1 = v(lao)
let iprobe1 = i(VI)
let aol = v(lao)/(v(lnoninv) - v(linv))
alter VI acmag=0
alter II acmag=1
ac dec 40 1k 2g
let vprobe2 = v(lao)
let iprobe2 = i(VI)
let loop = -1/(1 - 1/(2*(ac1.iprobe1*vprobe2 - ac1.vprobe1*iprobe2) + ac1.vprobe1 + iprobe2))
let loop_db    = db(loop)
let loop_phase = 180/pi*cph(loop)
let aol_db     = db(ac1.aol)
meas ac crossover_hz when loop_db=0
meas ac phase_at_crossover find loop_phase at=crossover_hz
meas ac phase_cross_hz when loop_phase=-180
meas ac loop_at_phase_cross find loop_db at=phase_cross_hz
meas ac dc_gain_db find aol_db at=1k
meas ac gain_1meg_db find aol_db at=1meg
let phase_margin_deg = 180 + phase_at_crossover
let gain_margin_db   = -loop_at_phase_cross
let crossover_mhz    = crossover_hz/1e6
let gbw_mhz          = 10^(gain_1meg_db/20)
print phase_margin_deg gain_margin_db crossover_mhz gbw_mhz dc_gain_db

* 32-LSB steps up and down about VZERO
tran 0.5n 1400n
meas tran vout_0 find v(out) at=195n
meas tran vout_1 find v(out) at=495n
meas tran vout_2 find v(out) at=795n
meas tran vout_3 find v(out) at=1095n
meas tran vout_4 find v(out) at=1395n
let error_1 = abs(v(out) - vout_1)
let error_2 = abs(v(out) - vout_2)
let error_3 = abs(v(out) - vout_3)
let error_4 = abs(v(out) - vout_4)
meas tran settled_1 when error_1=0.5m cross=last from=200n to=495n
meas tran settled_2 when error_2=0.5m cross=last from=500n to=795n
meas tran settled_3 when error_3=0.5m cross=last from=800n to=1095n
meas tran settled_4 when error_4=0.5m cross=last from=1100n to=1395n
let settle_ns = 1e9*max(max(settled_1 - 200n, settled_2 - 500n), max(settled_3 - 800n, settled_4 - 1100n))
let step_mv   = 1000*(vout_1 - vout_0)
print settle_ns step_mv

* transfer and output swing
dc VSTEP -1.6 7.6 0.02
let vin_error = v(xmain.noninv) - v(xmain.inv)
meas dc error_mid find vin_error when v(out)=0.4
meas dc error_low find vin_error when v(out)=0.25
meas dc error_high find vin_error when v(out)=1.4
meas dc vout_a find v(out) at=0
meas dc vout_b find v(out) at=5
let gain = (vout_b - vout_a)/(5*31.1m)
let swing_error_low_uv  = 1e6*abs(error_low - error_mid)
let swing_error_high_uv = 1e6*abs(error_high - error_mid)
print gain swing_error_low_uv swing_error_high_uv

.endc
.end
