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
       zero_error_mv; make carrier, where a steady carrier of -34 to
       -26 dBm moves unit 0's nulled offset across one LSB
       (doc/carrier.rst)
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
     - s11 bench on the extracted core at every corner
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
     - pin table; make carrier, calibration under a -40 dBm and a
       -20 dBm carrier (doc/carrier.rst)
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

3. Review of the first cut
==========================

The first cut, with every cell on transistors and a clean sign-off on the
schematic at tt, ss_cold and ff_hot over 10 seeds, was reviewed by reading
its netlists, benches and waveforms and by runs outside CI: a study of the
transient tolerance, the cal bench at the crossings and on a second draw of
mismatch samples, the model against the whole-IP sweep, and the logic bench
under mutation. The findings are listed in the table below. No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At reltol=1e-5 the AC-coupled gate collects a numerical charge in a
       long transient. A settled reading of unit 0 was 0.56 dB high at
       -30 dBm and 1.0 dB high at -40 dBm, and the slope from -30 to
       -20 dBm read 0.93 to 0.95 dB/dB where a converged run gives 0.998.
       A smaller step made it worse.
     - Serious
     - The range, detect, model and carrier benches run at reltol=1e-6
       with 1 ns steps. The model bench's gate-shift correction is the
       real Rb*Cc tail with the gate capacitance (tau near 62 ns).
     - tests/test_convergence.py, a -30 dBm reading at the bench setting
       against reltol=1e-7, vntol=1e-8 and 10 ps steps, within 0.05 dB
   * - R12
     - On 30 samples of a second draw at each corner, 4 of 90 units were
       above 8 mV after trim (10.8 mV at ss_cold). The binary DAC's 31 to
       32 step reached 2.5 LSB, since its 44 nA unit fingers ran in weak
       inversion with about 10 % mismatch each, and a comparator threshold
       of -1 to -2 mV sent the MSB decision into that gap.
     - Serious
     - Binary slices of 7/15 unit fingers in the kit's widest model bin,
       0.225 uA and about 0.8 % mismatch each, steered into two NMOS branch
       diodes that are copied at 1:6 into the opposite outputs. The units
       run in moderate inversion while one LSB stays near 37 nA at the
       loads. Each DAC has 71 transistors against 53 (a segmented DAC of
       72 separate units met the steps but made whole-IP runs eight times
       slower).
     - trim_carry_lsb over 10 samples at every corner; trim_dac and cal
       benches over 40 samples of draw 2 in make mismatch
       (doc/mismatch.rst)
   * - R13
     - At ss, -40 C, 1.62 V with low resistors the cal failed with no
       mismatch (11.5 mV). The preamplifier's output sat at 0.57 V, where
       the NMOS StrongARM left -9 mV unresolved within the strobe and the
       set-reset latch kept a stale bit. Every unit also read 72 mV before
       trim there, because the zero-level amplifier's input pair had 30 mV
       of VDS behind standard-threshold loads.
     - Serious
     - Comparator with a cascoded PMOS preamplifier whose resistive loads
       are partly sunk, so that its outputs sit at 0.26 to 0.59 V, read by
       a PMOS-input StrongARM that resolves there within 10 ns.
       Low-threshold loads and output device in the zero-level amplifier.
     - signoff/crossings.toml, cal, loop and comparator rows at that
       crossing, run in CI
   * - R14
     - At ff, 105 C, 1.98 V with high resistors the preamplifier's input
       pair ran in triode (gain 0.33 alone), so the latch's own offset set
       the threshold at +2.5 to +6.7 mV and 10 samples passed with 7.07 mV.
     - Serious
     - As R13.
     - signoff/crossings.toml, comparator rows at that crossing
   * - R15
     - The model's agreement was fitted and judged on the same 2 dB points,
       so 0.017 dB was a fit residual. Against the whole-IP sweep at tt the
       model was 1.15 dB off with zero residual and 2.76 dB off with the
       residual's other sign.
     - Serious
     - Parameters from block simulations (gate coupling by AC, the
       excited device's DC current, the trim DAC and amplifier chain at DC,
       the comparator's threshold), judged against an independent
       transient of the chain at the codes of the whole IP's own
       calibration.
     - model bench, model_agreement_db at every corner
   * - R16
     - The model's 0.5 dB range assumed a residual of LSB/2 plus 3 mV of
       one sign on every unit, never used its trim terms, and was never
       compared with the transistors' range.
     - Serious
     - Residual of each unit from a search on the model, and the model's
       range printed beside the transistors' range at 2 dB steps.
     - model bench, model_range_db and its printed ranges
   * - R17
     - The flow script counted only unindented violation lines and could
       read drc.rpt and antenna.rpt left by an earlier run.
     - Minor
     - Old reports are removed first, and a report with content but no
       counted violation fails.
     - flow bench
   * - R18
     - The Verilog-A model had no output limit and read 21 V at +12 dBm.
     - Minor
     - Output swing in the model, fitted to a DC sweep of the chain.
     - model bench (points up to the swing); tests/test_model.py
   * - R19
     - The range held with no margin at either end (+0.999 dB at -28 dBm
       from the residual, -0.999 dB at +10 dBm from the 0.958 slope).
     - Minor
     - Range stated with its margin and across the band in the datasheet.
     - range bench with its end margins; make band (doc/band.rst) and the
       model's range against frequency (doc/model_records.rst), both in
       the datasheet
   * - R20
     - The 12 ns averaging passes a 10 MHz envelope, which ripples VOUT by
       up to 95 % of the reading.
     - Minor
     - Video bandwidth and the averaging that a reading needs stated in
       the datasheet.
     - datasheet, section 7.2
   * - R21
     - The flow timed only ss_100C_1v60 and ff_n40C_1v95, and the fast
       library's 1.95 V lies below the 1.98 V maximum.
     - Minor
     - ss_n40C_1v60 and ff_100C_1v95 added, and the 1.95 V of the fast
       libraries stated in the flow script.
     - flow bench

4. Review of the revised plan
=============================

The revised budgets, the drawn core, the unit model and the CPU budget were
then reviewed by reading, with two small runs (device operating points, and
the first cut's latch alone at ss, -40 C, 1.62 V). The findings are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - reltol=1e-6 costs about 1.9 times on the RF benches, so the range
       run alone nears 23 minutes a corner, and a model check that repeats
       a range sweep at every corner would not fit the 30 minutes of CI.
     - Serious
     - A budget in core-minutes per bench. The model's transistor check
       stays short, and faults aim at short benches.
     - CI wall time on a clean clone (README, section 1)
   * - R23
     - The residual's worst stack was put at 7 mV, but with a carry step
       of 1.5 LSB, a centre step of 0.5 LSB, a 6 mV LSB and a 3-sigma
       threshold of -3 mV the low side reaches -9 mV.
     - Serious
     - Low side budgeted as the worst step less the centre step plus
       three sigma of the comparator, with steps within 1.25 LSB and a
       comparator sigma of 0.7 mV or less.
     - comparator_offset_sigma_mv and trim_carry_lsb over 10 samples at
       every corner; the budget in section 5
   * - R24
     - Once every bench simulates the extracted core, a termination fault
       that patches the schematic alone changes nothing simulated and
       breaks LVS. A model that takes its taps from the same netlist would
       also follow the slip, so its agreement would not move.
     - Serious
     - The divider slip is planted in the layout script and the schematic
       together, and aimed at model_range_db, which falls because the
       readings are still referred by the nominal ratios while the model
       follows the measured taps.
     - the termination fault in signoff/habrad.toml
   * - R25
     - A preamplifier tail that tracks its load resistor from a fixed
       IBIAS is open loop and moves I*R by 25 % or more over the
       crossings. The first cut's latch resolved +-1 mV in 9 ns at 0.7 V
       common mode at ss, -40 C, 1.62 V, and not within 50 ns at 0.6 V.
     - Serious
     - A PMOS-input latch that works over the whole window that the open
       loop common mode spans (0.26 to 0.59 V), so no loop is needed.
     - comparator bench at every corner and crossing
   * - R26
     - LVS takes a MIM's top plate first, so the replica's capacitor,
       written with its gate first, would put that gate on the top plate
       while the excited gate sits on the bottom one.
     - Serious
     - The replica's capacitor is written XCR VSS G2, both gates on the
       bottom plate.
     - lvs of core
   * - R27
     - The s11 bench loaded the mux with 100 kohm to VB instead of the
       zero-level amplifier and drove the selects from ideal sources.
     - Minor
     - The s11 bench loads the mux with zero_amp and drives the selects
       through 1 kohm.
     - s11 and core_s11_db
   * - R28
     - A gate strap taken to the wrong gate is a swapped gate, which the
       sign-off tool already plants on its own.
     - Minor
     - The layout fault is another slip that fails LVS.
     - the layout fault in signoff/core.toml
   * - R29
     - The model's own search can end one code away from the transistors'
       near a code boundary, about 0.8 dB at the range's lower end.
     - Minor
     - Agreement judged with the transistor calibration's codes and
       residual, the model's own codes printed beside them.
     - model bench (at tt and ff_hot the two searches end one code apart
       on nominal devices)

5. Residual budget
==================

The search ends with the trimmed output below the comparator's threshold
by at most one step, and the centre cell then adds about half an LSB. The
residual therefore lies between the centre step less the worst step, and
the centre step, each in LSB, widened on both sides by the comparator's
threshold. The terms below are the worst of ``make mismatch`` (40 samples
of draw 2 at tt, ss_cold and ff_hot, commit 39adbc9), which runs the
trim_dac, comparator and cal benches on the same samples.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Value
     - Run
   * - LSB at VOUT
     - 4.9 to 7.9 mV
     - trim_dac bench, make mismatch
   * - Worst step between adjacent codes
     - 1.136 LSB
     - trim_dac bench, make mismatch (ss_cold)
   * - Centre step
     - 0.480 to 0.515 LSB
     - trim_dac bench, make mismatch
   * - Comparator offset sigma
     - 0.437 to 0.466 mV
     - comparator bench, make mismatch
   * - Low side, (1.136 - 0.480) LSB + 3 sigma
     - 6.6 mV
     - at the largest LSB
   * - High side, 0.515 LSB + 3 sigma
     - 5.5 mV
     - at the largest LSB

Over the 360 units the trimmed error is 0.72 to 5.89 mV, inside the 8 mV
limit. The worst unit, unit 2 of sample 20006 at ff_hot (code 35, LSB
5.5 mV, centre step 0.51 LSB), lies above its own high-side budget of
about 4.5 mV. The bench of commit bd53500 showed the same kind of case
(unit 0 of sample 20014 at ff_hot, 5.59 mV), whose waveform held the last
trial at +2.77 mV, settled to 0.02 mV at the strobe, decided as below the
threshold. The comparator alone at ff_hot has its threshold at +0.10 mV
(model bench, nominal devices), and the search on the unit model over
1,000 draws with the comparator spread of the same samples ends within
4.71 mV at ff_hot (doc/model_records.rst). The threshold inside the IP at
ff_hot, with the preamplifier driven by the amplifier's steps, therefore
appears shifted by about +1 mV, which the bench of the comparator alone
does not see. It is not characterised yet, and the margin to 8 mV is
2.1 mV.
