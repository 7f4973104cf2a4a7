Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the specification and the plan
and nothing else. Every finding below was worked through by hand against the plan, and the plan carries
each fix. No limit of the specification was eased. A second reading of the plan and the specification
later added the cases S1 to S6, which nobody simulated when they were raised.

The last column names the test or run that covers the finding. Where that test is not built yet, it
says so, and the finding's row stands in ``signoff/pending`` until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A detector with one pulse edge cannot tell a level held on a rising ramp from one held on a
       falling ramp. At T1 = 350 ps (2.0 GHz) detector R fires at T1 itself, and FB lands 200 ps late
       for half of all tree delays.
     - high
     - freeze latches CKI at each freeze as SLOPE_R and SLOPE_F, and each detector fires only on the
       crossing opposite to its SLOPE (``sel`` input of the detector).
     - Loop run at 150 ps (SLOPE_R = 1). Not built yet: ``alignment_any_skew`` in the model,
       ``make sweep-skew`` at T1 = 0.3 T and 0.7 T, correction bench with both slopes.
   * - R2
     - Freezing C2 and C3 themselves unbalances their integrators. The servo moves the running
       mid-level by VCM − V(held), 25 mV (25 ps) at T1 = 150 ps, beyond the trim range for half of
       all skews.
     - high
     - The integrating capacitors are never switched. Each of the four nodes drives its own
       track-and-hold, the two running ones never open, and the servo senses only the integrating
       capacitors.
     - Built in ``spice/domsaw_core.sp`` and ``spice/hold.sp``. Not built yet: the hold bench
       frozen at T1 = 30, 150, 220 and 350 ps for 200 cycles at ss and ff.
   * - R3
     - A re-armed hold starts away from its node. After a 100 ps step the held capacitor rejoins up
       to 150 mV away, and a 20-period servo leaves 20 to 56 ps at the next freeze.
     - high
     - A relock re-tracks for 20 input cycles (five servo time constants of at most 4 periods)
       before the escape check and ARM.
     - Logic bench: ``tree_step_100ps_*`` at every corner's fit, ``forced_relock`` and
       ``half_period`` time BYP to ARM (80 input cycles). Not built yet: the transistor loop's
       relock after the tree step (``model_agreement``).
   * - R4
     - One trim code moves the edge the wrong way on the other ramp. A code found at a 150 ps tree
       makes a 350 ps tree's edge 20 ps later instead of earlier.
     - high
     - The DAC polarity is the code's sign exclusive-ORed with SLOPE (``spice/hold_trim.sp``).
     - Loop run with the codes applied at the freeze. Not built yet: acquisitions at 150 and 350 ps
       with one code, model ``alignment_any_skew``.
   * - R5
     - The windows with no crossing leave 20 to 50 ps for good. At T1 = 480 ps the mux passes
       CLK_IN and FB stays 20 ps early, under the relock threshold.
     - high
     - Replica latency legs in the CLK_IN paths of the mux, an escape check in bypass with a
       40 ps window, and an offset delay of about T/4 ahead of outbuf.
     - Replica legs made by replica detectors, four offset steps and NEAR are built; the loop bench
       makes the escape check from its own bypass measurement. Correction bench at T1 = 480 ps and
       T/2 ± 10 ps with both slopes (``no_runt_correction``). Not built yet: the escape check in the
       logic and ``make sweep-skew``.
   * - R6
     - ACTIVE opened on the 500 MHz grid lets a stray pulse set D1 before the freeze, and CLKOUT
       stops.
     - high
     - freeze opens ACTIVE at FRZ_R and closes it on FB edges one period after the later freeze.
       D1 and D2 are cleared while ARM is low.
     - Loop run; logic bench case ``half_period`` (T1 = T/2 − 10 ps, a 20 ps tree step and a
       relock at T/2 + 10 ps, then a step of T/2). Not built yet: correction bench with 5 mV
       between C1 and C3 before the freeze.
   * - R7
     - Input duty error breaks the triangle: at 55 % a first-order servo settles at a rail, and at
       45 % the crossing error grows with T1 to 50 ps.
     - high
     - dcc gives the integrators a 50 % clock. Each node has a servo with integral action and a
       range of at least 10 % of the band current. TRIM_F covers (1 − 2D)T.
     - Integrator bench at 45, 50 and 55 % duty (``mid_error_mv``, ``linearity_pct``). Model bench
       ``duty_follows`` over input duty of 45 to 55 % and skews across the period, with the planted
       fault ``dcc_load``. Not built yet: a loop at 45 % duty as a make target.
   * - R8
     - Integrator current noise wanders over the restoring time, not half a period, and the detector
       noise integrated only to 1 GHz reads √10 low. The jitter sum was 3.2 ps against 2.5 ps.
     - high
     - Servo time constant of at most 4 periods and degenerated current sources. The model adds the
       current noise over the real restoring time and folds the detector's full-band noise.
     - Model unit test of white current noise against the closed form of a first-order restoring loop
       (``tests/test_model_noise.py``); model bench ``random_jitter`` at every corner, which the
       wander misses (``signoff/pending``).
   * - R9
     - Hold leakage of a switch that passes the integrating current is 0.5 to 1.4 nA a fin at
       125 °C, far above budget.
     - high
     - Track-and-hold with a T-switch whose middle node a unity-gain buffer holds at the held level
       after the freeze, high-threshold devices at twice the minimum length, 0.4 nA on 64 fF.
     - Built in ``spice/hold.sp``. Hold bench at every corner (``hold_drift``, 6.28 ps at ff).
   * - R10
     - CI time did not close: 255 to 274 CPU-minutes against 240, and a loop bench near 25 minutes a
       corner.
     - high
     - The loop runs from preset band, trim and sawtooth voltages with no trim search on
       transistors. CI prints each bench's time. A 20-cycle pilot is timed first.
     - Loop bench times in the CI log (871 s at tt, over the 12 minutes of the plan); the timing of
       the first runs is recorded in Design failures.
   * - R11
     - LOCK waited for the trim, 72 input cycles against 32.
     - high
     - LOCK after three clean samples with no dependence on the trim.
     - Logic bench: every relock case times LOCK from the first CKL cycle whose FB edges all lie
       within 15 ps (28 to 32 input cycles).
   * - R12
     - A phase step of the forwarded clock leaves runts on OUT for about 28 cycles.
     - high
     - Two trips in a row (TRIP2) switch the mux to bypass within two cycles in lock mode.
     - TRIP2 fallback is built in ``spice/correction.sp``. ``no_runt_loop`` in the loop run. Not
       built yet: the input-step make target.
   * - R13
     - The band plan missed 1.6 GHz at ff, where I/C reaches 2.1 to 2.3 × of tt.
     - medium
     - Eight bands spaced 1.25 × over a nominal 0.6 to 4.3 GHz.
     - Built in ``spice/integrator.sp``. Integrator bench (``band_low``, ``band_high``,
       ``band_overlap``) and ``doc/tuning_curves.png``.
   * - R14
     - A stopped forwarded clock stops the logic with LOCK high and hangs the register port.
     - medium
     - clkdet asserts CLK_LOST after 2 ns without a CKP edge.
     - Built in ``spice/clkdet.sp``. Logic bench case ``clock_stop_200ns`` (LOCK low, BYP high and
       STATUS 15 while CLK_LOST, a new start-up after). Not built yet: the clkdet bench at ss.
   * - R15
     - A threshold delay biased from the band current scales with the period.
     - medium
     - The phase comparator's threshold is a fixed delay, 25 to 40 ps at every corner.
     - Phasecomp bench at 1.6, 2.0 and 2.4 GHz (``relock_trigger``).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A detector offset of 16 ps (3σ of a 16-fin pair) is trimmed on one ramp. After the tree
       steps by 200 ps the held level lies on the other ramp, the offset changes sign in time while
       the trim keeps its direction, and the skew is 32 ps.
     - high
     - Split each trim into a voltage-offset code that ignores SLOPE and a latency code that follows
       it, and calibrate both before the first LOCK.
     - The split codes are built in ``spice/hold_trim.sp`` (hold bench: ``trim_step_ps``,
       ``frozen_write_ok``). Not run yet: a relock across T/2 with detector mismatch, listed as
       ``relock_half_period``.
   * - S2
     - A trim search step of 32 codes moves the edge by 64 ps, TRIP2 forces bypass within two cycles
       and the search reads the bypass skew.
     - high
     - Mask TRIP2 from ARM until the tree has flushed and, at start-up, until the trim search has
       ended. Search in single-LSB steps from code 0.
     - The loop bench holds the flags clear until the tree has flushed. Logic bench ``startup_*``:
       TRIPEN stays low from ARM to the end of the walk.
   * - S3
     - At 2.4 GHz and 45 % duty, one offset delay of 125 ps moves one freeze clear of a switching
       edge and the other to 23 ps from the next one.
     - high
     - Two switchable steps of about 75 ps, with the escape check repeated after each.
     - Four steps of 43.1 to 54.7 ps over corners (outbuf bench: ``step1_ps`` to ``step4_ps``,
       ``free_position_ok``).
   * - S4
     - Changing the offset select at an arbitrary phase puts a runt on the running leaf clock.
     - medium
     - Change the select only while both clocks are low, and stretch the low time when delay is
       removed.
     - Each step changes its select only while both of its clocks are low and suppresses the next
       direct pulse when it is removed (outbuf bench, 8 phases, adding and removing up to four steps:
       narrowest pulse 48.7 to 49.4 % of the period at every corner).
   * - S5
     - Nothing tells the logic that an FB edge lies near an integrator switching edge, so the
       escape check has no input.
     - high
     - A NEAR output comparing each FB edge with both CKI edges, with its own window of at least
       40 ps.
     - NEAR is built in ``spice/phasecomp.sp`` (phasecomp bench: the four window sides at 1.6, 2.0
       and 2.4 GHz). The loop bench's escape check reads NEAR in bypass, adding one step at a time.
   * - S6
     - With a 1,000 ps tree at 2.4 GHz the first aligned edge reaches the leaf 3.9 cycles after the
       first freeze, before the mux, offset and glitch-free switching are counted.
     - high
     - Hand over to OUT at the first detector pulses, keeping the fallback for a missed crossing,
       and sweep the tree delay up to 1,000 ps.
     - The handover takes the first OUT edge after D1 (correction bench: ``handover_cycles``,
       ``handover_min_pulse_pct``). ``make long-tree`` runs the loop with a 1,000 ps tree; its count is
       in the README.

Review of the first transistor loop
-----------------------------------

The first loop on transistors (locked at tt and ff) was reviewed by reading its netlists, the loop bench
and the lock waveforms of a clean-clone CI run at tt, ss and ff. The plan was then read once more by a
reviewer who had only the specification and the plan, which added P1 to P6.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ss the lock run started with C1's mid-level at 214 mV against a settled 336 mV, and the
       servo rang for about 20 cycles, so the rising hold froze on a moving triangle and the skew
       went from 6 to 52 to 29 ps.
     - high
     - The loop starts from a settled state of its own deck, and the servo settles to 1 mV within
       8 periods with at most 10 % overshoot at every corner and band.
     - Loop bench: one run from a single operating point, whose bypass phase goes on a cycle at a
       time (at most 8) until the mid-levels move under 0.5 mV a cycle, printed as
       ``bypass_midlevel_step_mv`` and, at the freeze, ``midlevel_step_mv``; the trimmed acquisition
       starts from the state that the untrimmed one left. Integrator bench:
       ``overshoot_pct`` and ``settle_periods``. The servo is not met after three recorded attempts
       (Design failures): a rebuilt servo made the whole core's triangles collapse, a lower zero
       left the mid-levels off, and a softer pair with the zero at a tenth of crossover met the kick
       at three corners but raised the supply jitter past 10 ps at ff. The product keeps the first
       servo, and ``servo_step`` stays in ``signoff/pending``.
   * - L2
     - The skew figure was taken while the loop still settled (at ff the rising skew climbed from
       3.8 to 10.5 ps over the 16 cycles counted as locked).
     - high
     - The skew is the worst edge of the last 8 cycles once the mean moved under 1 ps over 8 cycles,
       and an unsettled run prints ``locked = 0`` with its figures.
     - Loop bench (``skew_drift_ps``); ``tests/test_measure.py`` on a drifting and a settled record.
   * - L3
     - When H3 froze, its 21 fF left C3, and C3's swing grew from 135 to 193 mV at ss. The node's
       servo and the running node of the same integrator then re-settled.
     - high
     - Each integrating node sees the same load whether its hold tracks or holds.
     - Hold bench, ``c4_shift_ps``.
   * - L4
     - The untrimmed residual was 20 to 72 ps against 15 ps, because the comparator's latency was
       not in the replica legs.
     - high
     - The CLK_IN legs are made by replica detectors that compare the running triangles with a sample
       taken at each clock edge, so they carry the switching, hold and comparator delays.
     - Correction bench (``replica_mismatch_ps``); loop bench (``skew_untrimmed_ps``).
   * - L5
     - The trim step was 1.9 to 5.3 ps a code against 2 ps.
     - medium
     - The step is at most 2 ps at every corner and band.
     - Hold bench (``trim_step_ps``); loop bench (``trim_step_rise_ps``, ``trim_step_fall_ps``).
   * - L6
     - The phase comparator's threshold was 20 kΩ × 1 fF plus gates, 26 to 62 ps over corners.
     - high
     - A resistor drives MOS gate capacitance in both the clock and data paths, so the gate delays
       cancel and the passive spread is not multiplied by a capacitor's.
     - Phasecomp bench (``trip_ps``, ``trip_min_ps`` at 1.6, 2.0 and 2.4 GHz).
   * - L7
     - ff_cold had no operating point.
     - high
     - The duty-cycle corrector's ramp node and the idle hold buffer's nodes had no DC path at
       −40 °C; each has a bleed. The whole core's decks shunt every node with 10 GΩ for the
       operating point.
     - Start-up bench (supply ramp at every corner); loop at ff_cold; integrator and supply benches
       at ff_cold, whose decks carry the same shunt.
   * - L8
     - The loop bench calibrates in Python.
     - medium
     - The logic owns band search, escape check and trim calibration, and acts in the loop through
       d_cosim.
     - domsaw_ctrl (``rtl/``) owns them and is proven around the model's core by the logic bench.
       Not built yet: the logic in the transistor loop. The loop bench still computes band and
       codes itself, in one ngspice run that stops at each decision and goes on with new pin
       values. It is listed under ``logic`` in ``signoff/pending``.
   * - L9
     - The loop bench held no model and took the OSDI path as a constant.
     - low
     - Deck helpers in ``model/deck.py``, measurements in ``model/measure.py``, one script a block
       bench under ``benches/``, the loop in ``model/run.py``. The OSDI path and the corner models
       come from ``PDK_ROOT``.
     - Read at the next review.
   * - P1
     - With a 1,000 ps tree the leaf aligned 4.36 cycles after the freeze at 2.4 GHz and 3.7 at
       2.0 GHz when the handover waited for both detectors.
     - high
     - Alignment is counted from the freezing FB edge and the handover takes the first OUT edge
       after D1.
     - ``make long-tree`` (tt, 1,000 ps tree), recorded in the README; model bench
       ``alignment_any_skew`` over skews and trees of 0 to 1,000 ps at 2.0 GHz, also printed at
       1.6 and 2.4 GHz and at 45 and 55 % duty. The model counts 5 cycles past a tree of about 700 ps
       (``signoff/pending``).
   * - P2
     - The handover could merge a low pulse of T/2 − t1.
     - high
     - Where the merged pulse would be under 40 % of the period, the first OUT pulse after the switch
       is suppressed.
     - Correction bench (``handover_min_pulse_pct``).
   * - P3
     - NEAR ignored the falling trim, and two 75 ps steps left no free position at 2.4 GHz.
     - high
     - First fixed by extending the falling window on the side that ``lead`` selected. That left no
       free position (K6), so the extension and ``lead`` are gone: the logic adds a fine step where
       the falling crossing goes missing after the trim, and four fine steps serve.
     - Phasecomp bench (the four window sides); outbuf bench (``free_position_ok`` with 60 ps
       windows); model bench alignment sweep at 1.6 and 2.4 GHz and 45 and 55 % duty, which counts
       the points that find no free position or miss a crossing. Logic bench
       ``trough_1.6GHz_45`` and the ``duty_*`` cases at 1.6 GHz.
   * - P4
     - No acquisition on the opposite ramp exists for some skews, so an uncorrected offset makes a
       relock across T/2 land 20 ps off.
     - high
     - An auto-zero freezes both holds of a detector at one instant before ARM and steps the offset
       code until FIRED flips.
     - Hold bench; logic bench ``offset_3sigma_r`` and ``offset_3sigma_f`` (the auto-zero on
       FIRED) and ``half_period``. Not run yet: the relock across T/2 with a 3σ detector offset on
       transistors.
   * - P5
     - 63 latency codes of at most 2 ps reach 52 ps against 85 ps needed.
     - medium
     - Latency codes of 8 bits signed.
     - Hold bench (``latency_range_ps``); model bench, the codes of the alignment sweep at 2.4 GHz
       and 45 % duty.
   * - P6
     - A duty step after start-up makes the loop relock forever.
     - medium
     - A relock that still shows SIGN beyond the window on the same edge reruns the latency
       calibration.
     - Logic bench ``duty_step_50_to_45``: a step to 45 % duty in lock and two forced relocks; the
       second relock reruns the walk under LOCK, and RELOCKS stays at 2.

Review of the corners
---------------------

The loop on transistors at tt, ss, ff and ff_cold was reviewed by reading the changed netlists, the loop
bench and the waveforms of a clean-clone CI run, and the revised plan was read once more by a reviewer
who had only the specification and the plan (K8 to K12). A held-out loop run of the review gave K13.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - At ss, −40 °C and 0.665 V with passives +20 % CKI settled at 40 % duty, no band covered
       2.0 GHz, the supply jitter was 18.3 ps and the duty error under mismatch 8.6 %.
     - high
     - Corner ss_cold in the locked limits. Band steps of about 1.3 (band 7 covers 2.4 GHz at
       ss_cold), the phase comparator's threshold resistor at 64 kΩ, the frozen holds' share of
       supply ripple matched on the integrating and vcm capacitors, a 48-fin detector pair.
     - Every row at ss_cold in ``signoff run``.
   * - K2
     - FIRED_R and FIRED_F stay inside the core, so the auto-zero has no readout.
     - high
     - FIRED_R and FIRED_F are core outputs. While AZ is high the freeze block freezes holds 1 and 3
       (and 4 and 2) on one FB edge that finds hold 3 tracking, and holds both SLOPE bits at 1, so
       the direction that fires is known.
     - Auto-zero bench (``benches/autozero.py``) at tt with each detector pair offset by 3σ through
       DELVTRAND, the offset code walked one LSB a cycle until FIRED flips; the loop bench takes its
       offset codes from the same walk at every corner. The codes found without mismatch are not
       yet zero (``autozero_offset``). Logic bench ``offset_3sigma_r`` and ``offset_3sigma_f``:
       domsaw_ctrl's walk on FIRED_R and FIRED_F takes up a 3σ offset within 1.5 LSB.
   * - K3
     - A code computed from one step and one skew is not a calibration.
     - high
     - The logic's walk on SIGN, one LSB at a time, is the calibration.
     - Model bench: the logic's walk on SIGN run on the model's core at every corner, whose codes
       the transistor loop will start from. Not built yet: the loop with the logic acting
       (``logic``, ``model_codes``).
   * - K4
     - A skew ringing with the servo passed the settling rule (−6.4, +6.4, +1.7 ps).
     - medium
     - Settled also needs the last 8 cycles to span less than 2 ps. The loop run goes on, two cycles
       at a time, until its skew has settled, for at most 16 more cycles.
     - ``tests/test_measure.py`` and ``tests/test_run.py`` on a ringing record; loop bench
       (``skew_span_ps``, ``settle_cycles``).
   * - K5
     - The duty row under mismatch was met by the draw: the same seeds read 2.78 and 4.51 %.
     - high
     - Each offset is drawn from the seed and the device's path.
     - ``tests/test_mismatch.py`` reorders devices and cells; duty bench at ss and ss_cold.
   * - K6
     - NEAR's windows cover most of the period and NEAR sets after each release of the clear.
     - high
     - NEAR's flops sample CKI through a short and a long chain at each edge, and a window is where
       the two samples differ; the falling window's fixed extension and LEAD are gone. The clear
       holds the NEAR flops low, so only samples taken after its release set NEAR.
     - Phasecomp bench: the four window sides at 1.6, 2.0 and 2.4 GHz, ``near_after_clear`` and
       ``near_stale`` at every corner; the sides meet 40 to 60 ps at tt only (``near_windows``).
       The loop bench's escape check reads NEAR. Logic bench ``escape_*`` (NEAR after the
       position's FB edges) and ``trough_1.6GHz_45`` (NEAR on the crossings in lock).
   * - K7
     - Dead corner files named a machine path.
     - low
     - Removed. Every header, the sizing tables' included, is written from the locked limits with the
       models under ``PDK_ROOT``, and the development decks take theirs from ``benches/blocks/run.py``.
     - ``tests/test_deck.py``, ``tests/test_blocks.py``.
   * - K8
     - The logic's walk in the loop has no time budget.
     - high
     - Steps after three agreeing samples, a run that counts as settled only with the refinement
       finished, a timed pilot.
     - Model bench: the fitted static latency and the calibration's codes at every corner. Logic
       bench ``startup_*``: domsaw_ctrl's codes against the model's sequence at every corner's fit.
       Not built yet: the codes against the walk's end on transistors (``logic``, ``model_codes``).
   * - K9
     - At ss_cold no band search could succeed and the supply split was not redone.
     - high
     - Bands re-spaced as in K1. CKI is within 0.2 % of 50 % at ss_cold once settled. The supply
       jitter was split again by rippling one block's supply at a time (Design failures, Supply
       jitter at ss and ss_cold).
     - Integrator bench (``cover_low_ghz``, ``cover_high_ghz``, ``overlap_pct``, ``mid_error_mv`` at
       45, 50 and 55 % duty) and supply bench at ss_cold.
   * - K10
     - The trough case after a trim is missed at 1.6 GHz and 45 % duty.
     - high
     - FIRED cleared after each step; NEAR watches PR and PF while ARM is high.
     - Phasecomp bench: the PR and PF windows and a PR walked toward a CKI edge by 2 ps a cycle
       (``near_walk_early_ps``, ``near_walk_late_ps``). Logic bench ``trough_1.6GHz_45``: the walk
       loses the crossing, steps back, adds an offset step and relocks.
   * - K11
     - The fine offset steps have no lower bound.
     - medium
     - Each step ramps a node from copies of the reference current to a threshold near the
       reference's own gate levels, 43.1 to 54.7 ps over the corners. The loop bench's escape
       check adds steps one at a time on NEAR; the wrap by removal is in its order of counts.
     - Outbuf bench at every corner in CI (``step1_ps`` to ``step4_ps``, free-position margin with
       60 ps windows); ``tests/test_run.py`` for the order of counts. Logic bench ``escape_*`` at
       1.6 and 2.4 GHz and 45 and 55 % duty, from the tree whose escape check is blocked at the most
       counts; steps change one at a time and BAND[5:3] reads the count.
   * - K12
     - A worst-of-20 duty figure still rests on the draw.
     - medium
     - The design target is the mean plus three standard deviations of the 20 per-seed errors, at
       most 3 % at ss and ss_cold, printed beside the row.
     - Duty bench (``target_pct``); unmet at ss (``duty_target``).
   * - K13
     - Nothing corrects a slow drift in lock.
     - high
     - Background tracking of the latency codes in lock.
     - Model bench ``relock_interval`` with the tracking and without it; the model's sequence
       (``tests/test_model_sequence.py``) tracks a relock's few LSB out in lock. Logic bench
       ``drift_in_lock``: 8 ps of crossing latency over 16,000 input cycles, tracked with no relock,
       the code then held with one-LSB probes only.
   * - K14
     - The latency walk ends where the SIGN flops decide, 17 to 27 ps ahead of CLK_IN at ss, past 15 ps.
     - high
     - SIGN from arbiters that race CKP against FBP, deciding at equal arrival.
     - Phasecomp bench ``sign_reversal``; the loop bench walks its codes on SIGN.
   * - K15
     - OUT moved 12.8 ps at ss over a settled ripple period; the bench doubled half a period.
     - high
     - Not fixed after three attempts; each band-current filter met it but moved the loop at ss.
     - Supply bench; ``supply_jitter`` pending.
   * - K16
     - LOCK at start-up waited for the walk's end, long after alignment.
     - low
     - LOCK rises during the walk on three clean samples; TRIP2 stays masked until the walk ends.
     - Logic bench: every start-up case times LOCK from alignment.
