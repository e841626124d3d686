Habrad zero-level amplifier loop gain with the detector in the loop
* ============================================================================
* loop.sp    Tian probe at OUT, core and trim DACs on the mux
* ============================================================================

.include ../ip/zero_amp.spice

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
VSUP  VDD 0 {vdd}
IBIAS 0 IBIAS 10u
RIB   IBIAS 0 1meg
XBIAS IBIAS VB VBN VBP VDD 0 bias
VREF  vzero_src 0 0.4
RREF  vzero_src VZERO 1k
CREF  VZERO 0 100p

* ----------------------------------------------------------------------------
* Core, trim DACs at code 32 and mux on unit 0
* ----------------------------------------------------------------------------
* The RF input is idle behind its 50 ohm port.
RPORT RFIN 0 50
XCORE RFIN VB OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 VDD 0 core
RHI   VDD HI 1k
RLO   LO 0 1k
XDAC0 OUTP0 OUTN0 LO LO LO LO LO HI LO VBP VDD 0 trim_dac
XDAC1 OUTP1 OUTN1 LO LO LO LO LO HI LO VBP VDD 0 trim_dac
XDAC2 OUTP2 OUTN2 LO LO LO LO LO HI LO VBP VDD 0 trim_dac
XMUX OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 HI LO LO SELN SELP VDD 0 mux

* ----------------------------------------------------------------------------
* Amplifier broken at OUT
* ----------------------------------------------------------------------------
* The op-amp drives the feedback network, 5 pF and the comparator through
* the probe, so every load of the loop stays in place.
XNET SELN SELP VZERO INV NONINV VOUT 0 zero_amp_network
XAMP INV NONINV AOUT VBN VDD 0 zero_amp_opamp
VI   AOUT VOUT dc 0 ac 1
II   0 AOUT dc 0 ac 0
CLOAD VOUT 0 5p
XCMP VOUT VZERO LO DECISION VBP VDD 0 comparator
CDEC DECISION 0 5f

.control
save v(aout) i(vi)
op
ac dec 40 1k 2g
let vprobe = v(aout)
let iprobe = i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 40 1k 2g
let loop = -1/(1 - 1/(2*(ac1.iprobe*v(aout) - ac1.vprobe*i(vi)) + ac1.vprobe + i(vi)))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0
meas ac phase_at_crossover find loop_phase at=crossover_hz
meas ac dc_loop_db find loop_db at=1k
let phase_margin_deg = 180 + phase_at_crossover
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
