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
     - range bench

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
     - model bench; model_agreement_db of the range bench at every corner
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
threshold and by the decision noise. The terms below are the worst of
``make mismatch`` on commit bbdb7e6, whose circuits and logic are those
of 6ed218a, and remade with the same figures on bb2a4b8 (40 samples of draw 2 at tt, ss_cold and ff_hot, and at ff,
105 C, 1.98 V with resistors high, the crossing with the largest LSB),
which runs the trim_dac, comparator and cal benches on the same samples,
and of the noise bench in ``make noise`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Value
     - Run
   * - LSB at VOUT
     - 3.05 to 5.38 mV
     - trim_dac bench, make mismatch (largest at the crossing)
   * - Worst step between adjacent codes
     - 1.136 LSB
     - trim_dac bench, make mismatch (ss_cold)
   * - Centre step
     - 0.480 to 0.515 LSB
     - trim_dac bench, make mismatch
   * - Comparator offset, mean and three sigma
     - -1.27 to +1.54 mV
     - comparator bench, make mismatch
   * - Decision noise, three sigma of a voted decision
     - 2.66 mV
     - noise bench (0.885 mV rms at ss_cold)
   * - Decision noise on the first four bits, three sigma of three strobes
     - 4.24 mV
     - noise bench (1.41 mV rms at tt)
   * - Low side at 5.38 mV, (1.136 - 0.480) LSB + 1.54 mV
     - 5.1 mV; 6.6 mV with the noise added in power
     - at the largest LSB
   * - High side at 5.38 mV, 0.515 LSB + 1.54 mV
     - 4.3 mV; 5.8 mV with the noise added in power
     - at the largest LSB

The trimmed error of the worst unit of each sample is 0.27 to 3.09 mV
over the 120 samples of the three corners, and the worst unit over the
40 of the crossing reads 3.76 mV, inside the 8 mV limit. The transients
are noiseless, so these figures leave the decision noise out. ``make
noise`` adds it: its record on bbdb7e6, with three strobes on the first
four bits, reads 5.16, 4.42 and 4.08 mV at worst at tt, ss_cold and
ff_hot on the same 40 samples, with medians of 2.04 to 2.11 mV. Its
attempt with the first four bits on one strobe read 7.63 mV at tt
(section 10, C6), which the low and high sides above do not hold: a
wrong decision on an upper bit leaves the unit about as far from the
threshold as that trial was, which with three strobes is within 4.24 mV
at three sigma. The sides are not summed with that term here; the noise
record holds the two together.
The LSB at the crossing reaches 5.38 mV on one sample of the 40 against
the 6.0 mV target, with the 1:10 branch mirrors, and the low side with
the noise added in power is 6.6 mV against the 8 mV limit.

The earlier threshold shift of about +1 mV at ff_hot was the time step of
the whole-IP benches, which left the latch about four points across its
regeneration. With a point every 0.2 ns through each decision window the
cal bench at ff_hot decided the nominal die's +0.70 mV MSB trial as above
the threshold, and its worst trimmed error over 10 seeds fell from 6.03 to
4.03 mV (doc/failures/decision_time_step.rst).

6. Review of the drawn core and the calibration
================================================

The landing with the drawn core, the third trim DAC, the PMOS StrongARM
comparator and the unit model from block simulations was reviewed by
reading its netlists, benches, layout script and model bench, and by runs
outside CI: a resistance extraction of the drawn core, .noise of the
closed chain, a search model with noise, and held-out cal, crossing and
two-tone runs. The findings are listed in the table below. No limit was
eased. Where the fix belongs to the model and its records, the finding is
still open and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - A capacitance-only extraction keeps the schematic's ideal divider,
       but the drawn chain held 22 ohm more in its RFIN lead (3.0 ohm),
       its 2 um VSS strap to the rail (11.9 ohm) and its contacted tap
       bands (2.4 ohm each). On a resistance extraction the core read
       72.1 ohm, with taps -0.25, +2.27 and +5.93 dB from nominal, enough
       to take the tt range from 38 to 16 dB.
     - Serious
     - Termination redrawn: RFIN on a stacked plate, tap bands one contact
       wide, the last segment 60 um wide, and every ohm outside the
       bodies counted in the segment lengths. The core is extracted with
       resistance in every configuration. The divider bench then reads
       49.99 ohm at tt and every tap within 0.041 dB at tt, ss_cold and
       ff_hot, and S11 -19.0 dB at worst
       (doc/failures/termination_as_first_drawn.rst).
     - divider_rin_ohm, divider_tap0_db to divider_tap2_db and
       core_s11_db in signoff/core.toml
   * - R31
     - .noise of the closed chain gives about 2 mV rms at VOUT, which a
       search with no redundancy turns into a residual tail over 8 mV in
       0.12 to 0.15 % of units.
     - Serious
     - Noise bench at every corner: 1.90 to 2.01 mV a single strobe at the
       comparator input from 100 kHz up. The last two bits were first
       decided by the majority of seven strobes, which left 0.95 to
       0.98 mV on the capacitance-only core and up to 1.0016 mV on the
       resistance extraction. Nine strobes leave 0.866 to 0.885 mV. The
       first four bits stayed on one strobe until the noise record showed
       a unit two codes off (C6, section 10); they are now decided by three
       strobes, 1.41 mV at tt, and the calibration takes 116 clocks
       (11.55 us) (doc/failures/decision_noise_single_strobe.rst,
       decision_noise_on_resistance_extraction.rst and
       decision_noise_on_early_bits.rst).
     - noise bench, decision_noise_mv and early_decision_noise_mv; logic
       bench (every vote); ``make noise`` for the tail (doc/noise.rst,
       bbdb7e6: 5.16 mV at worst over 120 samples)
   * - R32
     - The LSB at VOUT follows the detector loads, so it reached 7.6 mV in
       the IP (8.0 mV on the trim DAC bench) at ff, 105 C, 1.98 V with
       resistors high, where the residual budget gives 7.8 mV, and that
       crossing ran without mismatch.
     - Serious
     - Trim DAC branch mirrors at 1:10 instead of 1:6. At 1:9 a fresh
       draw of 40 samples there reached 6.13 mV. The largest LSB is now
       4.88 mV at that crossing, 4.27 to 5.04 mV over the 10 samples of
       CI, 4.27 to 5.54 mV over 40 samples of the trim DAC bench
       there and 4.00 to 5.38 mV over the 40 of ``make mismatch`` on
       bbdb7e6, and the trim sigma ratio is 0.103 to 0.126 over the 10
       samples of CI and 0.166 to 0.192 over the 40 of that record
       (doc/failures/trim_dac_lsb_at_high_resistors.rst and
       trim_dac_lsb_sampled_spread.rst).
     - trim_lsb_mv; crossing_trim_lsb_mv and crossing_trim_lsb_sampled_mv
       in signoff/crossings.toml; ``make mismatch`` at that crossing
   * - R33
     - The model's agreement is judged only from the transistors' range
       start to the half-gain point, with each unit's zero level copied
       from the transistor calibration, so the model's own residual is
       never judged.
     - Serious
     - The range bench judges the model on its own run at each corner,
       at every level and unit that the transistors read from -40 to
       +12 dBm: in dB where either reading exceeds 8 mV and in trim DAC
       LSB where both lie at or below it, with the model at the codes
       that the logic chose and at its own zero level.
     - model_agreement_db, model_agreement_low_lsb (range bench)
   * - R34
     - The check's transistor readings are corrected by a gate sensitivity
       taken from the model's own fits.
     - Serious
     - No reading is corrected. The range bench's readings are judged as
       read, averaged over the last 40 % of each level, which is 90 to
       150 ns after a 2 dB step on the same unit.
     - model_agreement_db, model_agreement_low_lsb (range bench)
   * - R35
     - CI took 35.5 minutes, because the swapped trim DAC reran 30 seeded
       cal runs and the divider slip reran the whole model bench.
     - Serious
     - The swapped trim DAC fails crossing_zero_error_mv (four nominal cal
       runs). The model bench is split: model prints the model's range
       from block simulations alone, in about 35 s at tt on the
       capacitance-only extraction, and model_check the agreement. The
       agreement has since moved into the range bench (R33), and
       model_check is gone.
     - CI wall time on a clean clone (signoff/pending ci_time)
   * - R36
     - flatness_db read each frequency 90 to 150 ns after a change, inside
       the gate's tail.
     - Minor
     - Every RF step held 450 ns and read over its last 180 ns, with
       0.5 GHz read again at the end. The repeat agrees within 0.006 dB
       at tt (doc/failures/flat_bench_unsettled_steps.rst). On the
       resistance extraction the coupled gates, contacted at one end,
       took the flatness to 1.57 to 1.80 dB; contacted at both ends they
       give 0.97 dB at tt
       (doc/failures/coupled_gate_contacted_at_one_end.rst).
     - flat_repeat_db, flatness_db
   * - R37
     - The comparator bench bisected only over +-4 mV and judged a sigma,
       so a systematic offset of several mV would pass.
     - Minor
     - Bisection over +-20 mV in 10 steps, a threshold at the edge of the
       search printed as 1 V, and the mean with three sigma on both sides
       held to 2.1 mV. The threshold shift inside the IP at ff_hot was the
       time step of R41.
     - comparator_offset_3sigma_mv
   * - R38
     - The Verilog-A view's defaults split coupling, load and gain unlike
       the cards, and no machine-readable card is shipped.
     - Minor
     - Open.
     - signoff/pending (model_view)
   * - R39
     - Nothing tests the comparator threshold, the check's readings, the
       search or the card extraction against known answers.
     - Minor
     - Open for the threshold, the search and the card extraction. The
       agreement and the range bench's slopes, codes and deck have tests
       with known answers (tests/test_model.py, tests/test_range.py).
     - signoff/pending (model_view)
   * - R40
     - range_db is judged on the nominal die only.
     - Minor
     - Open: the range on the worst-residual sample and over 1,000 model
       draws belongs to ``make records``.
     - signoff/pending (records_stale)
   * - R41
     - The whole-IP benches stepped at up to 2 ns, so the latch's
       regeneration at ff_hot got about four points and 39 of 540 held-out
       decisions went against their input's sign.
     - Serious
     - A breakpoint source puts a point every 0.2 ns from 0.8 to 4.8 ns
       after every falling clock edge in each whole-IP bench. At ff_hot
       17 of 33 unit codes changed and the worst trimmed error of the 10
       seeds fell from 6.03 to 4.03 mV, with no change at tt and ss_cold
       (doc/failures/decision_time_step.rst).
     - tests/test_decision.py (a decision within 1 mV of the threshold at
       ff_hot against a 0.01 ns step); cal bench
   * - R42
     - The comparator's tail keeps 0.184 V at sf, -40 C, 1.62 V with
       resistors high, with no row on it.
     - Minor
     - The comparator bench prints tail_vsd_v at every corner and at the
       crossings of signoff/crossings.toml (0.56 V at tt). The sf crossing
       is not among them and was not run here.
     - comparator bench
   * - R50
     - A unit read right after one at the top of the output had not
       settled within its 250 ns step (unit 1 at -4 dBm 5.6 mV low).
     - Minor
     - The amplifier's tail is doubled with 1.41 times its Miller
       capacitor, so VOUT settles within 1 mV in 128 to 213 ns after a
       change from the top, and the range bench reads from 240 ns after
       a unit change (doc/failures/zero_amp_recovery_from_top.rst). The
       change onto unit 0 at 0.38 V past its full scale creeps at the
       rail for 284 ns at tt, which is printed and not judged
       (doc/failures/settle_onto_the_rail.rst).
     - settle_ns; settle_to_top_ns printed only (signoff/pending,
       settle_to_top)
   * - R51
     - The cal bench and the range bench ended one code apart on the same
       nominal circuit at ff_hot, which is 2.24 dB at -24 dBm against the
       other bench's code.
     - Minor
     - The fine step of R41 removes the step error. The range bench
       judges the model at the codes that the logic chose in the bench's
       own run, printed beside the model's own search.
     - model_agreement_db (range bench)

7. Review of the revised plan and the return-loss variant
=========================================================

The revised budgets and the return-loss variant were reviewed by reading
the specification and the plan alone, with the budgets recomputed. The
findings are listed in the table below. No limit was eased. The variant is
not built yet, so its findings stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R43
     - A VSS end labelled as a pin and joined by the level above only
       moves R30's return out of the extraction. TAP2 moves 0.93 dB and
       TAP1 0.26 dB for each ohm between the chain's end and the
       detectors' sources.
     - Serious
     - The chain's end is strapped inside the core to one star point that
       carries the M1 and M2 sources, the replica MIMs and the guard
       rings, with the one VSS pin on it. The divider bench reads no
       shared return between the chain and the sources.
     - divider rows of signoff/core.toml (each tap against its own unit's
       M1 source)
   * - R44
     - VB charges about 40 pF in the variant, so unit 0's first strobe
       could come before the detector current has settled at ss_cold.
     - Serious
     - Open with the variant.
     - signoff/pending (habrad_vswr)
   * - R45
     - At the largest LSB the budget gives 7.8 mV, and 1.9 mV of decision
       noise puts 0.15 to 0.38 % of units over 8 mV.
     - Serious
     - LSB 4.88 mV at worst (R32) and 0.866 to 0.885 mV a decision
       (R31). Nine votes would take the variant to 182 clocks, over its
       15 us.
     - as R31 and R32; signoff/pending (variant_votes)
   * - R46
     - A return-loss window of 0 to 20 dB with forward power up to
       +12 dBm leaves the reflected reading outside the band common to
       every corner.
     - Serious
     - Open with the variant: 0 to 14 dB with forward power from -2 to
       +6 dBm.
     - signoff/pending (habrad_vswr)
   * - R47
     - The variant's sampled cal row would add about 130 core-minutes to
       CI.
     - Serious
     - Open with the variant: its samples are a make target.
     - signoff/pending (habrad_vswr)
   * - R48
     - The variant's supply adds up to about 0.675 mA, 3.6 % under
       0.7 mA.
     - Minor
     - Open with the variant: a target of 0.60 mA.
     - signoff/pending (habrad_vswr)
   * - R49
     - An isolation limit of 3 mV is a leak of -41 dB, which alone gives
       0.8 dB of error at 20 dB return loss.
     - Minor
     - Open with the variant: 0.3 mV, carrier on against off.
     - signoff/pending (habrad_vswr)

8. Found in the clean-clone CI run of f988d5a
=============================================

The first clean-clone CI run with every configuration on the core's
resistance extraction (commit f988d5a) missed four items of
signoff/habrad.toml, which this table lists with their fixes. That commit
and the next one were lost with their machine before they landed, and
their figures are quoted from the failure notes written at the time. The
fixes are in commit a92ba38, and section 1 of the README gives the CI run
of b85be42.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - flatness_db read 1.57 to 1.80 dB against 1.5 dB. The coupled
       gates were contacted at one end, which left 195 ohm between the
       coupling capacitor and each gate on the extraction.
     - Serious
     - Each coupled finger is contacted at both ends
       (doc/failures/coupled_gate_contacted_at_one_end.rst).
     - flatness_db
   * - C2
     - decision_noise_mv read 1.0016 mV at ss_cold against 1.0 mV.
     - Serious
     - Nine strobes on each of the last two bits
       (doc/failures/decision_noise_on_resistance_extraction.rst).
     - decision_noise_mv; logic bench
   * - C3
     - settle_ns read 378 ns at tt, on the change onto unit 0 past its
       full scale, where the output sits at the rail.
     - Minor
     - The row judges the two changes from the top, as it describes;
       the change onto the top is printed and listed
       (doc/failures/settle_onto_the_rail.rst).
     - settle_ns; signoff/pending (settle_to_top)
   * - C4
     - The range bench and the model check ran past their 60 and 30
       minutes at every corner, with the records of ``make mismatch``
       and ``make noise`` running beside CI, so range_db and
       model_agreement_db were not measured.
     - Serious
     - Their time-outs are 120 and 60 minutes. The CI time is open
       against the 30 minutes it aims at.
     - signoff/pending (ci_time)

9. Found in the clean-clone CI run of 2efb8df
=============================================

The clean-clone CI run of 2efb8df, the first with the 1:10 branch
mirrors, missed one item of signoff/habrad.toml. The table below lists it
with its fix, which is in commit b85be42.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C5
     - detect_slope was not measured at ss_cold, because the detect bench
       ran past its 30 minutes there with ``make mismatch``, ``make
       noise`` and ``make crossings`` running beside CI. tt took 24
       minutes in the same run.
     - Minor
     - The detect bench's time-out is 60 minutes, as in
       signoff/crossings.toml. detect_slope is now read from the range
       bench's own sweep, and the detect bench runs only in ``make
       crossings``. The CI time is open against the 30 minutes it aims
       at.
     - detect_slope; signoff/pending (ci_time)

10. Found in the noise record of 438ace9
========================================

``make noise NOISE_JOBS=8`` on 438ace9, with the machine to itself, ran
the cal bench with seeded noise sources on 40 samples of draw 2 at tt and
ss_cold and was stopped at ff_hot once the cause below was clear. The
table lists what it found, with its fix, which is in commit 6ed218a.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C6
     - The worst trimmed error was 7.63 mV at tt and 6.49 mV at ss_cold,
       against 3.00 and 3.09 mV on the same samples without noise. Unit 0
       of sample 20003 ended two codes off, because one strobe decided
       the trial of bit 3, 5.58 mV above the threshold, as below it. The
       first four bits were decided by one strobe with 1.95 to 2.06 mV of
       noise, and a wrong decision on any bit leaves the unit about as far
       from the threshold as its trial.
     - Serious
     - The first four bits are decided by a majority of three strobes
       (1.41 mV at tt), and the calibration takes 116 clocks
       (11.55 us). On the same 40 samples at tt with the same noise the
       worst unit reads 5.16 mV, and no unit moved by more than one code
       (doc/failures/decision_noise_on_early_bits.rst).
     - noise bench (early_decision_noise_mv, printed); logic bench;
       cal_time_us; ``make noise`` (doc/noise.rst, bbdb7e6: 5.16, 4.42
       and 4.08 mV at worst at tt, ss_cold and ff_hot)

11. Found in the project's CI run of 4422d38
============================================

The project's CI run of 4422d38 failed in the lock check of every
configuration. The table below lists the cause with its fix, which is in
commit e3a9ef7.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C7
     - signoff/habrad.limits.toml no longer matched the shared lock, which
       reads detect_slope_tt and detect_slope from the range bench's
       slope_db_per_db and model_agreement_db from its agreement_db. The
       clean-clone runs before it had no shared lock beside them, so
       their lock checks were not applicable and passed nothing.
     - Serious
     - The lock is copied again. The range bench prints the slope and
       judges the model on its own sweep at the codes that the logic
       chose, and the detect and model_check benches leave
       signoff/habrad.toml. The clean-clone run of the landing is made
       beside the shared lock, so that its lock checks run.
     - lock check of ``signoff run``; detect_slope, model_agreement_db,
       model_agreement_low_lsb

12. Found in a run outside the project on 1dd3a07
=================================================

A run of the kit's rules on a clean checkout of 1dd3a07, outside the
project's CI, reported one rule that signoff's DRC does not check. The
table below lists it with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C8
     - licon.15 (npc encloses a poly contact by 0.1 um) failed six times,
       at the end contacts of the termination's three tap bands, where
       the nitride cut ended 0.065 um past the licon column.
     - Serious
     - The nitride cut of each contact band is drawn from its licon
       array grown by 0.1 um
       (doc/failures/layout_band_contact_npc_enclosure.rst).
     - tests/test_layout.py
