Habrad detector reading at -30 dBm against a converged transient
* ============================================================================
* convergence.sp    Unit reading at the bench tolerance
* ============================================================================
* The test runs this deck twice, once as it stands (the range bench's
* reltol=1e-6 and 1 ns steps) and once with @OPTIONS@ and @TMAX@ set to the
* reference (reltol=1e-7, vntol=1e-8, 10 ps).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../ip/core.spice
.include ../../ip/termination.spice
.include ../../ip/detector.spice
.include ../../ip/bias.spice
.options @OPTIONS@

* ----------------------------------------------------------------------------
* Supply, bias and port
* ----------------------------------------------------------------------------
VSUP  VDD 0 {vdd}
IBIAS 0 IBIAS 10u
RIB   IBIAS 0 1meg
XBIAS IBIAS VB VBN VBP VDD 0 bias

* -30 dBm available from 200 ns, 1 GHz
VPORT port_src 0 sin(0 20m 1g 200n)
RPORT port_src RFIN 50
XCORE RFIN VB OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 VDD 0 core

* ----------------------------------------------------------------------------
* Reading of unit 0, RF on less RF off
* ----------------------------------------------------------------------------
.control
save v(outp0) v(outn0)
tran @TMAX@ 1000n 0 @TMAX@
let response = v(outp0) - v(outn0)
meas tran idle avg response from=150n to=200n
meas tran loaded avg response from=900n to=1000n
let reading_uv = (loaded - idle) * 1e6
echo "reading_uv = $&reading_uv"
.endc

.end
