============================
Habrad RMS power detector IP
============================

1. Description
==============

Habrad is an RMS power detector IP for the antenna impedance tuner of a
sub-3 GHz transceiver. It is built on SKY130 1.8 V devices and runs from a
1.62 to 1.98 V supply over -40 to 105 C. The output VOUT rises above the
reference VZERO in proportion to the input power, so that a reading in dB
follows the input in dB with a slope of 1 over at least 28 dB.

The 50 ohm input is terminated by a res_generic_po divider whose taps sit
1, 9 and 17 dB below RFIN. Each tap drives one of three identical
square-law units, 8 dB apart. A unit couples its tap onto the gate of an
NMOS in saturation beside an unexcited replica, and the difference of
their drain voltages, averaged by the load RL and capacitor CL, is
proportional to the power at the tap. A transmission-gate mux passes the
selected unit to a difference amplifier of gain near 4.5, which places
the response on VZERO. Because the units are identical, a reading is
referred to the input by the nominal tap ratio alone.

The zero level is calibrated at every reset release. With the input idle,
on-chip logic selects each unit in turn and nulls its offset with a 6-bit
current-steering trim DAC, by a successive-approximation search on a
comparator (a cascoded PMOS preamplifier with resistor loads ahead of a
PMOS-input StrongARM latch) that compares VOUT with VZERO. Each bit takes
two clocks, which lets the averaging RC settle before the strobe. The
search then adds half an LSB to centre the residual, and READY rises once
the three units are trimmed.

2. Block diagram
================

The blocks and their signals are shown below. The termination and the
three units form the core, which is the drawn part of the IP. The bias,
trim DACs, mux, amplifier and comparator are hand-written SPICE cells, and
the calibration logic is synthesized from SystemVerilog.

.. image:: block_diagram.png
   :alt: Habrad block diagram

3. Pins
=======

The pins of the IP are listed in the table below. The digital pins connect
to the calibration logic, whose inputs switch at VDD/2. The RF pad is
outside the IP.

.. list-table::
   :header-rows: 1
   :widths: 14 10 50 26

   * - Pin
     - Direction
     - Description
     - Level
   * - RFIN
     - in
     - RF input, 50 ohm to VSS through the termination, 0.4 to 2.5 GHz
     - +12 dBm available power at most
   * - VOUT
     - out
     - VZERO plus the response of the selected unit, for a load of up to
       5 pF
     - VZERO to VZERO + 1.0 V at unit full scale
   * - VZERO
     - in
     - Zero-level reference, feeds the amplifier's reference resistor and
       the comparator
     - 0.4 V, sinks up to 10 uA
   * - IBIAS
     - in
     - Bias current into the pin, mirrored to every block
     - 10 uA
   * - CLK
     - in
     - Calibration clock
     - 10 MHz, CMOS
   * - RST_N
     - in
     - Reset, active low. Calibration starts at its release.
     - CMOS
   * - SEL[1:0]
     - in
     - Unit select (0, 1 or 2, and 3 selects unit 2), followed in reset and
       after READY
     - CMOS
   * - READY
     - out
     - High when calibration is complete, low in reset
     - CMOS
   * - VDD
     - supply
     - Supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - Ground
     - 0 V

4. Ratings and operating conditions
===================================

4.1 Absolute maximum ratings
----------------------------

The ratings below must never be exceeded. No stress beyond the operating
conditions was simulated, so each rating rests on the basis given beside
it.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Rating
     - Basis
   * - VDD
     - 1.98 V
     - Gate-oxide rating of the kit's 1.8 V devices, which every transistor
       of the IP uses
   * - RFIN available power
     - +12 dBm
     - Top of the range sweep. TAP0 sits 1 dB below RFIN so that the peak
       gate voltage of unit 0 stays below 1.98 V at ss_cold (design review,
       findings R5 and R9). At +12 dBm the range bench reads a peak gate
       voltage of unit 0 of 1.774 V at most (ss_cold, 0.5 GHz, ``make
       band``).
   * - Other pins
     - VSS to VDD
     - No input protection is part of the IP

4.2 Operating conditions
------------------------

Every figure of this datasheet holds under the conditions below, which are
those of the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
     -
   * - Ambient temperature
     - -40 C
     - 27 C
     - 105 C
     -
   * - IBIAS
     -
     - 10 uA
     -
     - into the pin
   * - VZERO
     -
     - 0.4 V
     -
     - through 1 kohm with 100 pF in the benches
   * - CLK frequency
     -
     - 10 MHz
     -
     - benches use 1 ns edges
   * - VOUT load
     -
     -
     - 5 pF
     -
   * - RST_N release after VDD and IBIAS are stable
     - 2 us
     -
     -
     - VB takes 1.4 us to settle at ss_cold
   * - RFIN from RST_N release until READY
     -
     -
     - -40 dBm
     - nulled with the offset otherwise
   * - RFIN frequency
     - 0.4 GHz
     -
     - 2.5 GHz
     -

Reset is asserted asynchronously and released through a two-flop
synchroniser on CLK. While RST_N is low every trim code is 32, the centre
bits are low and the mux follows SEL, so the untrimmed zero level of any
unit can be read at VOUT. From the release until READY the mux follows the
search and SEL is ignored. Once READY is high the strobe stays low, the
trim codes hold, and the mux follows SEL again. A new calibration needs a
new reset. The trim codes hold the zero level at the temperature of the
calibration and do not follow it. A later change of temperature moves the
zero level, beyond 8 mV on a unit with a large untrimmed offset, so the
system must reset the IP again once the temperature has moved.

A steady carrier that is present during calibration is nulled with the
offset. The calibration record under a 1 GHz carrier at tt shows that a
carrier of -40 dBm or -34 dBm leaves every unit where the idle calibration
does (-3.08 mV at tt), while -28 dBm leaves unit 0 one code low (-9.6 mV)
and -20 dBm leaves it 42 mV low once the carrier is removed. The input must
therefore stay below -40 dBm from the release of RST_N until READY.

5. Electrical characteristics
=============================

The rows below are those of the sign-off configurations, each with its
limit from the specification or the design budget. Every row is simulated
on transistors unless its source says otherwise. The sources are the
following.

- Extracted core: the termination and the three units come from the Magic
  extraction of the drawn core (capacitance only), and the bias, trim
  DACs, mux, amplifier and comparator from their schematics with estimated
  wire loads. Whole-IP rows run the calibration logic in Icarus through
  d_cosim.
- Schematic: the block's own schematic with estimated wire loads.
- Model: the Verilog-A unit model, compiled by OpenVAF, against the
  transistors of the same corner.
- Logic: the calibration logic in Icarus, or its routed netlist timed at
  the slow and fast library corners with a 5 % derate.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 105 C, low). Mismatch rows take 10
fixed samples at each corner. signoff prints the rows of a configuration
of kind models as met "on the schematic", including the rows whose core is
extracted. The core's own configuration stays open, because signoff counts
its S11 row on the extracted core only once every load of the bench is
drawn. The stretch rows are printed and gate nothing.

.. include:: characteristics.rst

The crossings that the ranges of process, supply, temperature and passives
allow are run by ``make crossings`` outside CI, and the cases once mended
there are kept as rows of signoff/crossings.toml, which CI runs. In the
clean-clone CI run of 6ed218a those rows give a trimmed error of 0.55 to
1.36 mV without mismatch, a loop phase margin of 73.1 degrees at least, a
loop gain of 44.0 dB at least, a trim DAC LSB of 4.88 mV (5.04 mV at worst
over 10 samples) at ff, 105 C, 1.98 V with resistors high, and a
preamplifier gain of 12.9 at least. ``make crossings`` on commit bb2a4b8,
with the present circuits and logic, wrote doc/crossings.rst with every
bench at the five crossings, on the core's resistance extraction and
without mismatch. Its figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 14 13

   * - Crossing
     - Trimmed error (mV)
     - Phase margin (deg)
     - S11 (dB)
     - Slope (dB/dB)
     - Preamp gain
   * - ss, -40 C, 1.62 V, passives high
     - 1.16
     - 106.6
     - -18.7
     - 0.971
     - 18.7
   * - ss, -40 C, 1.62 V, passives low
     - 1.36
     - 81.4
     - -16.7
     - 0.972
     - 13.7
   * - ff, 105 C, 1.62 V, passives low
     - 1.19
     - 73.1
     - -18.7
     - 0.975
     - 12.9
   * - ff, 105 C, 1.98 V, passives high
     - 0.75
     - 93.6
     - -17.4
     - 0.981
     - 19.2
   * - ff, -40 C, 1.98 V, passives low
     - 0.55
     - 77.8
     - -16.7
     - 0.988
     - 16.0

On 40 samples of a second mismatch draw (``make mismatch``, commit
bb2a4b8, every figure equal to its record on bbdb7e6) the worst
trimmed error is
3.00 mV at tt, 3.09 mV at ss_cold, 2.84 mV at ff_hot and 3.76 mV at ff,
105 C, 1.98 V with resistors high, so no unit of the 120 a corner exceeds
8 mV, and trim_sigma_ratio is 0.166 to 0.192. The worst trim DAC step
between adjacent codes is 1.136 LSB, the LSB spans 4.00 to 5.38 mV over
the 40 samples at that crossing against the 6.0 mV target, and the
comparator's offset sigma over the same samples is 0.438 to 0.467 mV.
These transients are noiseless. With seeded noise sources (section 7.6,
``make noise`` on bbdb7e6) the same 40 samples read 5.16, 4.42 and
4.08 mV at worst at tt, ss_cold and ff_hot.

6. Typical performance characteristics
======================================

Each plot below names under it the run and the commit that made it.

The calibrated response at 1 GHz is shown below at tt, ss_cold and
ff_hot, referred to the input by the nominal taps (upper panel), with its
error from the fitted slope-1 line (lower panel). It is drawn from the
range bench of the clean-clone CI run of b85be42, on the core's
resistance extraction. The band within 1 dB spans 40 dB at every corner,
from -28 to +12 dBm at tt and ff_hot and from -32 to +8 dBm at ss_cold. At the low end the
error grows because the trim residual of unit 0 becomes comparable with
its response.

.. image:: transfer.png
   :alt: Calibrated response and error against input power

The response against frequency at each unit's mid-range input (-14, -6
and +2 dBm) is shown below as its change from the 0.5 GHz reading. It is
drawn from the flat bench of the same run, on the core's resistance
extraction, and stays within 0.97, 1.09 and 0.91 dB from 0.5 to 2.5 GHz at
tt, ss_cold and ff_hot. The response falls with frequency, most in unit 2:
the extraction holds 120 to 175 ohm between each coupling capacitor and
its gates and loads the taps with it
(doc/failures/coupled_gate_contacted_at_one_end.rst).

.. image:: flat.png
   :alt: Response change against frequency

The calibrated range at 0.5, 1 and 2.5 GHz, with the margin at each end,
is given in the table below from ``make band`` (doc/band.rst), made on
commit 8bd3f2a on the extracted core with nominal devices. That commit
predates the generic poly feedback of the amplifier, which leaves the gain
at 27 C unchanged and moves it by about 3 % at -40 and 105 C. The first
and last margins are how far inside the 1 dB band the error sits at the
range's ends, and the miss is how far outside it the next 2 dB point lies.
At tt and ff_hot the range ends at +12 dBm, the top of the sweep and of the
input rating.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 16 12 12 12 12

   * - Corner
     - GHz
     - Range (dB)
     - From, to (dBm)
     - First margin (dB)
     - Last margin (dB)
     - Miss below (dB)
     - Miss above (dB)
   * - tt
     - 0.5
     - 38
     - -26, +12
     - 0.339
     - 0.810
     - 0.788
     - top of sweep
   * - tt
     - 1.0
     - 38
     - -26, +12
     - 0.338
     - 0.824
     - 0.805
     - top of sweep
   * - tt
     - 2.5
     - 38
     - -26, +12
     - 0.324
     - 0.914
     - 0.887
     - top of sweep
   * - ss_cold
     - 0.5
     - 38
     - -30, +8
     - 0.067
     - 0.067
     - 0.606
     - 1.113
   * - ss_cold
     - 1.0
     - 38
     - -30, +8
     - 0.069
     - 0.069
     - 0.628
     - 1.094
   * - ss_cold
     - 2.5
     - 38
     - -30, +8
     - 0.040
     - 0.040
     - 0.662
     - 0.998
   * - ff_hot
     - 0.5
     - 38
     - -26, +12
     - 0.253
     - 0.570
     - 1.075
     - top of sweep
   * - ff_hot
     - 1.0
     - 38
     - -26, +12
     - 0.248
     - 0.564
     - 1.094
     - top of sweep
   * - ff_hot
     - 2.5
     - 38
     - -26, +12
     - 0.230
     - 0.558
     - 1.150
     - top of sweep

At ss_cold both ends of the 38 dB span sit within 0.07 dB of the band
edge, so a 2 dB step either way leaves it. The 28 dB of the specification
held with 10 dB to spare at every corner and frequency on that commit,
whose core was a capacitance-only extraction. On the resistance extraction
the response falls by up to 1.09 dB from 0.5 to 2.5 GHz, and the band is
not recorded on it yet (signoff/pending, records_stale).

The input return loss of the extracted core, loaded by its bias, trim
DACs, mux and amplifier, is shown below for every unit selection. The
values were computed from the raw files of the s11 bench of the CI run of
b85be42 by the s11 post script, whose worst case equals the row's figure.

.. image:: s11.png
   :alt: S11 against frequency

A calibration of the whole IP at tt with the input idle is shown below:
VOUT-VZERO, the trim code of each unit and the RST_N and READY pins. The
three units are read in reset at 2.3 to 3.0 us, searched one after another
from the release at 3.0 us, and READY rises at 14.55 us. The run is the
cal bench at tt of the clean-clone CI run of 6ed218a, on the core's
resistance extraction.

.. image:: calibration.png
   :alt: Calibration waveform at tt

The trimmed zero-level error of the worst unit over 40 samples of a second
mismatch draw at tt, ss_cold and ff_hot is shown below. It comes from the
runs of ``make mismatch`` (section 9) at commit bbdb7e6.

.. image:: mismatch.png
   :alt: Zero-level error histogram

The records of ``make records`` (doc/model_records.rst) extend these
figures on the unit model, whose cards come from block simulations at each
corner and at -40, 27 and 105 C. The calibrated transfer curve in 0.5 dB
steps at every corner and temperature is shown below.

.. image:: model_transfer.png
   :alt: Model transfer curves over corners and temperature

The model's range against the carrier frequency, with the gate coupling
of each unit taken from an AC run of the loaded core at each frequency, is
shown below.

.. image:: model_band.png
   :alt: Model range against frequency

The zero-level error after the search on the model over 1,000 draws of
the three units at each corner, with the offset, trim DAC and comparator
spreads of the transistor runs of ``make mismatch``, is shown below.

.. image:: model_zero_error.png
   :alt: Model zero-level error histogram

The drawn core of commit b85be42 (50,085 um2, 265 by 189 um), plotted by
``python3 layout/plot.py`` after ``make layout``, is shown below. The
termination lies below unit 0, with its last segment 60 um wide.

.. image:: core_layout.png
   :alt: Core layout

7. Application information
==========================

7.1 Reading the output
----------------------

A unit's response is VOUT-VZERO once the unit is selected and VOUT has
settled. After a change of SEL from a unit at the top of the output, VOUT
is within 1 mV of its settled level after 197, 213 and 138 ns at tt,
ss_cold and ff_hot (settle bench, clean-clone CI run of b85be42), so a
reading should start 240 ns after the change. A change onto a unit driven
past its full scale, where the output sits near VDD, creeps for longer:
282 ns at tt for unit 0 at 1.38 V (doc/failures/settle_onto_the_rail.rst).
Such a reading lies outside the hand-over below. The response of unit u is
referred to the input by adding the nominal tap attenuation of the unit
(0, 8 and 16 dB for units 0, 1 and 2) to 10*log10 of the response in
volts. The input power is this referred level less an intercept, which
habrad.fit.conformance puts at 5.4 dB at tt, 8.5 dB at ss_cold and 3.5 dB
at ff_hot on the range bench's tables of the CI run of b85be42. The
intercept moves with temperature, so an absolute reading needs a gain
calibration in the system, while the slope and the range hold at every
corner. The mid-range response changes by 1.28 to 1.47 dB from -40 to
105 C against the 0.5 dB of the stretch row (drift bench, CI run of
b85be42).
The detector's strong-inversion gain falls 2.56 dB over that span, and the
feedback resistors of the amplifier are generic poly so that the gain
rises 5.7 % against it. Three attempts are recorded in doc/failures
(temperature_drift_attempt_1 to _3). A full correction needs a gain that
rises 1.33 times, and the kit's two poly kinds give 1.06 times.

Unit 0 is the most sensitive. At each input the lowest-numbered unit whose
response is below 0.6 V is read, and unit 2 when none is. The threshold
lies 2.2 dB below a unit's full scale of 1.0 V, and the next unit then
reads near 0.1 V, far above its trim residual. At tt unit 0 hands over
near -8 dBm and unit 1 near 0 dBm. The full-scale inputs (1.0 V or 1 dB
off the line) are -5.7, +2.3 and +10.3 dBm at tt.

7.2 Video bandwidth and modulated signals
-----------------------------------------

The detector's mean drain current reaches VOUT through three poles. The
drain node of the selected unit sees RL (18 kohm) in parallel with the mux
and the amplifier's input resistor (11 kohm), with CL (0.67 pF) and its
wiring, which gives about 5 ns. The feedback resistor Rf (132.8 kohm) with
Cf (91 fF) gives 12 ns. The closed amplifier loop adds a third pole, and
the three poles pass most of an envelope term at 10 MHz.

VOUT therefore follows the power envelope of a modulated input up to a few
megahertz. A carrier fully modulated by a tone has a power envelope whose
term at the tone frequency is 1.33 times the mean power. VOUT ripples by
that much at tones well below the video bandwidth, and by most of it at
10 MHz. The mean power must be taken by averaging VOUT over a whole
number of envelope periods, or over at least 43 periods of the slowest
envelope component, which keeps the ripple of a boxcar average within 1 %
of the reading (0.04 dB). The peak envelope power must also stay below the
full scale of the unit that is read, because a unit compresses above it.

7.3 Calibration sequence
------------------------

The calibration runs by itself after every reset release. Its steps at
10 MHz, as measured in the cal bench at tt, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Step
     - Time from release
     - Action
   * - Reset
     - before 0
     - Trim codes 32, centre bits low, mux follows SEL, READY low
   * - Synchroniser
     - 0 to 0.15 us
     - Two CLK edges release the sequencer
   * - Unit 0
     - 0.15 to 3.95 us
     - Two clocks of settling, then six bits from the MSB. Each trial is
       set on a rising edge and strobed from the falling edge 1.5 clocks
       later, once a clock. The upper four bits are strobed three times
       and the last two nine times, and each is decided by the majority
       of its strobes. The centre bit rises after the last decision.
   * - Unit 1
     - 3.95 to 7.75 us
     - As unit 0
   * - Unit 2
     - 7.75 to 11.55 us
     - As unit 0
   * - Release
     - 11.55 us
     - READY rises, the strobe stays low, the mux follows SEL

The calibration takes 116 clocks. The cal_time_us row measures 11.55 us
from the RST_N edge to READY at tt, ss_cold and ff_hot (cal bench,
clean-clone CI run of 6ed218a). A unit's trim code ends at the highest code whose
trial left VOUT below the comparator threshold, and the centre bit then
moves the residual to within LSB/2 of it.

The majorities narrow the noise of every decision, as section 7.6 gives.
A wrong decision on any bit leaves the unit about as far from the
threshold as its trial was, so the first four bits are voted too
(doc/failures/decision_noise_on_early_bits.rst).

7.4 Zero level before trim
--------------------------

The untrimmed zero-level error is reported against the 8 mV of the trimmed
limit as a stretch row, and it is out of reach by design area. Over the 40
samples of ``make mismatch`` at commit bb2a4b8 the sigma of unit 0's
untrimmed error at VOUT is 21.8 mV at tt, 25.3 mV at ss_cold and 19.2 mV
at ff_hot.
A volt at the excited gate moves VOUT by 28.0, 34.3 and 22.9 V/V (gain times
load times gm, from the model bench's cards of the CI run of b8dde23), so
the offset referred to the gate is 0.74 to 0.84 mV. That is what a threshold
mismatch of the pair M1 and M2 (two 12/2.1 um halves each, 50.4 um2) gives
with a Pelgrom coefficient near 4 mV um, so the pair sets it.

Holding 8 mV as three sigma at the highest gate gain needs 0.078 mV at the
gate, which is about 110 times the area of each device, about 5,600 um2.
Its gate capacitance would be about 31 pF (8.3 fF/um2 for the kit's
4.15 nm oxide) against about 0.3 pF today. The 3 pF coupling capacitor
would then pass about a tenth of the tap voltage (21 dB less signal).
Keeping the coupling would need about 300 pF a unit, and three such loads
(0.2 ohm at 2.5 GHz) would short the 50 ohm termination. A lower amplifier gain shrinks the
offset at VOUT, but the response at the range's lower end shrinks with it.
The untrimmed error is therefore removed by the trim, which is sized to
four sigma of it, and the row stays printed as unmet.

7.5 Views delivered
-------------------

The views of the IP are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 34 38

   * - View
     - Location
     - Made by
   * - Schematic netlists
     - ip/, one cell a file (top cell habrad)
     - hand-written SPICE
   * - Core layout
     - build/gds/core.gds
     - ``make layout`` (layout/core.py, klayout.db)
   * - Extracted core
     - build/signoff/habrad/netlists/core.spice
     - ``signoff run`` (Magic, with resistance)
   * - Unit model
     - model/detector_unit.va
     - Verilog-A, compiled by OpenVAF in the model bench
   * - Calibration logic
     - rtl/habrad_cal.sv
     - SystemVerilog
   * - Routed logic
     - results/sky130hd/habrad_cal/base/ (6_final.v, 6_final.gds) in the
       flow bench's run folder
     - benches/flow.sh with the settings in flow/ (OpenROAD flow scripts,
       sky130hd)
   * - Testbenches
     - benches/
     - ngspice decks, post scripts and logic benches

7.6 Decision noise
------------------

The noise at the comparator input is an estimate from .noise of the closed
chain, because ngspice's devices are silent in a transient. The noise bench
holds unit 0 at code 32 with CENTRE low and the input terminated, and reads
the preamplifier's output referred to its input, from 100 kHz to 10 GHz.
Noise slower than 100 kHz moves every trial of a unit's 3.8 us search
alike and is given apart. The figures of the noise bench from the
clean-clone CI run of 6ed218a, on the core's resistance extraction, are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (mV rms)
     - tt
     - ss_cold
     - ff_hot
   * - VOUT less VZERO, 100 kHz to 10 GHz
     - 2.19
     - 2.10
     - 2.22
   * - Comparator input, one strobe
     - 2.03
     - 1.95
     - 2.06
   * - Comparator input, majority of three strobes
     - 1.41
     - 1.40
     - 1.41
   * - Comparator input, majority of nine strobes
     - 0.878
     - 0.885
     - 0.866
   * - Below 100 kHz
     - 0.61
     - 0.70
     - 0.54

The detector's devices and load resistors give most of the noise, the
amplifier about a ninth of it in power. The kit's poly resistors make
noise in .noise although their models say isnoisy=0. The majority of nine
strobes 100 ns apart narrows a decision by 2.46 times for independent
noise, and a little less for the noise's 6 to 17 % correlation between
strobes. Seven strobes left 1.0016 mV at ss_cold on the resistance
extraction (doc/failures/decision_noise_on_resistance_extraction.rst). The
decision_noise_mv row holds the figure of nine strobes to 1.0 mV at each
corner. The first four bits are decided by three strobes: with one, the
cal bench with seeded noise sources left a unit two codes off at 7.63 mV
at tt, and with three the same 40 samples read 5.16 mV at worst, with no
unit moved by more than one code
(doc/failures/decision_noise_on_early_bits.rst). ``make noise`` reruns
the cal bench with those sources, sized from this bench, on 40 samples a
corner and records the residual's spread in doc/noise.rst. Its record on
bbdb7e6, whose circuits and logic are those of 6ed218a, made with the
machine to itself, is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Trimmed error of the worst unit of each sample (mV)
     - tt
     - ss_cold
     - ff_hot
   * - Median over 40 samples
     - 2.04
     - 2.11
     - 2.04
   * - 90th percentile
     - 3.30
     - 3.21
     - 2.81
   * - Worst
     - 5.16
     - 4.42
     - 4.08
   * - Trim sigma ratio
     - 0.175
     - 0.191
     - 0.165

No unit of the 360 exceeds the 8 mV limit, and against the noiseless
``make mismatch`` on the same commit and samples 73 units ended one code
away and none two. The sources are held for 2 ns and sized to the noise
from 100 kHz up; the 0.54 to 0.70 mV rms below 100 kHz, which moves a
whole search alike, is not in them.

8. Unit model
=============

model/detector_unit.va, compiled by OpenVAF, describes one unit with its
trim DAC and its path through the mux and the amplifier. The voltage of
its input pin is the available power at RFIN in dBm. The model takes the
steps below.

- The gate amplitude is the coupling of the unit's tap and coupling
  capacitor times the port's open-circuit amplitude, 2*sqrt(2*50*P).
- The mean drain current of the excited device over one carrier cycle is
  taken by a 32-point Gauss-Chebyshev rule on an EKV drain current
  (square law in strong inversion with a mobility reduction theta, cut
  off below threshold), less the replica's current at VB. The square law
  holds at low power, and the unit compresses once the swing cuts the
  device off.
- That excess current flows into the load at OUTN (RL in parallel with the
  mux and the amplifier's input resistor) with CL.
- VOUT-VZERO is the gain times OUTP-OUTN, plus the untrimmed offset, the
  trim DAC's LSB times (code - 32) and the centre step, limited smoothly at
  the top of the amplifier's swing.

Every parameter comes from block simulations at the corner, made by the
model bench (benches/model.py) on the extracted core and the schematic
blocks, and none is fitted to the curve that the model is judged on. The
blocks are an AC run from the port to each excited gate at 1 GHz, a DC
sweep of the excited device's drain current against its gate around VB
with the drain held at its operating point, operating points of the trim
DAC at codes 0, 31, 32, 33 and 63 and with CENTRE high, a DC sweep of a
current drawn from OUTN0 through the mux and the amplifier, and the
comparator's threshold from a staircase of strobes up and down. The
model's own six-bit search runs on these parameters. The model bench
prints model_range_db, the model's range in 0.5 dB steps with its own
search, from these block simulations alone.

The model is judged on the range bench's own run at each corner. That
bench makes the same block simulations, lets the whole IP calibrate with
its logic and sweeps the input from -40 to +12 dBm in 2 dB steps, reading
at each level the units that the hand-over can pick there (section 6).
The Verilog-A model is then swept at the codes and centre bits that
the logic chose, with its own zero level, which is the block-simulated
untrimmed offset, LSB and centre step. Every level and unit that the
transistors read is judged, compression included. Where either reading
exceeds 8 mV the difference is taken in dB (model_agreement_db, at most
0.5 dB). Where both lie at or below 8 mV it is taken in LSB of the trim
DAC at the corner (model_agreement_low_lsb, at most a quarter of an LSB),
because a ratio near zero means little. No transistor reading is
corrected by anything taken from the model. The cards of the last CI run
are given below, with the codes of the logic and of the model's search.

.. include:: model_card.rst

The search on the model can end one code away from the logic's where the
untrimmed offset of a nominal unit lies within a few microvolts of the
comparator threshold, and the agreement is judged at the logic's codes
all the same. The model holds no frequency dependence other than the gate
coupling, no settling and no noise, and its output limit is fitted to the
DC chain, not to a unit driven past full scale.

9. Records
==========

The records made outside CI are listed in the table below. Each record
names the command and the commit that made it.

.. list-table::
   :header-rows: 1
   :widths: 28 20 52

   * - Record
     - Target
     - Content
   * - doc/crossings.rst
     - ``make crossings``
     - cal, loop, s11, comparator, trim DAC and detect benches at the five
       crossings
   * - doc/mismatch.rst
     - ``make mismatch``
     - cal, trim DAC and comparator benches on 40 samples of a second
       draw at tt, ss_cold and ff_hot
   * - doc/carrier.rst
     - ``make carrier``
     - calibration under a steady 1 GHz carrier of -40 to -20 dBm at tt
   * - doc/noise.rst
     - ``make noise``
     - the cal bench with seeded noise sources on 40 samples of a second
       draw at tt, ss_cold and ff_hot, with the residual's spread
   * - doc/band.rst
     - ``make band``
     - the range bench at 0.5, 1 and 2.5 GHz at tt, ss_cold and ff_hot,
       with the margin at each end of the range
   * - doc/model_records.rst and its plots
     - ``make records``
     - the unit model's transfer curve at every corner and at -40, 27 and
       105 C, its range from 0.4 to 2.5 GHz, and the zero-level error over
       1,000 draws a corner with the spreads of ``make mismatch``
   * - doc/model_card.rst
     - ``make plots``
     - the model cards of the last ``make check``
   * - doc/characteristics.rst and the plots of section 6
     - ``make plots``
     - the table of section 5 and the plots, from the last ``make check``
       and ``make mismatch``
   * - doc/design_review.rst
     -
     - findings of the design reviews and the runs that cover them
   * - doc/failures/
     -
     - one note for each design that missed a figure and was changed
