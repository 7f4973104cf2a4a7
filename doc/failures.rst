Design failures
===============

Each entry is a failure met while the loop was built, with its cause and the fix. Figures name
the run that showed them. Schematic means a block bench in ngspice on the transistor netlist.

Corners
-------

No band covered 2.0 GHz at ss_cold
   At ss, −40 °C and 0.665 V with passives +20 % the integrator's highest band reached only 1.98 GHz
   (integrator bench, transistors). The self-biased reference runs in weak inversion, so its current is
   nearly proportional to absolute temperature and falls to 0.54 of its ss value at −40 °C, on top of
   the passives' 1.44. Fix: band steps of about 1.3 (9:7, 12:7 and 26:9 in the three band stages) in
   place of 1.25, so band 7 carries 1.34 times its former current. The bands now cover 0.33 to
   2.89 GHz at ss_cold and 1.10 to 8.13 GHz at ff, with at least 27 % overlap.

CKI not settled in the phase comparator bench at ss_cold
   The bench's 20-cycle settling run from a supply ramp ended with CKI at 40 % duty. From the ramp the
   corrector's control node slews from vdd on its 150 fF, so CKI starts toggling only 7.3 ns after the
   ramp at ss_cold (3.7 ns at tt) and is within 0.1 % of 50 % by 10.3 ns (``make block DECK=dcc_tb``).
   Fix: the settling run lasts 32 cycles. The capacitor reset of the product is far longer.

Output flop powered up set at ss_cold
   The correction bench found no OUT edge after its set pulse, because at ss_cold srflop powered up
   with OUT high. Fix: the bench clears the flop before it sets it.

Phase comparator threshold at ss_cold
   With 72 kΩ the threshold read 42.5 ps at ss_cold and 46 ps at 1.6 and 2.4 GHz. Fix: 64 kΩ, which
   reads 40.0 ps at ss_cold and 27.5 ps at ff (phasecomp bench).

Servos slow to recover from the reset
   Started from a reset, the integrators' mid-levels swing by 250 mV and take 35 cycles at tt and 50 at
   ss_cold to settle (development run of the loop bench's integrator deck for 80 periods), because the
   band mirrors start when the reset falls and the servo, at 15 % of the band current, slews. The loop
   bench took its presets and the band from a 24-period run of that kind, so it read swings of 158
   to 337 mV where the settled swings are 104 to 191 mV, and it picked the wrong band. Fix: the loop,
   supply, duty, hold and integrator benches start the integrators from the servos' operating point
   (clocks at mid-supply) and the corrector's settled state, and pick the band from one probe of 12
   cycles with 2 ps steps. Not fixed in the circuit (``startup`` in ``signoff/pending``).

Freeze at the triangle's turn at ss
   At ss the escape check found the feedback edges 43 ps from the CKI edges and added no offset step,
   but the hold froze 37 ps after the feedback edge, 6 ps before the triangle's turn, so detector R
   fired once and OUT stopped (development run of ``model/run.py loop --corner ss``). Fix: the loop
   bench measures the hold's freeze latency in a short run of the receiver and the freeze block
   (26 to 43 ps over the corners) and adds it to the feedback edge before the escape check.

Servo ringing after every freeze (fourth attempt at the servo step)
   At ss_cold the mid-levels rang for about 8 cycles after each freeze (±5 mV, a damping ratio near
   0.13), so the calibration read 2.70 and 2.06 ps a code where the codes moved the skew by 1.39 and
   0.74 ps, and the trimmed relock settled at 19.2 ps (loop bench on commit 0edddc1). The servo's zero
   was at 5.6e8 rad/s against a crossover near 1.7e9 rad/s, with the ripple filters' poles at 3.3e9
   and 4.2e9 rad/s, about 20° of margin. Fix: 15 kΩ and 240 fF in the zero, which halves the
   crossover and puts the zero at 2.8e8 rad/s, about 50° of margin by hand. A 9 mV kick of C1 now
   overshoots by 16 % at tt and 27 % at ss_cold and settles in 6 and 7 periods (integrator bench's
   step run), where the first servo undershot by 87 % and rang. 12 kΩ and 300 fF, or 20 kΩ and 150 fF,
   read 25 % and 54 % at ss_cold (development runs of the same deck). The price is a slow closed-loop
   pole near the zero, so at ss the trimmed relock still drifted 2.5 ps over its last 8 cycles after
   12 ns. Fix: the loop run goes on until its skew has settled, for at most 16 more cycles.

Duty under mismatch at ss and ss_cold
   Drawn by the device's path, the same 20 seeds read 3.30 % at ss and 4.50 % at ss_cold on the
   previous detector (design target, the mean plus three standard deviations, 5.38 and 6.99 %). Runs
   with the offsets on one group of devices at a time showed the input pair and its mirror load
   (four fifths of the pair's own offset) as the main terms; the pulse generator and flop add under
   0.05 points. Three attempts: resistive loads and a 64-fin pair read 2.51 % (target 3.80 %) at
   ss_cold; a 128-fin pair with a larger second stage met the target (2.62 % at ss, 2.57 % at ss_cold)
   but broke the correction stage, whose replica detectors hold their sample on 2 fF, which the larger
   gate kicked (the stop case never returned to the CLK_IN leg, the replica mismatch grew to 7.3 ps);
   a 48-fin pair with 5.3 kΩ loads reads 2.05 % at ss and 1.75 % at ss_cold with targets of 3.14 and
   2.82 %. The resistive loads first collapsed the gain at ss, because the 6-fin select switches
   dropped 0.1 V and pushed the pair into triode; 12-fin switches fixed that. Not fixed: the target
   at ss (``duty_target``).

Held levels sampled off the replayed cycle
   The duty bench replays one recorded cycle of the triangles with its drift taken out, but took the
   held levels from the raw record, so at ss_cold, where the mid-level still moved 11 mV a cycle, the
   two differed by the drift and the duty error without mismatch read 1.94 points. Fix: the held
   levels come from the same closed cycle (0.07 points).

Hold drift read from the reference's recovery
   With the 64-fin pair the hold bench's 8 ns drift run read 11.6 ps at ss. The freezes kick vbn by a
   few millivolts and the reference recovers with a time constant near 1.5 ns, which the pair couples
   into the held level, and the bench multiplied that settling slope by 1,000 cycles. Fix: the slope
   comes from the last 2.5 ns of a 20 ns run, and the run fails if vbn still moves by more than 20 µV
   over that window.

Supply jitter at ss and ss_cold
   The supply bench read 13.56 ps at ss. Rippling one block's supply at a time showed that the frozen
   holds' trim DACs, whose down plates sit at vdd, put about 31 % of the ripple on the held level
   (7.8 ps at ss, 9.4 ps at ss_cold), while the triangles and vcm followed ground. The first band
   mirror's drain followed vdd, so the band current and the mid-level moved with the ripple, and the
   corrector's ramp current follows vdd through its bias resistor. Fix: 20 fF of each 64 fF integrating
   capacitor and 0.31 pF of the 1 pF on vcm go to vdd, so that the triangles and the held levels
   move together, and a 24-fin cascode holds the first mirror's drain near 0.16 V (the band-stage-1
   mirror became lvt for its headroom). The bench then reads 5.28, 6.84, 6.25, 8.29 and 2.92 ps at
   tt, ss, ss_cold, ff and ff_cold (with the servo of the fourth attempt). Tried and not kept: a
   beta multiplier of the corrector's own (the term fell only from 6.9 to 5.3 ps at ss, the earlier
   CKI edges had hidden part of the plate term, and the whole core then had no operating point at
   tt); an 8-fin cascode (the band currents fell 5 to 15 %); a 32-fin cascode (one deck found no
   operating point); a gate filter in the corrector (no CKI edge 14.4 ns after the ramp at ss_cold);
   a cascode on the sink mirror's feed (the sink to source ratio fell from 1.35 to 1.20); an RC filter
   on the restoring inverter (7.73 to 7.62 ps only).

Supply jitter read over half a ripple period
   The supply bench took twice the largest OUT edge deviation in the first half ripple period after the
   ripple started, as if the second half mirrored the first. Read over the whole second ripple period,
   once the receivers and servos have built their response, it gives 12.83 ps at ss (4.93, 5.02, 8.69
   and 2.97 ps at tt, ss_cold, ff and ff_cold; the CI run on 918413c). With the receiver and corrector
   on a clean supply OUT still moved 13.14 ps at ss: vbn follows the ripple by 1.9 mV peak-to-peak, the
   band current by 2.6 %, and at 50 MHz the servos let C1's mid-level swing about ±4 mV about vcm,
   against the held level, which follows the supply by 30 %. CKI's own 8.9 ps partly offsets that term.
   Not fixed. First attempt: the band mirror's gate took vbn through 250 kΩ and 40 fF (16 MHz). The
   supply bench then read 3.42, 4.97, 6.69, 6.96 and 2.17 ps at tt, ss, ss_cold, ff and ff_cold in the
   clean-clone CI run on 5664952, but the loop at ss moved: untrimmed skew 52.55 ps, skew after trim
   14.13 ps, alignment in 14 cycles against 4, with the mean skew still moving 1.4 ps over 8 cycles at
   the end (6.23 ps and 3 cycles before), while the model's fits of the crossing and replica latencies
   did not move. Second attempt: the same filter with 20 fF (32 MHz) read 3.08, 5.80, 6.09 and 7.40 ps
   at tt, ss, ss_cold and ff (``--corner`` runs), but the supply bench's clean run found no operating
   point at ff_cold (trouble at the receiver's first inverter); its loop runs were stopped unfinished.
   The filter is taken out; the cause of the loop's shift is not found. Tried on the way, on the supply
   bench alone: 1 MΩ with 50 fF and 250 kΩ with 200 fF (6.34 and 6.56 ps at ss, but the band current
   lagged vbn by 50 ns, and 20 ns after the start-up bench's reset C1 swung 19.5 mV at tt against 156
   mV); a switch across the resistor during reset (no operating point at ss_cold and ff_cold with any
   of four devices); 100 kΩ (no operating point at ss_cold); the corrector's bias resistor on a clean
   supply, which cut CKI's movement to 3.8 ps but read 17.18 ps at ss without the filter and 6.80 ps
   with it. Third attempt: each integrator's band mirror took its gate from its own copy of the
   reference (a 2-fin PMOS on vbp into a 2-fin diode, 1 pF on the diode, a pole near 18 MHz), with a
   copy nine times wider joined during the capacitor reset so that the node settles within 20 ns of the
   reference. The supply bench read 3.39, 5.07, 6.60, 7.01 and 2.16 ps at tt, ss, ss_cold, ff and
   ff_cold, and the integrator and hold benches at ss read as before; the loop at ss aligned in 14
   cycles against 4, with 14.01 ps after trim and 52.16 ps untrimmed (``--corner`` runs, made before
   the reset copy was added, which is off outside the reset). A probe with 500 fF in place of 50 fF on
   vbn in the reference read 3.64, 5.45, 6.25, 7.50 and 2.39 ps, and the loop at ss and ss_cold aligned
   in 3 cycles with 11.22 and 9.45 ps after trim (51.05 and 36.38 ps untrimmed), but the reference then
   took 40 to 110 ns to start after the supply ramp, against about 10 ns, and the model bench's outbuf
   fit at ss, which starts from the ramp, found no settled output edge. Each filter whose loop ran at
   ss moved its untrimmed skew by about 11 ps in the loop while the block benches did not move; the
   cause is not found. Not fixed; the filters are taken out.

Supply bench without an operating point at ff_cold
   With the 48-fin detector the supply bench's clean run found no operating point at ff_cold (trouble
   at ``fired_f``, the detector's bistable flag). Fix: the run carries the 10 GΩ shunt of the
   whole-core decks; at tt the figure did not move (5.28 ps).

No operating point at ff_cold
   The integrator deck found no operating point at −40 °C ("timestep too small", trouble at node
   ``clk_in``). Probing each block alone showed the duty-cycle corrector failing with its input low: the
   amplifier turns the starved ramp device off, so the ramp node had no DC path, and at −40 °C leakage
   no longer defined it. The tracking holds' idle buffer nodes (tail and mirror) floated in the same
   way. Fix: a 100 MΩ bleed on the ramp node (4 nA, under 0.1 % of the ramp current) and 1 GΩ bleeds on
   the idle buffer's nodes. A first try with a weak keeper on the ramp node moved the corrector's
   output duty to 44 %, because the keeper's current exceeded what the servo could absorb.

Whole-core operating point with the new blocks
   With the replica legs and the four offset steps in the core, gmin stepping found no operating
   point for the bypass deck (trouble at ``clkout``), even with every sawtooth and phase comparator
   node preset. Starting with ``uic`` parked every triangle at ground, also with the integrator reset
   held for the first nanosecond. Fix: the whole-core decks shunt every node with 10 GΩ, and the output
   buffer's nodes are preset from its own operating point at rest. The start-up bench shows the
   circuit starting from a supply ramp without the shunt.

Skew taken while still settling
   With the skew read as the worst edge of the last 8 cycles and the settling rule of 1 ps over
   8 cycles, the first loop's ff run (9.4 ps reported) moved by 1.57 ps over its last 8 cycles, so it
   did not count as locked. At ss the bypass run ended with the mid-levels moving 10.8 mV a cycle, and
   three settle runs of 8 cycles brought it to 0.27 mV (0.82, 1.33, 0.27 mV: the servo rang). The
   trimmed acquisition then settled at 21 ps (rise) and 17 ps (fall), because the trim step had been
   measured in the calibration run while the held level's integrator was still re-settling after the
   freeze (C1's mid-level moved 5 mV over 8 cycles after H3 froze).

Flops at ff_cold
   In the C2MOS flops of the phase comparator and the correction stage, the rvt keeper of 60 nm
   overpowered the stacked lvt slave at −40 °C, so q never rose above 0.28 V (phase comparator) and the
   mux never passed a clock (correction bench: CLKOUT stuck low in register bypass). Fix: the phase
   comparator's keeper is a clocked inverter, off while the slave is transparent. The correction
   stage's keepers are sram devices of 60 nm.

Hold capacitor leaving its node
   When H3 froze, its capacitor left C3 and C3's swing grew 49 %. Fix: each hold has a load twin (a
   copy of its outer and inner switches and a 20.9 fF capacitor) that connects exactly when the outer
   switch opens. The frozen holds swap hold and twin on every FB edge of their phase until the freeze,
   so the twin holds the node's voltage and the freeze moves no charge. The middle-node buffer has
   its own enable, driven only by the real freeze, because a buffer turned off before each swap
   pumped charge into the node.

Trim DAC glitch at every freeze
   A mid-scale DAC switched every plate at each freeze, and the plates' timing mismatch dipped the held
   level by 110 mV. Fix: separate rising and falling banks, of which only the code's bits move, one
   way. A code written while frozen now moves the level in either direction.

Phase comparator threshold on R × C
   The threshold was 20 kΩ × 1 fF plus gates, 26 to 62 ps over corners. Fix: a resistor drives MOS gate
   capacitance in the clock path, and each flop's data passes an identical cell with 1 kΩ, so the gate
   delays cancel and the passive spread is not multiplied by a capacitor's (1.1 to 1.2 times over
   corners). The NEAR window first sat 10 ps late, because the pulse start carried an exclusive-OR
   delay that the FB sampling path did not, and at 2.4 GHz one falling pulse of 2W + E outlasted half a
   period. Fix: FB passes a matching exclusive-OR, and the extension is a separate pulse.

Replica legs
   The first legs (a second duty-cycle corrector, a pulse generator and a flop) lacked the switching,
   hold and comparator delays, which explains most of the 55 to 72 ps untrimmed residual. Fix: each leg
   samples a running triangle at a clock edge and a replica detector fires where the triangle comes
   back through the sample. The sampled node needs a 1 GΩ bleed for an operating point. The legs need
   running triangles, so BYP selects a direct leg from CKP that does not.

Outbuf steps
   The mux's 2-fin NMOS stacks fell more slowly than the PMOS rose, 11 ps of rise-fall skew over four
   steps (3-fin stacks: 1.2 ps). A 1-fin select flop took 59 to 76 ps to switch the mux at ss (2-fin:
   31 to 44 ps). Each step's flops can power up with the direct path off, so CLKOUT starts up to
   5 periods after the clock arrives. The step spreads with the resistor, 41 to 64 ps over corners.

Integrator servo and start-up (rebuilt integrator, not in the product)
   Reset cut the band current at the first mirror, so the later mirror nodes sat at leakage levels and
   the cold deck with reset high had no operating point. Fix in the rebuilt integrator: the mirrors
   always run, and reset ties
   the two nodes together while a common-mode servo holds them at vcm. One sense device on each node
   rectified the triangles and left the common mode 17 mV low; two 500 kΩ resistors now average the
   nodes before a single device. After a supply ramp the cascode biases and the common-mode integral
   lagged and both nodes ran to the top rail; 200 fF on each fixed that but raised the step overshoot
   to 12 to 20 %.

Supply jitter
   The supply bench gives 12.5 ps at ss and 12.3 ps at ff against 10 ps, with the first holds. The
   detectors and flop add under 1 ps. The integrator's mid-level follows the 50 MHz ripple by about
   ±5 mV, because the source and sink currents move differently with the supply, and inbuf and dcc move
   the CKI edges by 8 ps peak-to-peak at ss. Not fixed. The split trim banks hold their falling plates
   at vdd while frozen, which couples more ripple into the held level.

Duty under mismatch
   The duty bench gives 4.96 points at ss against 3 (20 seeds, worst seed 9). The detector input pair
   gives 2.93 points and the first-stage load mirror 1.08. With signoff's netlist, whose device order
   sets the seeds' draws, the bench read 3.03 points. Fix: the input pair and its load grew from 12 to
   16 fins, which cut the spread over the seeds from 1.40 to 1.24 points; signoff's run reads 2.78
   points and ``benches/duty.py --corner ss`` 4.51 (5.05 before), so the row is met with little
   margin. The offset auto-zero, which the bench does not run, would cancel these static offsets.

Loop with the replica legs
   With the replica legs, the four offset steps and the first holds and integrators, the loop bench
   locked at tt (development run of ``model/run.py loop --corner tt``, transistors): untrimmed skew
   13.2 ps (rise) and 14.3 ps (fall), codes −3 and −4, skew after trim 7.67 ps with 0.42 ps of drift
   over the last 8 cycles, alignment in 4 cycles, 0.47 % leaf duty error, 48.9 % narrowest pulse and
   0.90 mW. It took 1,712 s on one thread against 20 minutes.

Triangles collapse in the whole core with the rebuilt integrator
   With the load-twin holds, the split trims and the rebuilt integrator servo (a common-mode servo on
   the averaged nodes, per-node integrals and band mirrors that always run), the whole-core bypass deck
   converged only after source stepping, and every triangle then fell to ground within about 1 ns,
   while the same integrators ran normally in the integrator deck. Starting the core from power-up
   (``uic``) also parked the triangles and stopped CKI. The same core with the first integrator ran
   normally (triangles 0.21 to 0.46 V, CLKOUT toggling from 2.5 ns), so the product keeps the first
   integrator, and the rebuilt servo (overshoot 12 to 20 %, settling 8 to 9 periods, band rows met)
   is not in the product. Cause not found.

Load swaps disturb the settle runs
   With the feedback driven through the tree in the settle runs, the frozen holds swap hold and load
   twin on every FB edge, and the first settle run (4 ns) ended with the mid-levels moving 10.3 mV a
   cycle at tt and 7.1 mV at ff_cold, against 3.0 and 2.1 mV at the end of the bypass run with FB low
   (development run of ``model/run.py loop`` on the last commit, stopped before the acquisition). The
   twins start from a stale level and each swap moves charge until they follow their node. Not fixed;
   the one-run loop bench drives FB through the tree from the step measurement on, so the swaps run
   for the whole bypass phase before the freeze.

Offset step measured across unsettled runs at ss
   The loop bench takes the offset step as the CLKOUT latency of the first settle run (one step in)
   less that of the first bypass run (no step). At ss the first bypass run ended with the mid-levels
   still moving 28 mV a cycle, so its latency was taken while the replica legs still moved, the step
   came out as 9.8 ps, and no count of steps cleared the 150 ps skew, so the run stopped before the
   acquisition. Fixed with the next entry: both latencies now come from one run, a few cycles apart.

Each loop deck paid for its own operating point
   The loop bench ran six whole-core decks a corner (bypass, three settle runs, calibration, lock), each
   with its own operating point by gmin stepping from the presets, and each re-simulating the
   acquisition. A 1 ns run of the bypass deck took 548 s, 498 s of it in the operating point
   (``rusage``: 968 iterations with the default sparse solver), and the bench took 2,332 to 2,778 s a
   corner. Fix: every deck uses the KLU solver (that operating point in 148 s, where the default solver
   took over 1,300 s with four decks running at once; the 1 ns transient the same within 1 µV), and
   the loop bench is one ngspice run in pipe mode that stops where the
   logic would act, takes new source values (``alter``) and goes on, so the core finds one operating
   point and the trimmed acquisition starts from the state the calibration left. The offset step is
   the change of CLKOUT's latency three cycles after the first step goes in, in the same run.

CLKOUT starts about 3 ns after the core's start
   From the preset operating point the mux passes no CLK_IN edge for the first 2.7 to 3.5 ns in bypass
   (the replica legs wait for their samples), so a latency read at 3 ns found no CLKOUT edge. Fix: the
   bench reads the direct latency once CLKOUT has risen four times a period apart, a cycle at a time.

Trim step read while the mid-levels ring
   At ss the calibration stepped both latency codes by +8 and read 1.69 and 1.58 ps a code, while the
   codes of −21 and −20 that it then wrote moved the skew by 2.05 and 2.18 ps a code and left −7.9 and
   −12.1 ps. Two later runs that stepped the codes by −8 read 1.53 and 1.51, then 2.43 and 1.92 ps a
   code (development runs of ``model/run.py loop --corner ss``, transistors). The reading moves by
   up to 60 % from run to run because the mid-levels still ring while its two short windows are
   read, so the sign of the step is not the cause. The bench now steps each code towards its
   correction, so the step is read on the plates that the code will use. Not fixed: the ringing
   (``servo_step``); the trimmed skew came to 6.65 ps at ss in the last run.

Offset step read too soon after the tree was connected
   With the step read over 3 cycles after the tree went in (in place of 4), the loop bench read the
   initial skew at ss as 143.2 ps and the step as 57.8 ps, chose no offset step where the 4-cycle
   reading chose two, and the trimmed acquisition at ss never handed over (skew 98 ps, TRIP2)
   (development run of ``model/run.py loop --corner ss``). The tree's connection disturbs the
   mid-levels for a few cycles. Fix: the step is read over 4 cycles again.

Long tree: the trimmed relock lands 50 ps off
   ``make long-tree`` (tt, 1,000 ps tree, loop code of commit 9210fe1) read the falling trim step as
   0.71 ps a code against about 2 ps on the 250 ps trees, wrote −21, and the trimmed relock settled at
   −27.9 ps (rise) and −36.0 ps (fall), so the loop never aligned. Cause not found; not fixed
   (``long_tree`` in ``signoff/pending``).

Integrator and supply benches without an operating point at ff_cold
   The integrator bench's sweep deck (trouble at ``clk_in``) and the supply bench's servo deck
   (trouble at ``vrst``) found no operating point at ff_cold, with either solver, so the band rows and
   the supply jitter had no figure there. Fix: both decks carry the 10 GΩ shunt of the whole-core
   decks; ff_cold then gave 0.817 to 4.611 GHz with 46.5 % overlap and 5.75 ps of supply jitter, and
   ss gave the figures it gave before. The start-up bench still owes the supply-ramp run that shows
   the circuit starting without the shunt (``startup`` in ``signoff/pending``).

Hold bench without an operating point at ff with KLU
   In the clean-clone run of ``.ci/run`` on commit 67e8df4 the hold bench's freezing-hold deck found no
   operating point at ff (trouble at ``fb``) with the KLU solver, so ``hold_drift`` had no figure
   there. Fix: that deck keeps the default solver; with signoff's header and netlist of that run the
   bench then read 6.28 ps at ff, the figure of the run before the solver changed.

Runt when ARM fell on the locked loop
   The first one-run bench disarmed straight after the calibration to acquire again with the codes.
   At ff and ss the mux left OUT as ARM fell and CLKOUT carried a 39 ps high pulse (7.8 % of the
   period), and at ss the second acquisition, armed 4 cycles after the disarm, never handed over
   (development runs of ``model/run.py loop``, transistors). Fix: the bench relocks as the plan
   does: register bypass first (the correction bench shows that switch runt-free), then the
   disarm with the codes written, 20 cycles for the holds to settle onto their nodes, the CLK_IN
   legs back for 4 cycles, and ARM.

Servo zero moved down (second attempt at the servo step)
   The first integrator's servo rings with a period of about 9 cycles at tt (mid-levels 366, 339,
   356, 346, 350 mV after the tree is connected in the loop run), which is why the loop's mid-levels
   still move 1.5 to 2.8 mV a cycle after 12 cycles in bypass. Scaling the servo's zero resistor and
   capacitor to 15 kΩ and 240 fF, 10 kΩ and 360 fF, or 20 kΩ and 180 fF with the gate filter's
   resistor halved (integrator bench at tt, one run each) left the mid-levels 14 to 48 mV from vcm at
   band 4 within the bench's window and read overshoots of 134 to 545 % at band 4 against 31 % for the
   first servo. Not kept; the servo step stays open.

Servo with a low zero and a softer pair (third attempt at the servo step)
   A linearised loop (pair and trim transconductance from DC sweeps at tt, 100 fF on the node, read
   from the kick's size) put the first servo's crossover near 1.7e9 rad/s with 20° of phase margin and
   predicted a kick undershoot of 52 to 68 %. The integrator bench agreed once its kick was read from
   two runs kicked opposite ways, whose half difference cancels the settling after the reset that they
   share: 57 % and 9 periods at tt. The single-run readings of 22 to 1,099 % and the mid-level of −55
   mV at 45 and 55 % duty were taken 6 to 10 periods after the reset, while the servo still rang from
   the start: the band mirrors start when the reset falls, the source before the sink, and both nodes
   rise about 90 mV within two periods. The runs at 45 and 55 % agreed within 0.4 mV, so the duty is
   not the cause; the static error (the pair's output conductance with sa below ma) is a few
   millivolts.

   The third servo had a 5 µA pair with 30 kΩ of degeneration (21 µS), 250 fF in the zero, 4 fF on sa
   and a 20 kΩ, 3 fF gate filter: crossover about 1.25e9 rad/s, the zero at a tenth of it, 66° of margin.
   The integrator bench (one run a corner, kick at the band in use at 2 GHz) read 8.5 % and 3 periods
   at tt, 6.4 % and 4 at ss, 11.9 % and 11 at ff and 8.6 % and 2 at ff_cold against 10 % and 8; the
   first servo read 57 % and 9 at tt, 34 % and 9 at ss and 43 % and 6 at ff (its ff_cold sweep lost a
   ramp). At ff the two runs already differed by 1.2 mV before the kick, as much as the undershoot
   being read, so that figure is uncertain; it stands as unmet. The price is the slow closed-loop pole
   near the zero (about 14 periods): 12 periods after the reset the mid-level is still 21 to 88 mV from
   vcm (worst at ss), against 13 mV for the first servo at tt, and the sweep's mid-levels drift by up
   to 125 mV as the bands step. A higher crossover (first pair, 20 kΩ and 150 fF, 3 fF, 10 kΩ and 2 fF)
   read 11.5 % and 6 periods with 13.6 mV at tt but 11.6 % ramp linearity against 5.6 %, and was not
   kept. With the crossover held near 2e9 rad/s by the clock ripple, a zero at a tenth of it cannot
   also give a slowest time constant of 4 periods; both need a crossover near 5e9 rad/s.

   In the whole core at tt (the loop deck run through its bypass phase and 20 cycles past the tree's
   connection) the ringing is gone: C2, knocked from 342 to 288 mV as the tree goes in, is back at 343
   mV the next cycle, where the first servo swung 292, 376, 344 and 352 mV. But C1 and C3 start 77 and
   113 mV below vcm from the presets, which a 24-period integrator run leaves unsettled, and climb with
   the slow pole: C1 is at 336 mV and still rising 1.2 mV a cycle 17 cycles after the tree went in,
   where the first servo was within 2 mV of vcm. The loop bench picks band 6 with this servo and band 3
   with the first, whose preset run read C1's swing while C1 drifted 50 mV a period. It locked at tt
   (``model/run.py loop --corner tt``, 2,001 s) with 7.52 ps after trim (0.31 ps of drift), 21.24 ps
   before, trim steps of 1.45 and 1.07 ps a code, alignment in 4 cycles, 1.02 mW and 1.88 % leaf duty
   error, against 10.13 ps, 21.38 ps, 2.40 and 2.21 ps, 4 cycles, 0.94 mW and 0.72 % in the clean-clone
   run of f28c1b2. The mid-levels moved 3.66 mV a cycle after 8 bypass cycles and 7.19 mV in the cycle
   before the trimmed freeze (2.30 and 6.36 mV then), so the settled start is no nearer. The start-up
   bench at tt still leaves C1 off after 20 ns (228.6 mV, 199.9 mV with the first servo).

   With this servo the supply bench read 8.86, 16.97, 13.92 and 6.63 ps at tt, ss, ff and ff_cold
   (``--corner`` runs) against 6.12, 11.38, 9.61 and 5.75 ps with the first servo in the clean-clone
   run of f28c1b2, so ``supply_jitter`` would fail at ff as well as at ss. By a hand estimate the lower
   zero leaves a loop gain of about 4 at 50 MHz against about 10, so the mid-level follows the ripple
   about twice as far. The hold bench read C4 shifts of 0.09 to 0.51 ps (1.01 ps at ss before). Not
   kept: the product keeps the first servo and the bench's single-run step test, because with the
   first servo the two-run bench's shorter sweep lost a ramp at ff_cold and gave no band figures there.

Loop and benches
----------------

Escape check on the direct leg
   The first loop run with the escape check reading NEAR held BYP high so that NEAR would sample
   the feedback edges. BYP selects the direct leg from CKP, which the acquisition never uses, so the
   offset step read 289.5 ps (loop bench at tt, development run) and NEAR judged a feedback position
   that ARM would not see. Fix: NEAR samples the FB edges while ARM is low and the crossing pulses
   while it is high, and the escape check runs with the mux on its CLK_IN legs. The next run at tt
   read a step of 44.5 ps, NEAR set at no step and clear at one, as the plan's arithmetic asks, and
   locked with 6.71 ps of skew.

Phase comparator bench past its time-out
   In the clean-clone CI run on 1612dd8 the phase comparator bench at ff_cold had not finished
   after the configuration's 6 minutes, so relock_trigger had no value there and the planted
   threshold fault could not be judged. The bench takes 275 to 349 s on a loaded machine since the
   NEAR windows are searched at three frequencies, and loop runs of an earlier CI run were still
   going beside it. Fix: a 12-minute time-out in the configuration; the bench's own time stays
   listed against the plan's 2 minutes. Not yet run in CI.

Duty bench on sign-off's netlist
   In the clean-clone CI runs on 5d42892 and 6039056 the duty bench stopped at ss and ss_cold with
   "device Nan appears twice in srflop", so both duty rows failed, while the development runs on the
   project's own netlist passed. Sign-off's netlist writes a cell out again inside every cell that
   uses it, so srflop appeared twice. Fix: a cell written more than once must hold the same devices
   each time and gets one draw for all its copies (``tests/test_mismatch.py``). On the netlist of
   the CI run at ss the bench read 2.05 % with a design target of 3.14 %, as the development run.

Loop operating point
   The whole core gave no DC operating point: gmin and source stepping both failed, first with
   singular internal nodes of MOS devices whose drain and source were one net (the pulse generator's
   MOS capacitor, the freeze block's dummy gates), then with NaN from the phase comparator's dynamic
   nodes. Starting with ``uic``, or from a supply ramp, let the integrators' band mirrors run away
   and park the triangles at ground, a state the servo cannot leave. Fixes: the MOS capacitor and the
   dummy gates are capacitors (3.8 fF gives the pulse generator's 40 ps at tt); the loop bench runs
   ``noopiter`` and pins the sawtooth, servo, bias, corrector and phase comparator nodes with
   ``.ic`` values from short runs of those blocks alone at the same corner (the phase comparator from
   its own operating point with the clocks low); the loop runs then start from a snapshot of every
   core node taken from the bypass run at a whole number of periods.

Phase comparator with no operating point
   The first phase comparator, built from precharged stages with high-threshold devices, gave NaN
   at its own operating point with the clocks low. It was replaced by a plain one: two RC window
   delays, C2MOS flops with weak keepers and a 1 GΩ bleed on each master node, and sticky flags. Its
   first netlist inverted the delayed clocks, found from the operating point (CKD high with CKP low).

Loop bench over its CPU budget
   A 1,000-device inverter array measured first took 38 ms of CPU a 1 ps step, about 35 us a
   device, whether it switched or not. The first timed pilot of the core in bypass (3.2 ns, 1 ps
   steps, all blocks as transistors) took 250 s. Fix: the loop runs limit the step to 2 ps (250
   points a cycle), which moved every edge by the same 0.5 ps against 1 ps steps, and the runs were
   shortened to 9 ns (untrimmed acquisition and trim step) and 13 ns (trimmed acquisition and 16
   locked cycles). The whole loop bench then took 871 s at tt and 876 s at ff in CI, still over the
   plan's 12 minutes; no separate 20-cycle pilot was run.

Loop bench with longer time steps
   The loop run's points follow its 2.5 ps step limit (about 425 points a nanosecond). With 5 ps the
   run took 45 to 55 % of the time and agreed with the CI run of f28c1b2 at tt, ss and ff (skew after
   trim 9.37, 6.92 and 1.87 ps against 10.13, 6.65 and 1.70 ps, the same band, offset steps and codes,
   trim steps within 0.16 ps; 1,291 to 1,403 s beside other runs). At ff_cold the run stopped with
   "timestep too small" in its first nanoseconds (trouble at ``vbn``, ``clk_in`` or the reference's
   ``kick``) at 4, 4.7, 5 and 10 ps, with Gear integration, with ``itl4=40``, with ``trtol=1`` and with
   10 fF on CLK_IN. Source breakpoints every 2.5 ps over the first 1 ns and 4 ns moved the stop to
   1.22 and 4.16 ns. The preset nodes start away from their operating point (the output buffer's step
   latches and the holds' gate nodes swing rail to rail in the first 100 ps), but the same presets as
   ``.nodeset`` left no operating point. Not fixed; every corner keeps 2.5 ps
   (``bench_time`` in ``signoff/pending``).

Crossings of the current product
   At slow and cold (ss, −40 °C, 0.665 V, passives +20 %) the duty-cycle corrector left CKI at 40 %
   duty at the end of the phase comparator's settling run, and the correction bench saw no edge after
   3 ns, so both stopped; the integrator's highest band no longer covered 2.0 GHz. The supply jitter
   at three crossings (10.1 to 18.3 ps), the hold drift at fast and hot with 0.665 V (10.25 ps), the
   trip threshold at ff with +20 % passives (47.5 ps) and the duty error over 20 seeds at every
   crossing (3.98 to 8.58 %) exceeded their rows' limits (run of ``benches/crossings.py`` on commit
   385bc4d). Not fixed; listed under ``crossings``.

Escape check on NEAR in the loop
   With the loop bench reading NEAR in bypass as the logic will (flags released for 2 cycles, with no
   offset step and then one step at a time), NEAR set about 60 ps after every release, before the next
   FB edge, with 0 to 4 steps at tt and at ss (development runs of ``model/run.py loop`` with the
   header and netlist of the clean-clone run of f28c1b2). At tt the FB edges lay 7 to 13, 52 to 63,
   104 to 110, 156 to 163 and 206 to 212 ps after the CKI edges of their own direction with 0 to 4
   steps. The phase comparator bench's windows at tt (rising −60 to +72 ps, falling −55 to +134 ps
   with lead low) explain NEAR at 0, 1 and 2 steps but not at 3 and 4. The bypass measurement, with
   a 40 ps window, asks for 1 step at tt and 2 at ss. The NEAR flops held their samples through the
   clear, and the falling window's fixed extension covered most of the period. Fix: the NEAR flops
   are held low by the clear and the extension is gone (NEAR windows, below), and the loop bench's
   escape check now reads NEAR; at tt it set with no step and cleared with one, as the arithmetic
   asks.

Block benches over two minutes a corner
   With 2 ps steps the correction bench took 287 to 343 s a corner beside another bench, against the
   two minutes of the specification. Its steps are held short by the clock breakpoints near every edge
   and by convergence: at tt the lead40 run took 1,552 points at 2 ps, 1,107 at 3 ps, 906 at 4 ps and
   786 at 5 ps. At 4 ps the settle run stopped at ff_cold ("timestep too small", trouble at
   ``ckp_in``), and 4 ps in the case runs moved the narrowest pulse at ff_cold from 42.9 to 42.6 %.
   Fix: every run of the bench limits the step to 3 ps, 70 % of the points at tt; against 2 ps at tt,
   ss and ff_cold no figure moved by more than 0.3 ps or 0.1 points. The bench still takes 207 to
   239 s a corner beside another bench. The hold and supply benches keep their steps, since longer
   ones lost convergence or moved figures. The hold bench's drift run stopped at ff_cold at 4, 5 and
   6 ps, at ff at 6 ps and at tt at 10 ps, and its static run at tt at 6 and 8 ps (trouble at
   ``vbn``); 10 ps in its settle run moved the load run's slope by 1.9 %; 10 ps in its band run read a
   2.3 % smaller swing at tt, where the band boundary is 2.4 % away; 4 ps in its load run moved
   ``c4_shift_ps`` at ss from 1.01 to 1.00 ps. 5 ps in the supply bench's clean and rippled runs moved
   the jitter at tt from 6.12 to 5.40 ps; a cubic interpolation of the edges read 6.13 and 5.29 ps, so
   the runs differ, not the reading. Not fixed for those two benches.

Freeze at a triangle peak
   The first loop pilot (tt, transistors with behavioural correction and phase comparator) froze the
   rising hold 10 ps before the C1 peak and never saw a crossing, so the mux selected an OUT that did
   not toggle and CLKOUT stopped. Cause: CKI lags CLK_IN by about 150 ps through the receiver and the
   duty-cycle corrector, so a 150 ps initial skew puts FB on a switching edge. Fix: the loop bench
   makes the escape check that the logic will make (an FB edge within 40 ps of a CKI edge switches in
   the offset delay before ARM). The missing fallback on a missed crossing is listed in
   ``signoff/pending``.

Residual skew of two corrector delays
   The behavioural loop showed a residual of about twice the delay from CLK_IN to CKI, and the
   transistor duty-cycle corrector delays CKI by 120 ps at tt (157 ps at ss), so the residual would have
   been about 240 ps, beyond the trim range. Cause: the triangles are clocked one corrector delay late
   and the level is held one corrector delay late in their frame, so the crossing lands two corrector
   delays after the ideal point, while the replica legs held only the pulse generator and flop. Fix:
   the replica legs are driven through a second duty-cycle corrector on CKI, which carries the same
   delay again and tracks it over corners.

Bypass run in the wrong band
   The loop pilot at tt drifted by 6 to 8 ps a cycle after alignment. Cause: the bypass run that
   provides the loop's starting snapshot ran at band 0 while the loop ran at band 3, so the servos
   were still settling. Fix: the bypass run uses the band that the swing measurement picked. After
   the fix the untrimmed skew held at 55 ps (rise) and 62 ps (fall) within a few ps.

Trip right after the flags were released
   In the first trimmed acquisition at tt the feedback edges lay within 6 ps of CLK_IN, yet TRIP2 rose
   64 ps after the clear was released and the mux fell back to bypass. The second flop of each
   two-in-a-row pair was clocked by the same edge as the first, a race that could let it take the new
   result, so one late or early cycle counted as two. Fix: the second flop takes the first one's
   result on the falling edge, and the loop bench holds the flags clear for two cycles after the first
   aligned edge.

Drift after acquisition at ss
   At ss the trimmed acquisition drifted from 7 to 52 ps and back to 30 ps over 16 cycles, so the
   bench never saw every edge within 15 ps and stopped. The calibration run had also measured its
   untrimmed skew while the skew was moving, so the trim codes were wrong as well. Cause: the
   integrator servos at ss are at the limit of four periods (2 ns for a 1/e recovery on the
   integrator bench) and were still settling from the bypass snapshot. Not fixed: listed under the
   lock row in ``signoff/pending``.

Bypass delays past a period
   At ss the bypass run found no CLK_IN edge before the first CLKOUT edge in its window, because the
   bypass path (two corrector delays) is longer than the data before it. Fix: the bench takes the
   delays modulo the period.

Swapping blocks into the behavioural loop
   Mixing transistor blocks with the behavioural stand-ins (B-sources and XSPICE gates) ran about
   200 times slower than either alone and stopped with "timestep too small" at a behavioural hold
   plate after 0.64 ns. Cause: the stand-ins' ideal edges against transistor loads. The blocks were
   therefore not swapped one at a time. They went in as a group with behavioural correction and phase
   comparator stand-ins (the rising hold froze and both detectors fired), then with the phase
   comparator alone as a stand-in, then with none.

Static skew left at the SIGN flops' setup time
   The loop bench computed its latency codes from one measured code step, which domsaw_ctrl never
   does, the model samples FB ideally at the CLK_IN edge, and the phase comparator bench searched
   only the thresholds and NEAR's windows, so nothing measured where SIGN changes its decision. Each
   SIGN output was a C2MOS flop of one-fin devices that took FBP on CKP's rising edge (FBN on CKN's),
   so FB had to lead by the flop's setup time to read as early, more at the slow corner and with
   slower FB edges. The phase comparator bench's new SIGN search, FB from the tree leaf at 1 and
   5 fF a node, read SIGN_R reversing at −14.1 and −18.3 ps at tt and at −21.0 and −26.5 ps at ss
   (SIGN_F at −4.4 to −12.0 ps), and the loop bench's new walk on SIGN ended at codes −48 and −42 at
   ss with a skew after trim of 30.97 ps, locked = 0 and a leaf duty error of 3.38 % (development
   runs on the old netlist). Fix: each SIGN output is an arbiter, two cross-coupled NAND gates raced
   by CKP and FBP (CKN and FBN) and captured by a flop once both inputs are high, so the decision
   lies where the two edges arrive together. Dummy gates keep the load that the flops' clock gates
   put on CKP and CKN, and relock_trigger and NEAR's windows read as before. The bench then read
   −3.5 to +4.2 ps over the corners and both loads; what remains follows the FB edge rate at the pin.

Loop and model benches past their time-outs
   In the clean-clone CI run on 757d2e3 the loop benches took 3,630 to 3,756 s, past the former
   60-minute time-out, because the walk on SIGN adds 39 to 44 cycles and the machine ran the same
   benches about 1.8 times slower than in earlier runs (the model bench on the netlists of f656b1f
   took 423 s at tt beside one other run, against 236 s in the CI run on 89bee88, and the arbiters
   make the phase comparator fit's runs about a fifth longer). Under the planted corrector fault
   the model bench at ss_cold passed its 15 minutes, so sign-off could not judge ``dcc_load`` and
   the fault check failed. Fix: time-outs of 90 minutes for the loop bench and 30 for the model
   bench; the benches' own times stay listed against the plan's 20 and 5 minutes.

SIGN search at ff_cold
   With the bench's 4 ps time step, a SIGN test a fraction of a ps from the reversal left the
   arbiter's latch balanced, and ngspice lost its time step there at ff_cold (development run). Fix:
   the SIGN runs take 2 ps steps. To keep the bench's time, they hold CKI still, put the corrector's
   input gates on CKP in place of the corrector, and use the looser tolerance of the model's
   comparator fit, which moved no reversal by more than 0.7 ps at tt and ss.

Behavioural loop
----------------

XSPICE flops 1 ns late
   ``d_dff`` adds its own rise and fall delay, 1 ns by default, to the clock delay, so the freeze
   missed two FB edges. Fix: every flop model sets both delays.

SLOPE_F of the wrong polarity
   C2 rises while CKI is high, so CKI latched at the falling freeze means the opposite of "held on a
   falling ramp". Detector F fired at the freeze phase every cycle and OUT was high for 91 ps. Fix:
   freeze latches the inverse of CKI for SLOPE_F (also in the transistor freeze).

Slope read before the hold opened
   Read at the FB edge, the slope could disagree with the ramp at the hold's opening about 10 ps later,
   near a peak. Fix in the stand-in: read it at the hold's opening. The transistor freeze latches it
   20 to 25 ps after the FB edge, inside the 40 ps escape window.

Late pulse near a peak
   A level held within about 20 ps of a peak leaves the comparator a quiet phase shorter than the
   40 ps pulse, so the pulse starts up to 14 ps late. Not fixed: it lies inside the escape window.

Blocks
------

Track-and-hold pedestal
   With both switches opening together, the inner switch's channel charge landed on the held node, a
   14 % gain error. Fix: the outer switch opens after the inner one, with separately sized dummies.

Trim step lost at the freeze
   SLOPE is latched by the same FB edge as the freeze, so the trim plates saw no change of phase and
   the step was lost (0.3 LSB for a code of 32). Fix: hold_trim moves its plates about 50 ps after the
   hold opens.

Trim written while frozen
   With plate = d AND q, a code written while frozen moves the level only upward: for a downward step
   every plate already sits low. Fixed later by the separate rising and falling banks (Trim DAC glitch
   at every freeze); the hold bench's ``frozen_write_ok`` checks writes in both directions.

Pulse generator width over corners
   A gate chain varied about 2 times over corners. Fix: an slvt PMOS charging a long PMOS gate
   capacitor, 1.18 times.

Detector latency
   A high-gain two-stage comparator lagged a 0.8 mV/ps ramp by 50 ps, because each stage lags by its
   gain over its bandwidth. Fix: gain-limiting and shunt resistors, 33 to 35 ps at tt. The 20 ps of the
   plan is not met; listed.

Freeze flop glitches
   A TSPC freeze flop glitched its output on every clock while its data was low. Fix: C2MOS flops on
   the complementary FB clocks.

NEAR windows
------------

Window pulse from an exclusive OR
   The first NEAR of this kind formed one pulse at each CKI edge, the exclusive OR of a short and a
   long RC chain, and sampled it at the delayed FB edges. After a falling CKI edge the pulse was 16
   ps shorter than after a rising one (development deck of the comparator alone at tt), because the
   OR took its complement inputs from the cells' own inverted outputs, an inverter late. Matched
   chains on CKIB removed that, but the late sides still spread from 54 ps at ff_cold to 89 ps or
   more at ss while the early sides read 23 to 35 ps: the pulse ended through the OR's PMOS stack,
   21 to 55 ps over the corners, where it started and the FB edge passed through NMOS stacks. Wider
   PMOS and a sharpening cell in every chain left a spread of 30 ps. Fix: each sampling edge takes
   the short and the long chain into two flops of one kind, and a window is where the two samples
   differ, so no gate shapes the window's end.

Crossing pulses lost in the RC cells
   A 40 ps PR pulse sent through two 45 kΩ cells never reached its flop at ss_cold (same deck). Fix:
   the crossing pulses toggle a flop, and both edges of the toggle sample the chains, as the FB
   edges do.

Nets of the new flops named as old ones
   The first netlist of the paired flops named their outputs sr and sf, the sign flops' outputs, and
   nsp, a node of the NEAR gate, so flops fought and held 0.25 to 0.47 V. Fix: names of their own.

Window flops read before their sample
   The bench read each window's flops half a period after the FB edge. Through five cells, a flop
   and an exclusive OR the sample can take longer than that at 2.4 GHz, and the rising windows at
   2.4 GHz read under 30 ps on both sides at tt and under 30 ps early and over 70 ps late at ss_cold
   (phasecomp bench, development runs). Fix: the bench reads 0.85 of a period after the edge and,
   for a crossing, takes the flop pair from the toggle just after the pulse.

Chains of two large cells
   With two cells of 113 kΩ in each chain each slow node has a time constant near 80 ps at ss_cold
   (from the cells' delay), too slow to settle within the 208 ps half period at 2.4 GHz. Fix: four
   cells of about half the resistance. They went in with the later read above, so the two causes
   were not told apart.

CKI's falling edge in the band cycles
   The bench placed the falling FB edges of the 1.6 and 2.4 GHz cycles from the 2.0 GHz delays. The
   dcc's servo, settled at 2.0 GHz, moved CKI's falling edge by up to 65 ps (ff_cold: 366 ps after
   CLK_IN in the first 2.4 GHz cycle where the period alone puts 301 ps), so a test found no CKI
   edge within an eighth of a period and the run stopped. Fix: a short run of the receiver and the
   dcc alone times CKI in every cycle of the run plan.

Skew check hidden at 2.4 GHz
   At ss a rising FB edge 202 ps late at 2.4 GHz did not trip, because the falling FB edge before it
   lay within a few ps of CLK_IN's rising edge and the late flop missed that low. The skew is near
   half a period, where EARLY takes over. Fix: the late skew checks ride on the 2.0 GHz window
   cycles only.

Stale check reading the old flag
   At ss_cold NEAR fell 40 ps after the clear rose, and the first stale check began 50 ps after it,
   so it read the flag set before the clear. Fix: the check begins 100 ps after the clear rises.

Early threshold tripped after a short FB pulse
   With the band window tests in the run, the early threshold test at 2.4 GHz at ss tripped at 28
   ps, where the bench without them read 28 to 34 ps, and ``trip_min_ps`` read 22.0 ps. The rising
   window test before it left FB low for only 81 ps, too short for the 64 kΩ cell that delays the FB
   edge. Fix: the band cycles are ordered so that every FB pulse is at least 100 ps wide and the low
   pulse before a threshold test at least 140 ps over the corners' CKI timing.

Window sides over the corners
   The FB window sides read 46.6 to 53.6 ps at tt but 35.1 to 67.8 ps over the five corners
   (phasecomp bench on aed148b and 6da1ca3): at ss the falling windows sit 15 ps late of centre
   (early sides 35.1 to 36.1 ps, late 65.0 to 67.8 ps), at ff_cold 7 ps early (late sides 34.4 to
   36.0 ps), at ss_cold the rising late sides read 63.7 to 65.4 ps and at ff the falling early side
   at 2.4 GHz 35.2 ps. The width of a window, the long chain's RC part less the short one's, grows
   1.37 times from ff to ss_cold (rising window at 2.0 GHz, 87.7 to 120.2 ps), so even centred sides
   would read 44 ps at ff and 60 ps at ss_cold. The FB receiver's two outputs differ by only 3 to 4
   ps at every corner (development deck of the receiver alone), so the falling windows' shift comes
   from the CKI chains or from the flops' setup on a falling sample; which was not found. Not fixed.

Crossing windows at the slow corners
   The PR and PF windows read 44.3 to 51.9 ps at tt and 40.0 to 52.0 ps at ff and ff_cold, but the
   PR early side reads 67.9 ps at ss and 64.0 ps at ss_cold (same run). A crossing's late side is
   the window less the detector's fixed 33 ps, so its sampling edge must spread more than the
   chains; the capacitor cell in the crossing chains does that, but the toggle and its chains grow
   more than that at the slow corners. The PF window is also 8 to 17 ps narrower than PR's at every
   corner, though a pass gate matches the toggle's two chains. Not fixed.

Phase comparator bench over two minutes
   The bench takes 198 to 280 s a corner with two benches at once, against two minutes and 59 to 100
   s before. The comparator has five more flops and 13 more delay cells, the band windows add eight
   cycles to three runs, and the clear and walk checks take a run of 14 cycles. Not fixed.

Threshold at 1.6 and 2.4 GHz at ff
   At ff the bench reads ``trip_min_ps`` 22.0 ps, a boundary between 22 and 28 ps at 1.6 and 2.4
   GHz, as it did before the NEAR windows changed (phasecomp bench on 33f32c2). The 2.0 GHz
   threshold reads 25.0 to 27.5 ps there. Not fixed.

Offset steps
------------

Steps set by resistors
   Three stages of 33.5 kΩ into gate loads gave steps of 41 ps at ff_cold to 64 ps at ss (outbuf
   bench) against 38 to 60 ps, because the passives alone spread 1.5 and the gates add to it at the
   slow corners. Fix: each step slews a ramp on lvt copies of the reference current to thresholds
   near vbp and vbn, 43.1 ps at ff_cold to 54.7 ps at ss (spread 1.27).

Current-starved stages
   Development decks of one stage at the five corners: an inverter starved by rvt copies of the
   reference spread 1.93, because the reference runs in weak inversion and has 0.65 of its tt current
   at ss_cold; lvt copies, whose ratio to the reference grows as it cools, spread 1.40; the same with
   gate capacitance on the node and an inverter as the threshold, 1.44. Fix: thresholds from the
   reference, near vbp on the way up and near vbn on the way down, which keep the slew smaller at the
   low supply of the slow corners.

Threshold detectors on the reference current
   Detectors of the reference's own rvt size lengthened each stage to 67 to 83 ps at tt and spread
   1.73 to 1.75, because their outputs slewed on 5 µA with the reference's temperature slope. Fix: 8-fin lvt
   detectors at 40 nm, whose gates are also most of the ramp's load. Always on, they drew 20 to 28 µW
   a stage at tt; each is now enabled only for the edge it detects (4 µW a stage).

Ramps kicking the shared bias lines
   With the ramps on the bias cell's lines, vbn and vbp moved by 10 and 11 mV peak to peak at tt
   (outbuf bench deck), and the integrators mirror the same lines. Fix: the steps take a mirrored copy
   of the reference at twice its current with 50 fF on each line; the shared lines now move by 0.3 mV
   or less and the local ones by 11 to 14 mV.

Detector enables on the step input
   Driven from the step input, the two 8-fin enables raised the outbuf's latency at ss to 124 ps, and
   the correction stage's mux delay at tt from 19.1 ps with the resistor steps to 22.2 ps. Fix: the
   enables take a copy of the input from the step's own inverter (102 ps at ss).

Steps before the reference settled
   The bench found no output edge before its first change at 4 ns at tt: the reference starts about
   2.5 ns after the supply ramp and vbp settles after 5 ns, and each stage's select flops clear only
   after its own input pulses. Fix: the first change waits 10 ns, enough at ss.

Correction bench stopped at ss
   The correction bench's settle run starts at power-up, where the reference takes several
   nanoseconds at ss to start. Three steps powered up with their select set and stalled ramps, the
   snapshot kept that state, and CLKOUT stopped in the first case (no pulse to measure). Capacitors
   from the local lines to ground left runts of 36.4 % (50 fF) and 14.0 % (10 fF) in the settle run.
   Fix: each local line's capacitor is split between the rails, so the lines start near mid-supply,
   the ramps run at once and the flops clear before the reference starts (47.6 % at ss).

Time step lost on the supply current
   With bare capacitors from the local lines to the supply, ngspice lost its time step at tt, ss and
   ss_cold (trouble with the supply's branch, at 18 to 23 ns). Fix: 2 kΩ in series with each supply
   half; gear integration also ran through, but the benches keep trap.

Free position checked on the wrong windows
   The bench checked 40 ps windows and widened the falling one by (1 − 2D)T plus a 15 ps residual,
   which the escape check leaves to the logic (it adds a step and relocks). At NEAR's upper bound of
   60 ps that widening leaves no free arc wider than 32 ps at 2.4 GHz, so steps of 38 ps would fail.
   Fix: 60 ps windows on both feedback edges, as the escape check reads them: a blocked arc of
   151.25 ps at 1.6 GHz and 45 % duty and a free arc of 67.5 ps at 2.4 GHz, with margins of 5.3 to
   10.0 ps for the present steps.

Correction bench lost its time step at ff_cold
   With the ramp steps in place the correction bench lost ngspice's time step at ff_cold, 0.9 to
   1.7 ns into its settle or trip run (trouble at the bench's clock input, with a singular matrix in
   the correction stage's leg), where the resistor steps with the bias cell beside them run through.
   It failed with and without the local capacitors and with 1 or 2 kΩ in the supply halves; a
   3-fin input inverter in each step, or one buffer ahead of the first step, ran through, but the
   same buffer with other device names and a wire load on its input failed again. Fix, as far as it
   goes: a 2-fin and a 6-fin inverter ahead of the first step, so the correction stage's mux drives
   one small gate in place of 22 fins. Not fixed: the run stays sensitive to the netlist's order,
   and the loop deck has not been run with the new outbuf.

Auto-zero
---------

Walk blind to the firing direction
   A detector fires only on the crossing opposite its SLOPE bit, and neither SLOPE bit leaves the
   core, so the logic could not tell which way an offset step moves towards a crossing that fires.
   In a development run of the auto-zero bench at tt the freeze fell on a CKI edge and latched
   SLOPE_R 0 and SLOPE_F 1. Fix: while AZ is high the freeze block holds both slope latches closed
   (AZB as a third input of each latch's enable NAND) and set (a 1-fin pull-up on each latch node),
   so both detectors fire when the running input rises through the held one, which a falling
   offset code does. Under ARM the latches work as before: the hold bench at tt read the same
   figures as on the former freeze block (frozen writes, trim step 1.76 ps, C4 shift 0.07 ps, the
   auto-zero's freeze skew 0.11 ps).

Hold 3 kept the sample of the edge before
   Hold 3 swaps at every FB rising edge until its freeze. Where AZ rose while a swap held hold 3
   open, the synchroniser's FB falling edge came first, and the next FB rising edge froze hold 1
   while hold 3 stayed open with the sample of the edge before (development run at tt: the two
   froze 500 ps apart and differed by 12.3 mV, with the twin not yet settled). Fix: a freeze enable,
   go = s1 and (AZB or H3B or FRZ_R), drives the freeze flop and the flops of holds 1 and 3 in place
   of s1, so in the auto-zero the freeze waits for an FB rising edge that finds hold 3 tracking, one
   period later in that case. Under ARM go equals s1. The auto-zero bench raises AZ in that case, and
   the two holds of each detector froze 0.51 ps apart at tt and 0.49 ps at ss_cold. In the hold
   bench at tt the auto-zero's held difference of R fell from 0.30 to 0.06 mV, its freeze skew read
   0.15 ps against 0.11 ps and C4's shift 0.10 ps against 0.07 ps; the other figures did not move,
   nor did any figure of the correction bench at tt. The loop bench at tt locked as on the former
   block, with 5.75 ps of skew after trim against 6.26 ps, 21.23 ps before it against 21.65 ps,
   33.0 ps of freeze latency against 32.9 ps and the same codes.

FIRED read at the freeze
   Released onto static inputs, the detector pulsed once: with the held level 4.7 mV on the side
   that does not fire, its output rose 70 ps after FRZ_R for about 150 ps and set FIRED_R
   (development run at tt). The flag at the freeze therefore cannot tell the walk on which side it
   starts. Not fixed in the detector: the logic writes offset code +28 before AZ, so that the held
   levels land below the running ones by more than any difference seen (codes up to +17 without
   offsets, and about 7 more for a 3σ pair), clears the flags four cycles after the freeze and
   walks down. From +32 the bench's run at ff stopped with "timestep too small" at ``clk_in`` just
   after the freeze, as the 32 LSB plates moved; +24 and +28 ran.

Held difference still settling
   The bench starts the core from the integrators' presets, taken with plain loads on the holds.
   Without offsets the walk ended at codes −13 (R) and −5 (F) with the freeze 0.8 ns after the
   start, −4 and +3 at 1.3 ns, and the held differences at 4.3 ns put the codes near +7 and +12
   (development runs at tt), so the difference between the frozen holds was still moving by
   several mV. The frozen running holds also droop: in the first run hold 1 fell by about 6 mV and
   hold 4 by 3 mV over 10 ns after the freeze (time constant 2 to 3 ns) while holds 3 and 2 moved
   under 1 mV. Each running hold carries three detector pairs and a correction-stage sampler, and in
   the loop it tracks, so the droop is not there. Not fixed: the bench freezes after three pairs of
   swaps (4.3 ns) and prints how far the running holds' means moved in the last period before AZ,
   6.4 mV at tt. With ten pairs (10.3 ns, 1.2 mV in the last period, 334 s) the codes without
   offsets read +9 (R) and +13 (F) against +7 and +13 with three, so the bench's codes are within
   2 LSB of a better settled core's, with the droop in them. A walk from another start code ends
   a few nanoseconds later, and F's code moved by one (+13 from +24, +12 from +32 at tt; +17 and
   +16 from +24 and +28 at ff), since the difference still drifts. Even settled, the frozen holds
   differ by 8 to 12 mV with no mismatch; whether the loop sees that difference as offset is not
   yet known.

Core operating point for the auto-zero
   With the loop bench's presets the whole core's operating point took 124 s at tt, 34 s without
   the divider and clock detector, and 9 s with the phase comparator and output buffer left out as
   well. The bench runs that front part, with a gate load in place of the left-out blocks' fins on
   each net they touch and TRIP2 tied low. With 10 ps steps the run stopped with "timestep too
   small" at ``clk_in``; 5 ps ran at tt, ss and ss_cold.

Time step lost at ff and ff_cold
   Called from the loop bench at every corner, the walk stopped with "timestep too small": at
   ff_cold on ``fb`` 65 ps after the start, at ff on ``clk_in`` at 4.28 ns, as the freeze moved the
   trims' plates. Fix: Gear integration, which ran the first nanosecond at ff_cold, and steps of
   2.5 ps, as the loop takes; with both the walk at ff ended at codes +10 and +16 in 406 s. A walk
   at ff_cold then stopped one part in 10^16 short of a stop time, because the run's stop condition
   was written to 6 digits. Fix: stop times to 12 digits, and a reached time within 0.1 ps of the
   stop counts as there, since ngspice prints the time to 7 digits.

Core model
----------

CLKOUT edges lost in the step function
   In bypass the model's CLKOUT skipped about half of its edges (first runs of ``model/core.py`` with
   the tt figures of the CI loop run on 1612dd8). The mux read each leg's level from the leg's phase,
   and at the leg's own edge the phase rounded to the wrong side, so the edge changed nothing. Fix:
   each leg edge carries its new level to the mux, and the phase is read only at other instants.

STOP in a settled loop
   With a crossing latency that put OUT's rising edge on a CLK_IN edge, the model set STOP one CKL
   cycle after the handover, and with detector noise it did so in any lock near that phase (unit-test
   fit with a residual of −80 ps). The model's watchdog counted the CLK_IN edge ahead of the OUT edge
   of the same instant. Fix: as in the correction stage, where OUT's rising edge drives a pulse
   generator into the watchdog's clear, an OUT rising edge clears the count for 40 ps, and a CLK_IN
   edge inside that pulse is not counted.

Untrimmed skew short of the transistor loop
   Compared with the first freeze of the CI loop run at tt on 1612dd8, the model first read 22.9 ps
   (rise) and 20.9 ps (fall) against 29.8 and 35.0 ps. Its detector offsets had been set to cancel the
   run's offset codes (+7 and +12), but the auto-zero cancels the difference between two frozen holds,
   and in the loop H1 tracks C1, so the codes' 7.2 and 12.4 mV stay in the held levels (the run held H3
   8.0 mV above C3's level 28.7 ps after the freezing edge). With the offsets at zero it read 30.4 and
   33.5 ps, but only by chance: its ideal triangle read the sample 9 mV away from C1's own shape, which
   falls 0.11 of its swing in the first 32nd of the period, and that made up for the 10.8 ps by which
   H1 lags C1 and which the latency, measured from H1's crossing, left out. Fix: detector offsets of
   zero (the auto-zero's walk flipped R at −0.52 mV), C1's shape from the run and the crossing latency
   measured from C1's own crossing, which read 29.5 and 34.3 ps. With each CI run's own figures of that
   kind the model's untrimmed skew is within 3 ps of the transistors' at tt, ss, ss_cold and ff, and 6
   to 8 ps low at ff_cold, where the hold opened 56 ps after a CKI edge, close to the triangle's turn.
   The offset codes add 8 to 13 ps to the untrimmed skew at tt, which the latency walk removes.

Alignment past four cycles with a long tree
   With the tt figures of the CI loop run on 1612dd8, C1's shape from that run, and NEAR's windows and
   receiver delay from that run's phase comparator bench, the alignment sweep at 2.0 GHz counts at most
   4 input cycles for trees up to 650 ps and 5 cycles from a 668 ps tree on, at 332, 344 and 359 of
   3,050 points at 45, 50 and 55 % duty. The OUT pulse that comes with D1 is never passed, so the count
   is the hold's lag, the wait for the crossing (up to one period), the crossing latency, one period
   and the tree. Not fixed: a circuit change, recorded here for the plan's alignment case P1.

Residual that moves with the freeze position
   In the same sweeps the latency codes that cancel the residual of a freeze in the middle of a ramp
   leave 0.3 to 10.4 ps (rise) and −0.5 to 10.0 ps (fall) at the other freeze positions at 2.0 GHz and
   50 % duty, and 15.4 ps at one bypass skew at 1.6 GHz and 55 % duty, where 28 points never come
   within 15 ps. C1 falls 0.11 of its swing in the first 32nd of the period after each turn, about
   twice its mean rate, so a level held there is crossed on the other ramp away from the mirror time.
   Not fixed: the integrator's switching sets it. The latency walk calibrates at the position in use,
   so a relock at another position carries the difference until the refinement in lock removes it.

Missed crossings in the alignment sweep
   The first sweeps found one or two bypass skews in 5 ps steps that never aligned at any tree (32 of
   3,050 points at 2.0 GHz and 50 % duty). There the FB edge lay just outside NEAR's windows, the hold
   opened 20 to 22 ps before the triangle's turn, and the latency code that cancels the residual
   carried the held level past the turn, so a detector stayed silent and STOP returned the mux to the
   CLK_IN leg. The model had read NEAR's windows at the FB pin, while the phase comparator bench
   measures them at the receiver's output, 13.0 ps later at tt. Fix: the receiver delay is a fitted
   figure (``receiver_delay`` in the fit's notes), and with it no detector stays silent in the sweeps
   at 1.6, 2.0 and 2.4 GHz and 45 to 55 % duty.

Band change ignored by the step function
   A bench that kept one pin set and changed its band between steps saw the same swing in every band,
   so a band search through the step function found no band (start-up test of ``model/core.py``). The
   core kept the bench's own pin object and compared it with itself. Fix: each step takes a copy of
   the pins.

Integrator fit
--------------

Band sweep in one run
   Stepping one integrator up through the bands every three periods, as the integrator bench does
   every five, left band 7's mid-level 131 mV below vcm, and band 5 read 238.9 mV against 235.5 mV
   settled (fit development runs at tt). Each band change leaves the servo's trim current at the old
   band's value, and the servo restores the mid-level only over several nanoseconds. Splitting the
   sweep over the two integrators, one climbing from band 0 and one descending from band 7, still
   left band 5 103 mV high and reading 244.8 mV. Fix: each swept integrator holds one band from its
   servos' operating point at that band, two copies of the front end carry four bands, the departure
   from band_gain is interpolated between them, and the swings are scaled to the settled swing of
   the working band from the step run.

Servo overshoot against the settled level
   The integrator bench reads the step's overshoot against the mean of the last four periods, which
   still lie on a slow tail of the response (0.2 mV, 17 periods after a 9 mV kick at tt), and read
   13.4 % where the kicked integrator against its unkicked twin reads 22.3 % in the same run.
   Fix: the fit kicks C3 three periods after the servos' operating point and reads C3 minus C1, so
   neither the start nor the tail enters the figure. Not changed in the integrator bench.

Noise deck without an AC input
   ``.noise`` aborted with "Too many iterations without convergence" when its input source was a
   tie source without an AC value. Fix: a separate AC source that touches nothing serves as the
   noise input.

Apparent capacitance of an integrating node
   An AC current into the tied node read a negative capacitance below 150 MHz and peaked at 106 fF
   near 2 GHz (tt), because the integral servo answers like an inductor and the hold's switch rolls
   off its capacitor above. Fix: the integrating capacitance comes from the steered currents over
   the mid-level slopes (103.2 fF at tt), and the AC peak is kept as a check.

Operating point of the frozen holds
   The static deck of five holds and their detectors found no operating point at tt without a
   ``.nodeset`` of the reference, and at ff_cold it failed again (timestep too small at ``vbn``)
   when the leakage copies' input levels moved by 5 uV. The 10 Gohm shunt of the whole-core decks
   gave an operating point but read 226 pA of leakage at tt against 15.5 pA without it, since it
   also loads the devices' internal nodes beside the held node. Fix: the leakage copies run in a
   deck of their own and are read at the first point of a transient, whose operating point holds
   the reference at its own levels, as the hold bench's drift run does. At ss_cold that operating
   point failed too until Newton's iteration was let run before gmin stepping. An abstol of 0.1 pA
   lost the time step at ss_cold, so the currents are good to about the default's 0.5 pA.

Corrector not settled at ss and ss_cold
   After 28 periods from its operating point, as the integrator bench's corrector run takes, CKI's
   duty still moved from 48.97 to 49.75 % within the last six periods at ss_cold (48.86 to 49.67 %
   at ss), so the duty error could not be read. The corrector's loop starts with CKI near 21 % duty
   and needs about 26 periods to come within 0.1 % of 50 %. Fix: the fit runs the receivers for 36
   periods and fails where the duty moves by more than 0.05 % between the halves of its window.

Corrector settling slowly under a planted fault
   With the dcc_load fault applied, CKI's duty still moved from 47.36 to 47.03 % within the last six
   of 44 periods at ss (48.16 to 48.03 % at ss_cold), so the fit stopped before any model row was
   read. Fix: a receiver run whose duty still moves is made again at twice and four times the
   length, and fails after the third. The replica run that follows moved by 5.09 mV a cycle at its
   end at ss, 12.03 at ss_cold, and still by 0.97 and 0.83 mV at twice the length; at four times
   the length (39.6 ns) it moved by 0.04 and 0.01 mV, and the fault moved the duty row to
   7.04 % at ss and 3.40 % at ss_cold.

Timing fit
----------

Freeze run clocked half a period out
   In the first freeze run of the timing fit at tt, detector R fired on the falling crossing. The
   phase of ``deck.clock_source`` is the time since a rising edge at the deck's start, not the time
   of the first rising edge, so FB rose 60 ps before CKI in place of 60 ps after it and the holds
   froze on the rising ramps. Fix: the run converts the wanted edge times into source phases.

Output buffer idle in the replica run
   With outbuf in the replica run and its presets from the 300 ps rest run, CLKOUT did not toggle
   until 2.6 ns at tt, although the mux followed the direct leg from 0.5 ns, because the buffer's
   local reference was still settling. Fix: the replica run stops at the mux output, loaded by
   outbuf's 2-fin input stage, and outbuf runs alone from its own operating point, where CLKOUT
   follows from the first edge (86.7 ps rising at tt).

Replica legs still settling at the end of the run
   Through the CLK_IN legs the mux output followed CLK_IN by 333.9, 320.2, 311.8, 307.4 and
   305.4 ps in successive cycles at tt, because each leg's 2 fF sample starts from the rest run's
   level and closes about half of the remaining error each cycle; the median of the last three
   read 4 ps high. Fix: the settled value is extrapolated from the last three cycles by Aitken's
   rule (303.6 ps), after unwrapping the series across the period.

Sawtooth not settled in the replica run
   Started from the servos' operating point, as the supply bench's probe starts, C1's mid-level
   rang from 360 to 406 to 310 mV over eight cycles at ss, so the replica latency moved by 20 ps
   from cycle to cycle and the triangle's mirror error read +19 to −35 ps. Fix: the replica run
   starts from the end of the supply bench's 20-cycle settling run at the working band.

Mid-levels still moving at the end of the replica run
   With the 20-cycle settling run's presets and the correction stage attached, the replica run of
   3.9 ns ended with C1's mean still falling by 2 to 4 mV a cycle at tt, ss and ff. The mirror
   errors were read in that drift, and the model's duty row read 3.24 % at ff. Fix: the replica
   run lasts 9.9 ns, and the fit fails unless every integrating node's mean moves by less than
   0.5 mV a cycle over its last three cycles (0.07 to 0.24 mV over the corners). A run that is
   still moving is made again at four times the length. The duty row then read 1.55,
   2.77, 1.00, 2.75 and 1.27 % at tt, ss, ss_cold, ff and ff_cold in development runs of the model
   bench.

Held level moves before the crossing
   Between the freeze and the crossing the held node rose by about 5 mV at tt (a droop, then the
   kick of the detector's 48-fin pair as the running input comes near), in the freeze run and in
   the loop alike (385.5 mV at the freeze and 389.5 mV at the crossing in the loop of 1612dd8).
   Read at the median held level, the sample lay 29.3 ps after the FB edge, against 23.8 ps at the
   level where the crossing comes. Fix: the sampling delay is read at the crossing's level, so the
   drift is in ``freeze_lag``.

No operating point for the detector noise run at ss_cold
   The .noise run, with KLU off and without gmin stepping, stopped at ss_cold with trouble at
   ``vbn``. Fix: gmin stepping with the 10 GΩ shunt of the whole-core decks, which adds well under
   a femtoampere per root hertz to any node.

Time step lost in the timing fit's runs
   With trapezoidal integration the replica run stopped with "timestep too small" at ff (on
   ``clk_in`` at 2.78 ns) and the freeze run at ff_cold (on ``fb`` as the holds froze). Gear
   integration, which the auto-zero bench takes, did not help: the replica run then lost its step
   at tt (2.81 ns) and ss_cold (3.84 ns), each time at an edge of the mux output, which drove
   outbuf's 2-fin input stage with nothing behind it; rerun at 1 ps the replica run took 94 s at tt.
   The freeze run's loss came as frz_r rose into the trims' stand-in inverters, which likewise
   drove nothing. Fix: the mux output carries outbuf's whole input buffer and the first step's
   gate, and each stand-in inverter the gate of the trim's next stage, after which the replica run
   ran at 2.5 ps in 35 s at tt and the freeze run in 12 s at ff_cold. Both runs keep Gear
   integration, and a run that still loses its step is made once more at 1 ps.

No operating point for outbuf alone at ff_cold
   The outbuf run of the timing fit found no operating point at ff_cold (trouble at ``vbn``), as
   the outbuf bench warns for a start at full supply. Fix: the reference starts from the voltages
   of the settling run at the working band and outbuf from its rest run.

Phase comparator fit
--------------------

Fit over its 90 s of ngspice
   The fit reads both thresholds, the six NEAR window sides and the four offset steps at 2.0 GHz.
   Built from the bench's functions as they are, with every search bisected over a wide range in
   four-cycle runs and the offset steps from the outbuf bench's deck, it took 231 s at tt: five
   comparator runs of 19 to 25 s and 102 s for the offset steps. Second attempt: a relative
   tolerance of 3e-3 in the comparator runs (1.5 times as fast, delay-chain edges moved under
   0.1 ps), brackets of 14 ps centred on the tt sides scaled by rfac, so three runs sufficed at
   ss_cold, and the output buffer's reference settled with the clock stopped before the steps were
   read with 4 ps time steps; 124 s of ngspice CPU at ss_cold beside a load of 16 on 8 cores. It
   failed at ss, where the falling window sits 12 ps late of its CKI edge (sides 38.1 to 39.8 ps
   early and 68.1 to 69.5 ps late), so two searches left their brackets and ran out of runs. The
   stopped-clock settling lost ngspice's time step at CLK_IN at ss and ff, and so did the steps'
   deck with 3 or 4 ps time steps at ff_cold. Third attempt, kept: brackets that span the corners,
   five runs, and the offset steps from the bench's ramped deck with 2 ps steps, four changes three
   periods apart. At ss_cold, on a load of about 4, it took 144 s of CPU, 86 s of them in the
   comparator and 58 s in the offset steps; at tt, on a load of 6 to 9, 193 s. Not fixed: the
   reference's start-up keeps the offset steps' deck at 16 ns of 2 ps steps.

Early threshold test after a short low pulse
   The bench's nominal cycle order puts the early test right after a falling window test, which at
   ss_cold leaves FB low for 113 to 120 ps before it, under the 140 ps the bench asks before a
   threshold test. Fix in the fit: the early test follows the late test's cycle at 50 % duty (180 ps
   low at ss_cold). With brackets of 14 ps the early threshold at ss_cold read 35.4 to 37.2 ps in
   either order, so the short pulse did not move it there.

No operating point for outbuf alone at ss_cold and ff_cold
   The outbuf run of the timing fit found no operating point at ss_cold and ff_cold (trouble at
   ``vbn``), as the outbuf bench warns for a start at full supply, and outbuf added to the freeze
   run broke that run's operating point at ss_cold as well. With outbuf's presets from its 300 ps
   rest run the operating point was found, but CLKOUT stopped low after its first edge: each step
   holds its direct path off until pulses have passed the steps ahead of it, which is why CLKOUT
   starts only about 3 ns into the loop run. Fix: the reference starts from the voltages of the
   settling run at the working band, and outbuf from its rest run with its local reference lines
   at vbn and vbp and every step's select flops cleared, as offs low leaves them. CLKOUT then
   follows from the first edge (98.0 ps rising at ss_cold).

Untrimmed residual against the loop
   Taken as 2·cki_lag + detector_delay + crossing_latency − replica_latency − freeze_lag, with the
   auto-zero's offset codes at the loop's own trim step on top, the fit's residual missed the
   untrimmed skew of the loop of 1612dd8 by +3.2 to +14.8 ps at tt, ss, ss_cold and ff and by −8
   to −10 ps at ff_cold. Three pieces were missing: the running hold lags its node by 5 to 15 ps,
   so the detector sees the crossing that much later; the triangle is not mirrored about the CKI
   edge, since C1 comes back through C3's sampled level 2 to 13 ps early and C4 through C2's 6 to
   26 ps early; and each edge has its own turn and latencies. Fix: the fit measures all three on
   the settled sawtooth and the freeze run, which brings tt and ff within 2.5 ps of the loop on
   both edges. At ss, ss_cold and ff_cold the residual stays 2 to 10 ps off. In the loop the
   triangles still moved by 3 to 6.5 mV a cycle at the untrimmed freeze, against the plan's
   0.5 mV, and at tt and ff_cold hold 3 had been isolated since the FB edge before, so its level
   was a period old; both move the loop's crossing by several picoseconds in the directions of the
   misses. Not fixed in the fit, which describes a settled triangle.

Model bench
-----------

Integrator wander from one node's current noise
   The first model run at tt gave 7.36 ps of random jitter from the integrator alone, against the
   plan's 1.2 ps. The fit had read the short-circuit current noise of one node with CKI held
   (1.26e-21 A²/Hz at tt) and taken it whole as the wander's drive. Most of that noise comes from
   the mirror chain that feeds both the source and the sink (at 300 MHz the sink mirror's diode and
   its feed lead, then the band stage's diode), and a node takes the source half the time and the
   sink the other half, so only half their difference makes the mid-level wander. Fix: the fit reads
   the sum of the currents of a node on the source and a node on the sink, and a quarter of that
   sum's density drives the wander (2.4e-22 A²/Hz at tt). The flicker part below the corner is
   left out of the estimate, because with the node tied to a source the servo's integral gain rises
   in the same band and the two cannot be told apart there.

Calibration frozen on the direct leg
   The model's calibration first ran the escape check with BYP high and released it with ARM, so
   the first FB edges after ARM still came through the direct leg and the walk started 100 ps from
   where the sweeps put the residual. The transistor loop makes its escape check with BYP low, on
   the replica legs. Fix: the sequence releases BYP after the band search and waits two CKL cycles
   before the escape check, as the loop bench does.

Loop bench past its time-out under load
   The clean-clone CI run of b3beb46 ended SIGNOFF FAIL after 4,064 s because the loop bench at
   ss_cold had not finished within its 60 minutes. Development runs of the model's fit ran ngspice beside it at
   low priority for most of the run, and the loop benches took 3,345 to 3,558 s where the run
   before took 2,878 to 3,113 s. Not fixed: the loop bench's time is listed in the pending list
   (bench_time), and CI runs alone.

STOP during the latency walk at ff
   The model's calibration at ff walked both latency codes from 0 towards −10 and −14 on SIGN, and
   the step to −11 stopped OUT in the step function, so the correction stage fell back to bypass;
   the walk then read the bypass skew of 194 ps, kept stepping and left the code range. Fix: the
   sequence does what the plan's logic does on STOP or on a detector that stays silent after a
   step: it takes the step back, adds one fine offset step and relocks with the codes in hand, and
   the walk goes on (codes −10 and −14 with two offset steps). Why one LSB stops OUT in the step
   function is not found; the transistor loop has not shown it.

Planted fault on a row that misses without it
   The clean-clone CI run of 942f45f ended SIGNOFF FAIL on the fault check alone: the planted fault
   dcc_load moved the model's duty row to 4.04 % at tt, 6.17 % at ff and 4.26 % at ff_cold and
   stopped the fit at ss and ss_cold, but the row already reads 3.24 % at ff without the fault, so
   sign-off could not count the catch. Fix: once the replica run lasted until the sawtooth had
   settled (Timing fit, Mid-levels still moving at the end of the replica run), the row was met at
   every corner, and the clean-clone CI run of 64a89bb counted the fault as caught.

Stale TRIP2 after the clear before LOCK
   The first relocks of domsaw_ctrl around the model never held LOCK: a forced relock counted 16
   relocks in 400 CKL cycles. The clear before LOCK was read in the next cycle, but the two-flop
   synchronisers still carried TRIP2 from the relock's bypass, so TRIP2 counted at once and the
   loop relocked again. Fix: the flags of the cycle that follows a clear are not read (``fresh``),
   in the lock wait, the walk and the tracking alike. The clear and the unmasking of TRIP2 now take
   one cycle less between them, which brings LOCK to 28 to 32 input cycles after alignment where it
   read 36. The planted fault ``logic_lock_clear`` drops this clear.

Relocking forever at a count that the crossing windows block
   After a 100 ps tree step at ss and ss_cold, NEAR set on the crossing pulses in lock, the logic
   added an offset step and relocked, and the escape check (which reads the FB edges, not the
   crossings) wrapped back to the same count, so the loop relocked every 46 CKL cycles and the
   retry count was cleared by each LOCK. Fix: a count at which a crossing was lost counts as
   blocked in the escape check, and the retry count and the blocked counts are cleared only after
   LOCK has held for 256 CKL cycles. The model's sequence does the same.

Fit files that changed the model
   The first fits kept for the logic bench gave latency codes one or two LSB away from the model
   bench's at tt, ff and ff_cold (−13 against −14 at tt). JSON had turned the numeric keys of the
   fit's nested notes (the mirror error by hold time, the band departures) into strings, and the
   model read them back without complaint but without their correction. Fix: the fit file keeps
   every key's type, tuples and arrays, a value it cannot keep is refused, and the files were made
   again; the calibration on them now gives the model bench's codes at every corner.

Blocked step counts read from a log line
   The logic bench's escape cases first chose their tree by counting the commas of the model
   sequence's log line, which also counted the one after the step count, so they reported four
   blocked counts where the sequence had blocked three. The chosen trees did not change. Fix: the
   sequence returns the first escape check's blocked counts, and the cases take them from there.

LOCK at start-up after the walk's last step
   domsaw_ctrl raised LOCK at start-up only after the latency walk had ended: the walk's last clear and
   stale cycle, the reversal's three agreeing samples, the clear before TRIP2 is unmasked, its stale
   cycle and three clean samples, 52 input cycles after the last code took effect. The walk's last ten
   or so codes already lie within 15 ps, so timed from the first CKL cycle with every FB edge within 15
   ps, as the relock cases are, LOCK came 368 to 624 input cycles after alignment in the five start-up
   cases; the bench timed LOCK from alignment in its relock cases alone. Fix: every start-up case times
   it, and the walk starts with a flag clear and raises LOCK once three samples in a row show neither
   EARLY nor LATE, with TRIP2 still masked until the walk ends; EARLY or LATE clears LOCK again. LOCK
   now comes at most 28 input cycles after alignment, and at tt, ss and ss_cold up to 172 input cycles
   before it, with the skew inside the trip threshold.
