Habrad decision noise of the closed chain
* ============================================================================
* noise.sp    Noise at the comparator input, unit 0 at code 32
* ============================================================================

.include ../ip/habrad.spice
.include habrad_pins.inc

* No klu here, since KLU breaks .noise.

* ----------------------------------------------------------------------------
* Supply, bias, reference and port
* ----------------------------------------------------------------------------
* As in habrad_ip.inc, but steady, since .noise starts from an operating
* point. The input is idle and terminated by the port's 50 ohm.
VSUP  vdd_src 0 {vdd}
RSUP  vdd_src VDD 0.5
CSUP  VDD 0 100p
IBIAS 0 IBIAS 10u
RIB   IBIAS 0 1meg
VREF  vzero_src 0 0.4
RREF  vzero_src VZERO 1k
CREF  VZERO 0 100p
RPORT RFIN 0 50

* ----------------------------------------------------------------------------
* Unit 0 selected
* ----------------------------------------------------------------------------
* Trim code 32 with CENTRE low and the comparator in reset, as during a
* search
RSL1 0 sel1 50
RSL0 0 sel0 50

XDUT RFIN VOUT VZERO IBIAS STROBE DECISION
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5
+ CENTRE0 CENTRE1 CENTRE2 MUX0 MUX1 MUX2 VDD 0 habrad
CLOAD VOUT 0 5p

* Input source for .noise, which needs one with an AC value
VNIN noise_in 0 dc 0 ac 1
RNIN noise_in 0 1k

* Unit currents into a detector output and the amplifier's inverting input,
* one at a time, for the transfer to the comparator input. make noise sizes
* its transient sources from them.
IDET 0 xdut.outp0    dc 0 ac 1
IAMP 0 xdut.xamp.inv dc 0 ac 0

.control
op
let preamp_cm_v = (v(xdut.xcmp.pa) + v(xdut.xcmp.pb)) / 2
echo "preamp_cm_v = $&preamp_cm_v"

* Transfers
ac dec 20 1 10g
write noise_detector.raw v(vout) v(vzero) v(xdut.xcmp.pa) v(xdut.xcmp.pb)
alter idet acmag=0
alter iamp acmag=1
ac dec 20 1 10g
write noise_amplifier.raw v(vout) v(vzero)
alter iamp acmag=0

* Noise at the preamplifier output, which bounds what a decision sees, and
* at VOUT with every device's share. The kit's poly resistors do make noise
* here, although their models say isnoisy=0.
noise v(xdut.xcmp.pa, xdut.xcmp.pb) vnin dec 20 1 10g
setplot previous
write noise_preamp.raw onoise_spectrum
noise v(vout, vzero) vnin dec 20 1 10g 1
write noise_shares.raw all
setplot previous
write noise_vout.raw onoise_spectrum
.endc

.end
