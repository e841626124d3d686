=====================
Habrad design review
=====================

1. Scope
========

The plan was reviewed before design work against the specification alone,
by working concrete cases through it at the worst corner. Every finding
below came with its failing case, and the plan was changed before any cell
was drawn up. No limit was eased. The last column names the bench or run
that covers the finding; where that run is not yet in CI it is said so.

2. Findings
===========

The findings are listed in the table below, serious ones first.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trial set on a rising edge and strobed on the next falling edge
       gets 50 ns to settle against a 12 ns detector pole and a 20 ns
       loop, so a large step is only 82 % settled. An offset of +58 mV ends
       at code 15 with -10 mV left, and it gives one clock a bit where two
       are required.
     - Serious
     - Trial on edge n, strobe from the falling edge after edge n+1,
       decision and next trial on edge n+2, 150 ns of settling and 44
       clocks in all.
     - logic bench (two clocks a bit, strobe 1.5 clocks after each trim
       change); cal bench, zero_error_mv over 10 seeds
   * - R2
     - With a fixed half-LSB cell on during the search, the search still
       ends up to one LSB below the comparator threshold. A threshold at
       -3.6 mV and a code one step low gives -7.7 mV, and 8.2 mV with
       settling.
     - Serious
     - The half-LSB slice is driven by CENTRE, low during a unit's search
       and raised after its last decision, which centres the residual.
     - logic bench (CENTRE after the last decision); cal bench,
       zero_error_mv. A cal run with an offset forced near one LSB is not
       yet run.
   * - R3
     - A trim range sized at exactly the 0.25 sigma ratio fails at
       ss_cold, where the fixed detector current and a larger gain factor
       raise gm/I by 1.34 and the ratio to 0.30 to 0.33. A 10-seed sigma
       also scatters by about 24 %.
     - Serious
     - Offsets budgeted at ss_cold with a ratio target of 0.19, detector
       devices of at least 50 um2, Cc near 3 pF.
     - cal bench, trim_sigma_ratio and untrimmed_error_mv over 10 seeds
       at every corner
   * - R4
     - The selected detector's RL and CL lie inside the amplifier loop
       through the mux and the input resistor. Their pole and zero cost 10
       to 25 degrees, and a loop bench without the detector would not see
       it.
     - Serious
     - Margin budgeted with the detector in the loop. A capacitor near
       RL*CL/Rf across each feedback resistor cancels the pair. The loop
       bench drives the mux from the core and the trim DACs.
     - loop bench, phase_margin_deg at every corner
   * - R5
     - The response scales with K*RL, which falls to 0.53 of typical at
       ff_hot, so unit 2 would reach full scale near +14.3 dBm, beyond the
       +12 dBm maximum. Sweeping there puts 2.1 V on unit 0's gate oxide.
     - Serious
     - Levels set so that unit 2 reaches full scale near +12 dBm at
       ff_hot. The range sweep stops at +12 dBm.
     - range bench (range_db, each unit's full-scale input, unit 0's
       peak gate-oxide voltage) at every corner
   * - R6
     - 0.5 pF at the input gives an S11 of -14.3 dB at 2.5 GHz, and
       -13.3 dB with the 54.5 ohm termination at ss_cold.
     - Minor
     - Input capacitance budgeted at 0.45 pF for -15 dB.
     - s11 bench at every corner (schematic until the core is drawn)
   * - R7
     - VZERO feeds the difference amplifier's reference resistor and
       sinks several microamperes, so it is not a high-impedance pin.
     - Minor
     - The pin is specified to sink up to 10 uA.
     - every whole-IP bench drives VZERO through 1 kohm
   * - R8
     - Nothing idles the input during calibration. A -20 dBm carrier at
       release is trimmed out as offset and leaves VOUT 25 mV low once it
       is removed.
     - Minor
     - The input must stay below -40 dBm from RST_N release to READY.
     - datasheet pin table. A cal run with a carrier is not yet run.
   * - R9
     - At +12 dBm and ss_cold, unit 0's peak VGS is about 1.97 V against
       1.98 V.
     - Minor
     - TAP0 is placed 1 dB below RFIN.
     - range bench, oxide_peak_v at ss_cold
   * - R10
     - A gain of 5 with IRL of 0.45 V gives a 1.125 V full scale, above
       the output swing at 1.62 V, so the top 0.5 dB of each unit clips.
     - Minor
     - Gain near 4.5 for a 1.0 V span.
     - range bench; detect bench
