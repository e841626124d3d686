Habrad input return loss from 0.4 to 2.5 GHz
* ============================================================================
* s11.sp    Core with trim DACs and mux behind a 50 ohm port
* ============================================================================

.param frf=1g sel=0

* ----------------------------------------------------------------------------
* Supply, bias and port
* ----------------------------------------------------------------------------
VSUP  VDD 0 {vdd}
IBIAS VDD IBIAS 10u
RIB   VDD IBIAS 1meg
XBIAS IBIAS VB VBN VBP VDD 0 bias

* -20 dBm available, well inside unit 0's square-law region
VPORT port_src 0 sin(0 63.2m {frf})
RPORT port_src RFIN 50

* ----------------------------------------------------------------------------
* Core, trim DACs at code 32 and mux
* ----------------------------------------------------------------------------
XCORE RFIN VB OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 VDD 0 core
VHI  HI 0 {vdd}
XDAC0 OUTP0 OUTN0 0 0 0 0 0 HI 0 VBP VDD 0 trim_dac
XDAC1 OUTP1 OUTN1 0 0 0 0 0 HI 0 VBP VDD 0 trim_dac
XDAC2 OUTP2 OUTN2 0 0 0 0 0 HI 0 VBP VDD 0 trim_dac

* Selects through 1 kohm, the drive of a small standard cell
VS0 S0_SRC 0 {(sel == 0) * vdd}
VS1 S1_SRC 0 {(sel == 1) * vdd}
VS2 S2_SRC 0 {(sel == 2) * vdd}
RS0 S0_SRC S0 1k
RS1 S1_SRC S1 1k
RS2 S2_SRC S2 1k
XMUX OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 S0 S1 S2 SELN SELP VDD 0 mux

* ----------------------------------------------------------------------------
* Zero-level amplifier with its reference and load
* ----------------------------------------------------------------------------
VREF  VZERO_SRC 0 0.4
RREF  VZERO_SRC VZERO 1k
CREF  VZERO 0 100p
XAMP  SELN SELP VZERO VOUT VBN VDD 0 zero_amp
CLOAD VOUT 0 5p

* ----------------------------------------------------------------------------
* One transient a frequency and selection
* ----------------------------------------------------------------------------
* Twelve periods after 40 ns, the last ten of which are read.
.control
save v(rfin) i(vport)
foreach selection 0 1 2
  foreach mhz 400 700 1000 1500 2000 2500
    let frequency = $mhz * 1e6
    alterparam frf = $&frequency
    alterparam sel = $selection
    reset
    let period = 1 / ($mhz * 1e6)
    let step = period / 64
    let stop = 40n + 12 * period
    tran $&step $&stop 40n $&step
    write s11_{$mhz}_sel{$selection}.raw v(rfin) i(vport)
  end
end
.endc

.end
