.. ==============================================================================
.. design_review.rst    review findings of the plan and their cover
.. ==============================================================================

LAVA-TRELLIS design review
==========================

1. Findings on the plan
-----------------------

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each finding below was shown with a failing case worked by hand or with a short numpy run
on the technique's example channel. The table gives the case, its severity, the fix taken into
the plan and the test or run that covers it. A run marked *pending* belongs to a part that is
not built yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed tail mirror against loads that scale with rscale puts the CTLE output at 0.26 V at
       ss_hot and 0.44 V at ff_cold, so the pair or tail leaves saturation.
     - high
     - Replica-R bias holds every common mode within 25 mV; the ladder midpoint sits at vdd/2.
     - ``ctle`` bench prints ``vcm_out`` and ``vds_min``; ``lane`` prints ``vcm_ctle_out_v``,
       ``vcm_hold_v`` and ``vcm_ladder_v``.
   * - R2
     - Trimming every comparator at a zero reference misses the outer thresholds by 17 to 39 mV
       because the reference pair compresses.
     - high
     - Each comparator is trimmed at its own threshold through the cal bus.
     - ``offset`` bench at every corner (five seeds, trimmed thresholds through the track
       switch); the model and lane benches take the named seed's thresholds from the same
       search.
   * - R3
     - Calibrating against a live line trims a common offset of 0.6 to 1 LSB into every
       comparator, and the model knew no CTLE offset.
     - high
     - Far end idles during calibration, the CTLE has its own trim, the model characterises it.
     - ``logic`` bench: the comparator and CTLE searches with the far end idle, at the named
       seed; ``model`` characterises the CTLE output at every trim code and prints
       ``ctle_offset_mv`` and ``ctle_residual_mv``.
   * - R4
     - Self-synchronised PRBS7 on a closed raw eye converges to wrong taps and 46 errors in 712
       bits.
     - high
     - Correlation at all 127 lags, LMS against the aligned free-running sequence.
     - ``tests/test_training.py`` (closed-eye alignment case); ``logic`` bench closed-eye case
       (12.6% of raw sign decisions wrong, taps 48, 32, 16, 16, no decoded error).
   * - R5
     - About 200 simulated UI leave fewer than 127 compared bits after flight, pipeline and window.
     - medium
     - At least 300 UI, only aligned and compared bits counted, an early stop fails.
     - ``lane`` prints ``bits_simulated`` and ``prbs_bits``; ``tests/test_spice.py`` fails a short
       transient.
   * - R6
     - Folding the whole track window stacks stale samples on the sampling phase and turns the
       eye from +1.02 to -0.85 of the DC level.
     - high
     - Fold only the last UI of each track window, for model and transistors alike.
     - ``model/eye.py`` and its unit test on a synthetic tracked waveform with a stale value
       planted in the first UI; ``lane`` prints ``eye_height_error_pct`` and
       ``eye_width_error_pct`` at every corner.
   * - R7
     - Forcing the other trims to full scale kicks comparator j by -6k where mission gives
       (8-2j)k, a trim error of 8 to 15 mV.
     - medium
     - Own-threshold calibration in the mission pattern, on whole loaded slices.
     - ``offset`` bench at every corner (five seeds, trimmed thresholds through the track
       switch); the model and lane benches take the named seed's thresholds from the same
       search.
   * - R8
     - A decoder at B = 64, P = 16, F = 25 runs 52.5 steps per cycle, 45,000 to 70,000 cells.
     - high
     - Modulo metrics with widths from the Python decoder, B from one engine's synthesis.
     - ``tests/test_decoder.py`` (modulo against unbounded metrics); ``decoder`` bench (RTL
       against Python on 200,192 symbols); ``make cells`` (B = 128, 271,830 cells, over budget).
   * - R9
     - A layout fault that reruns the flow puts two flows in series past the CI time.
     - high
     - Flow runs once in the build; the fault damages the routed database only.
     - CI prints its time per stage; the flow runs once before ``signoff run`` and the layout
       fault reruns only the finishing step (clean-clone CI runs of 4a54eca and 1be176e).
   * - R10
     - With the LSB set from h0 to h3 alone, a pre-cursor of 0.10 h0 raises the BER estimate from
       1e-20 to 2e-8.
     - medium
     - Whole pulse response and trimmed offsets in the model; free-intercept extrapolation.
     - ``model`` estimates on the whole pulse at every phase (one pre-cursor and 14
       post-cursors) with the named seed's trimmed thresholds; ``tests/test_ber.py`` checks the
       free-intercept fit against an exact Gaussian case.

2. Cases from a second reading
------------------------------

A second reading of the plan found three more cases. The first is fixed in the lane, and the
other two in the offset and model benches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 28 19

   * - Id
     - Case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model chose the ladder span per corner, which no on-chip logic can know, so a chip
       would run at a setting never signed off.
     - high
     - One span value, the register default, at every corner. Training does not change it.
     - ``lane`` at every corner runs the default span (``SPAN`` in the lane bench).
   * - S2
     - Trimmed offset measured on the calibration path hides a threshold error of about 10 mV
       that appears in mission when the two pairs' common modes differ.
     - high
     - After trimming, measure every threshold through the track switch with the input at the
       corner's CTLE output common mode, and give those offsets to the model.
     - ``offset`` bench at every corner (five seeds, trimmed thresholds through the track
       switch); the model and lane benches take the named seed's thresholds from the same
       search.
   * - S3
     - A Gaussian fit from inflated noise cannot see an error floor from quantisation, offset and
       residual ISI at the stated noise.
     - medium
     - At each phase also decode long random data at the stated noise and search the worst
       noise-free pattern; an error in either rejects the phase.
     - ``model`` bench at every corner; ``tests/test_ber.py`` rejects a phase on a pattern
       error that the Gaussian fit cannot see.

3. Review of the first lane
---------------------------

The first lane at tt was rerun as sign-off runs it, and its waveforms were read together with a
4 ns front-end run that saved slice 0's thermometer and code nodes. A further reading worked the
parts still to be built against the budgets. The table gives each finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 28 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The encoder drives its 8 fF route with a time constant near 100 ps, so the first rank
       captures the previous conversion (70 of 72 wrong code bits).
     - high
     - Encoder output stages for the route, edge at most 20 ps at ss_hot. Retiming is measured
       with the real slice, route and retimer, never with ideal code sources.
     - ``slice_timing`` bench, rows ``first_rank_setup`` and ``first_rank_hold`` at every
       corner; ``lane`` at tt.
   * - T2
     - The lane transient costs 7.9 CPU-seconds a bit (12,061 points at 190 ms), 38 minutes an
       attempt.
     - high
     - Fewer devices where nothing switches, shorter characterisation, no load removed.
     - ``lane`` prints ``lane_cpu_s_per_bit`` and ``cpu_s``; the README gives them.
   * - T3
     - Two tracking slices put the CTLE output pole near 6 GHz at ss_hot, so peaking falls to
       3.4 dB.
     - medium
     - Output pole above 10 GHz at ss_hot with the real load.
     - ``ctle`` bench prints the output pole and ``peaking_db`` at every corner.
   * - T4
     - Each decision kicks both hold nodes down by about 115 mV in common mode.
     - medium
     - Thresholds measured through the track switch in the mission pattern; the held values'
       linear-fit residual printed at every corner.
     - ``model`` prints ``held_residual_mv`` at every corner (20 taps on the 72-symbol pulse-fit
       run) and ``lane`` the 24-tap residual of its own 288-symbol run.
   * - T5
     - The CPU budgets sat below the measured rates, about 250 CPU-minutes of benches in all.
     - high
     - Budgets set from measured rates, every long bench prints its CPU time.
     - CI prints wall time and CPU-minutes per stage.
   * - T6
     - A 50,000-cell logic makes the flow the longest step of CI.
     - high
     - 35,000-cell budget from one engine's synthesis, an engine hardened above 25,000.
     - ``make cells`` prints one stage, the decoder and lane_logic (about 280,000 cells, open);
       the flow with 43 hardened units runs in CI (clean-clone CI run of 4a54eca, 1,879 s, and
       of 1be176e, 2,292 s).
   * - T7
     - With B = 128 a 300 UI lane decodes no bits at 54 of 128 divider start phases.
     - medium
     - The RTL decodes every decision with full context, wherever the block grid falls.
     - ``lane`` decodes with the RTL and prints ``rtl_bits``; unit test of the padded decoding
       at B = 64 and 128 (212 decisions from 256 codes).
   * - T8
     - Alignment by window energy is a near tie and put the main cursor in h1.
     - medium
     - h0 at the lag of the largest single correlation; window energy only for the clear-peak
       test.
     - Unit test with a pre-cursor window that out-weighs the main-cursor window; ``logic``
       bench checks that the main cursor lands in h0; ``model`` prints the pre-cursor and the
       tail beyond h3 as fractions of h0 at both ends of the phase range.

4. Review of the model and corners
----------------------------------

The landing with the lane error-free at three corners was read as netlists, RTL and bench code,
and its figures were checked against a fresh CI run and against checks made outside the
project. The table gives each finding with its cover. Rows U1 and U5 belong to the logic's flow,
which does not yet run in CI, and their open parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 28 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - lane_logic came to 280,487 cells against 35,000, the decoder 271,830 of them, and one
       pipeline stage of 5,894 instances still had 7 routing violations after 43 minutes of
       detailed routing.
     - high
     - One repeated decoder unit of at most 8,000 cells is hardened as a macro and its 43
       copies are placed by the same flow script; at most 40,000 cells in the top.
     - ``make cells`` at commit 6a9f70c: 11,561 cells a unit against 8,000, 15,199 in the top
       and 512,322 in all (design notes, section 4.6). ``make flow`` outside CI on the RTL of
       commit ec86a76 routes the unit with 0 violations and positive slack at both corners in
       583 s (design notes, section 4.8). The top with its 43 units routes and times in CI
       (clean-clone CI runs of 4a54eca and 1be176e). *pending*: the unit's budget (``signoff/pending``:
       ``logic_size_budget``).
   * - U2
     - CI took 83 minutes and 416 CPU-minutes on 8 cores, about 300 of them in threshold
       searches of 88 conversions at 6 to 8 CPU-s, so the flow would push CI past 110 minutes.
     - high
     - Each search starts from a predicted bracket in a deck without the logic behind the
       latches' first gates; bench budgets of 22, 6 and 13 CPU-minutes a corner add up to CI's
       200 CPU-minutes with the flow.
     - Each search prints its conversions and CPU seconds (``threshold_conversions``,
       ``thresholds_cpu_s``; the offset bench per seed), design notes 6.11 to 6.13 compare the
       new searches with the old at every corner, and CI prints each stage's wall time and
       CPU-minutes. With one training a corner (design notes, section 3.12, since withdrawn
       under V6) the clean-clone CI run of 9dece84 took 44 minutes and 221.3 CPU-minutes. The
       budgets are still missed
       and stand in ``signoff/pending`` (``threshold_cpu_budget``, ``ci_budget`` and the bench
       budgets).
   * - U3
     - With three bits of ISI removed the eye stays open over 0.97 to 0.98 UI on model and
       transistors alike, so the width row holds whatever the front end does.
     - medium
     - The binding eye rows compare the plain eye, all ISI left in; the ISI-removed eye is a
       watch figure.
     - ``lane`` prints ``eye_height_error_pct`` and ``eye_width_error_pct`` of the plain eye
       at every corner, and the ``eye_isi_removed_*`` watch figures;
       ``tests/test_eye.py`` works a plain eye by hand; ``doc/figures/eyes_tt.png``.
   * - U4
     - The Gaussian-tail estimate was 1.7 times low one decade and 2.3 times low two decades
       below its last fitted point.
     - medium
     - The phase range is judged with the estimate multiplied by 10, and the ratio to a direct
       count at a countable noise is printed beside it.
     - ``model`` prints ``phase_range_ui`` judged with the allowance,
       ``phase_range_without_allowance_ui`` and ``count_ratio_first``, ``_nominal`` and
       ``_last`` at every corner; ``tests/test_ber.py`` checks the count against a slicer with
       a Gaussian tail in closed form; ``doc/figures/bathtub.png``.
   * - U5
     - A layout fault patched into the flow's build step either leaves the routed database as it
       was or reruns the whole flow, and a read-back of the router's report misses damage made
       after it.
     - high
     - The flow ends in a short finishing step that makes the final database; the fault patches
       that step alone, and the flow bench counts violations and times the final database.
     - ``flow/finish.tcl`` is the finishing step and ``benches/flow.py`` the read-back, with
       ``tests/test_flow_reports.py`` on its report readers. The layout fault
       ``finish_hold_buffers`` patches the finishing step, its copy reruns that step alone on
       the routed database that the flow left, and ``hold_slack_fast`` caught it at -62.9 ps
       in the clean-clone CI run of 4a54eca and at -63.3 ps in that of 1be176e, where the
       flow ran inside CI (design notes, sections 4.17 and 4.19).
   * - U6
     - A pipeline-stage macro must hold the deepest survivor wait of all 43 positions, about
       1,900 flip-flops a copy, and had 1,072 pins.
     - high
     - Whole-block units with their own codes, survivors and traceback, about 200 pins, metrics
       of at most 16 bits from a bound over a saturated tap format.
     - ``decoder`` bench at the new format, 0 mismatches in 200,192 model symbols
       (``signoff sim`` on commit 3016722 and in CI); the model bench's phase range at tt,
       0.625 UI at the new format (commit 3016722) and at the old (CI run of 5c61bd3), and
       0.625 / 0.6875 / 0.6875 UI at three corners in the CI run of 915ab26, design notes,
       section 4.5. The unit misses its cell budget (``logic_size_budget``).
   * - U7
     - The README said that CI meets 45 minutes and 200 CPU-minutes; it met neither.
     - low
     - The README states the measured CI time and what it misses.
     - README, section 2, gives the CI run's time by stage against the plan's budgets.
   * - U8
     - The datasheet gave no input coupling or common mode, no comparator trim reach and no
       conditions for the comparator's resolve time.
     - medium
     - Each stated beside its figures.
     - Datasheet, sections 3, 6 and 7, and the README.

5. Review of the decoder that routes
------------------------------------

The landings after the model and corners, which closed the decoder unit through the flow but
left lane_logic's top short of its first detailed-routing pass, were read as RTL, flow scripts,
bench code and design notes, and a fresh CI run was made. The top had broadcast 162 nets to 43
units across a 510 um die and gathered 1,419 outputs to the middle. The plan now chains the
units. The table gives each finding with its cover. Rows V2, V3 and V5 belong to the routed top,
which runs in CI, and V7 to the comparator, and their open parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 28 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A chain that passes the bundle on unchanged makes every unit repeat unit 0's choice one
       cycle later, so all 43 copies take block 0 and decoder_match fails from symbol 128. A
       free-running phase counter fails too, because unit n sees block k at cycle 4k + n.
     - high
     - The token carries the block's index modulo 43, counted from 0 at every rise of enable
       and decremented at each hop, and the unit that sees 0 takes the block. The first-block
       flag travels with it.
     - ``decoder`` bench: ``blocks_first_round`` and ``blocks_after_toggle`` (own rows, at
       least 43) beside ``mismatches`` and ``symbols``, 43 and 43 with 0 mismatches in 200,192
       symbols in the CI run of 66d4a9e, where the lane made 0 errors in 212 RTL-decoded bits
       at every corner; ``tests/test_decoder_chain.py`` in
       Icarus (two rounds, enable dropped after 23 blocks, the first-block flag, decisions after
       the toggle from equal metrics), which fails with the token passed on unchanged;
       ``tests/test_rtl_decoder.py`` on the block count.
   * - V2
     - The unit's abstract blocks M1 to M5 over its whole outline, so an edge pin pressed
       against a neighbour cannot be reached, and clock and reset buffers in a solid array lie
       194 um from a free row, beyond the legaliser's 60 um.
     - high
     - A channel between neighbours, each chain pin facing its partner at the same height, and
       clock and reset reachable from a channel.
     - The unit's pins (section 4.10 of the design notes) face their partners across a channel,
       and ``flow/macro_placement.tcl`` leaves 6.48 um channels with 4.32 um of rows in each.
       Runs T22, T23, T25 and T26 of design notes sections 4.12 and 4.14 (by hand) routed the
       top with 0 violations in the router's own count, and so did the flow inside the
       clean-clone CI runs of 4a54eca and 1be176e, with setup and hold met at both corners.
   * - V3
     - At each turn of a serpentine about 195 nets climb one unit's height outside the array,
       and the chain's ends lie about 389 um apart.
     - low
     - A strip at each row end, and two rows of 22 and 21 units with one turn, unit 42 beside
       unit 0.
     - ``flow/macro_placement.tcl``: rows of 22 and 21 units, the upper row mirrored left to
       right, a 21.6 um strip at the east turn, and lane_logic beside unit 0 and unit 42
       (``doc/figures/layout.png``, routed layout of the clean-clone CI run of 1be176e, where
       the flow met every flow row, as in that of 4a54eca).
   * - V4
     - The unit alone took 9.7 minutes and 41 CPU-minutes, and the top's detailed routing scales
       to about 26 minutes and 96 CPU-minutes before its repair and reports. Every chained input
       was padded for hold against the unit's own tree, because its minimum input delay was 0.
     - medium
     - The flow is budgeted at 30 minutes and 100 CPU-minutes on 8 cores, set again from its
       first whole run, and uses every core. The unit's minimum input delay is the neighbour's
       smallest clock-to-output delay.
     - ``flow/flow.sh unit`` (``make flow-unit``) on the chained unit, run C2 of design notes
       section 4.10: 449 s and 35.5 CPU-minutes on 8 threads, 0 routing violations, slack
       +43.5 / +32.3 ps setup / hold at slow and +315.2 / +7.8 ps at fast on the extracted
       layout, with 476 hold buffers against 2,292 at a minimum input delay of 0. The inputs
       are still padded at the slow corner, where the unit's own tree is slower than the fast
       figure that the minimum input delay holds. The unit with register exchange, run C3 of
       section 4.14 on a 54 um square, took 689 s and 30.2 CPU-minutes on 4 threads beside
       another run, with +38.6 / +37.1 ps at slow and +311.1 / +1.9 ps at fast, the same as the
       unit in the clean-clone CI run of 4a54eca. The flow's first whole run in CI took 1,879 s
       and 185.0 CPU-minutes. *pending*: the flow's aim (``signoff/pending``: ``flow_time``).
   * - V5
     - A CI run holds 24 threshold sessions, and the floor of about 43 conversions saves only
       25 to 60 CPU-minutes, so the 200 CPU-minute aim could not come from the search.
     - low
     - The aim for 2 cores is 170 CPU-minutes, with the offset bench and the flow as the other
       sources.
     - CI's stage timer and the benches' CPU figures (README, section 2). The clean-clone CI
       run of 4a54eca, with the flow inside it, took 4,288 s and 401.8 CPU-minutes on 8 cores,
       185.0 of them in the flow and 83 to 98 CPU-minutes in the offset benches, and that of
       1be176e, on a slower machine, 5,090 s and 466.3 CPU-minutes, 213.4 of them in the flow
       and 104 CPU-minutes in the three offset benches. *pending*:
       ``ci_budget``, the bench budgets and ``flow_time``.
   * - V6
     - The lane and model benches of a corner shared one training through a keyed store in
       ``build/shared``, so a figure of the model bench came from a run of the lane bench.
     - high
     - The store is withdrawn, and each bench characterises and trains for itself. The model
       bench is budgeted at 10 CPU-minutes a corner with its own training.
     - The clean-clone CI run of 66d4a9e, whose lane and model benches each print their own
       front-end, threshold and training steps at every corner (model bench 554 / 527 /
       732 CPU-s with its training at tt / ss_hot / ff_cold, README, section 2); no code
       names ``build/shared``. *pending*: the model bench at ff_cold above its budget
       (``model_cpu_budget``).
   * - V7
     - At ss_hot the comparator's trim reaches about 44 mV with wire = 1 and 25 mV with
       wire = 2, against a worst raw offset of 40.5 mV over 140 comparators (2.7 sigma), while
       a population of lanes needs about 4.5 sigma, near 68 mV.
     - medium
     - A gated switch on each side of the trim, with capacitors scaled for a step near 3 mV,
       after the specification's remaining parts are built.
     - *pending*: ``make margins`` at ss_hot with wire = 2 (``signoff/pending``: the wire2
       rows).

6. Review of the routed logic
-----------------------------

The landings after the chain (the chained units, benches that share nothing, register
exchange, half-cycle crossings at the chain's ends, the delayed LMS step, and the top routed
by hand) were read as RTL, SDC, flow scripts, bench code and design notes, and a clean clone's
CI and ``make flow`` were run. The flow stayed out of CI because it missed its own time
budget. The table gives each finding with its cover. Rows W3 and W4 were found on a revision
with half-cycle hops between all units, which was withdrawn before it was built. Commits
4a54eca, 53b6ca2 and 80bd820, named below by their runs, were made on a machine that was
shut down before they landed; their work landed as 4eaff6a, and the clean-clone CI run of
1be176e (4eaff6a with its BER-against-SNR table regenerated) repeats their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 28 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The deserializer launches word16 on clk1, and the assembler took it on both edges of
       clk_logic, whose falling-edge half sees the clock 0.81 ns after its source edge at the
       fast corner and 1.58 ns at the slow one. A part between the corners samples on the
       word's change, while the constraints, which counted word16's delays from the
       registers' mean arrival, showed positive slack at both corners.
     - high
     - word16 is taken on clk1 in registers beside the ports, on a branch of its own, and the
       96-bit pair formed there holds for 2 ns. ``word`` takes it on the edge that loaded it,
       bounded by ``set_max_delay 0`` and ``set_min_delay -2000`` with both latencies
       counted. word16's input delays count from clk1 at the port, 110 and 40 ps, the own
       rows ``word_delay_max`` and ``word_delay_min`` of the ``word_timing`` bench. The
       reset exceptions name the first reset synchroniser alone.
     - The flow bench's ``word_crossing_*`` figures, the worst crossing paths at both corners:
       +969 / +748 ps setup / hold at slow and +529 / +1,312 ps at fast on run T28 by hand
       (design notes, section 4.15), and +967.6 / +747.8 ps and +527.7 / +1,311.4 ps in the
       clean-clone CI run of 4a54eca, and the same figures as 80bd820's, +967.2 / +749.4 ps and
       +527.2 / +1,314.0 ps, in that of 1be176e. The ``word_timing`` bench's rows at every
       corner in CI; the ``logic``, ``reset`` and ``decoder`` benches and the lane at every
       corner on this RTL in those runs (0 errors in 212 RTL-decoded bits).
   * - W2
     - The route row's report would be older than the stock flow's later databases on every
       clean run, and newer still in the layout fault's copy, so an age check against them
       would stop the bench on every run.
     - high
     - The report must be newer than the global router's database that the detailed router
       read, and the finishing step records which routed database it read, with its size and
       SHA-256 and those of the report, the router's log and the final database.
     - ``tests/test_flow_reports.py``: a real router report of 256 markers, a report older than
       the global router's database, a record of another run, a missing report and a garbled
       line, each of which must fail; the finishing step rerun twice on one routed database
       gave identical records (design notes, section 4.16); ``route_violations`` in the
       CI runs of 4a54eca and 1be176e and in the layout fault's copy.
   * - W3
     - After half-cycle hops an ECO that removes the hold buffers would remove almost none,
       so the example layout fault would move no row.
     - high
     - None needed, because the hops stay rising-edge with the top's hold repair. The slip is
       shown to move its row on the database that CI builds before it is planted.
     - The layout fault ``finish_hold_buffers`` removes the top's 2,476 hold buffers and moved
       hold slack to -62.0 ps at the fast corner on run T28 by hand (design notes, section
       4.17); caught in the CI run of 4a54eca at -62.9 ps and in that of 1be176e at -63.3 ps.
   * - W4
     - A falling-edge capture of unit 42's bus after a falling-edge rank would share its edge
       on branches about 540 ps apart at the slow corner and miss hold on all 33 bits.
     - low
     - None needed, because the hops were withdrawn and unit 42's bus leaves a rising-edge
       register.
     - The decoder's crossings at the chain's ends, unchanged since run T26 (design notes,
       section 4.14), and the flow rows in CI.
   * - W5
     - The flow's own budget of 30 minutes and 100 CPU-minutes kept the routed logic out of
       CI, although CI with the flow fits the 100 minutes allowed a landing.
     - medium
     - ``make ci`` runs the flow on every core between the unit tests and ``signoff run``,
       and the flow's aim stays a pending own row.
     - The clean-clone CI run of 4a54eca, whose stage timer gives the flow 1,879 s and 185.0
       CPU-minutes and CI as a whole 4,288 s and 401.8 CPU-minutes, that of 80bd820,
       1,841 s and 179.4 for the flow and 4,440 s and 417.3 for CI, and that of 1be176e on a
       slower machine, 2,292 s and 213.4 for the flow and 5,090 s and 466.3 for CI;
       ``flow_time`` in ``signoff/pending`` holds the flow's aim.
   * - W6
     - The plan took the top's hold buffers for the cause of its 20 minutes of detailed
       routing. A trial without them, and one with the unit's M4 obstruction pulled back from
       its pins, left the first pass as long.
     - medium
     - Where the passes spend their time is found before anything is changed for it.
     - Run T27 by hand, sampled by a debugger: 85 to 86% of both whole-die passes is the
       workers' set-up and 41 to 43% lies inside the units, which route nothing there (design
       notes, section 4.18). One attempt at it, the top's routing capped at M5, took the
       two passes from 8.4 and 8.9 to 6.9 and 7.6 minutes with every flow row met (run T29 by
       hand). It is in the flow since 53b6ca2 (landed as 4eaff6a), and in the CI run of
       80bd820 the detailed routing took 1,087 s and 132.3 CPU-minutes against 1,142 s and
       141.5 with every flow row met (1,223 s and 150.4 in the CI run of 1be176e on a slower
       machine, with the same violation counts after every pass). *pending*: ``flow_time``.
