# domsaw

domsaw is a deskew delay-locked loop for the receive die of a 3-D stacked die-to-die link. It sits
beside the link PHY and aligns the leaf of the receive clock tree (FB) to the clock forwarded through
the vertical interconnect (CLK_IN, 1.6 to 2.4 GHz). It is a pre-layout design on the ASAP7 predictive
FinFET kit at 0.7 V ± 5 % from −40 to 125 °C.

In place of a delay line, domsaw generates its delay from sawtooth waveforms, as in "Delay Locked Loop
Based on Sawtooth Waveforms" (Ayes and Friedman, Sections 3 and 4). Two current-steering integrators
charge four capacitors into triangles. The first feedback edges after ARM freeze two of them as held
levels, and the output fires where a running triangle crosses its held level in the opposite direction,
so the output edge lands at T2 = T − T1 (or 2T − T1) and the leaf edge at T. Acquisition is single-shot
and relock is event-driven.

```
CLK_IN -[inbuf]-+-CKP/CKN-----------------------------------------------+--> [correction: direct leg, replica  ]
                +-[dcc]-CKI-> [integrator A] -[hold x2]- C1,C2 -+        |    [legs, D1 D2 D3, glitch-free mux,  ]-[outbuf, 4 steps]-> CLKOUT
                |             [integrator B] -[hold x2]- C3,C4 -+        |    [handover, stop and trip fallback  ]
                |                   ^ band, bias                v        |          ^ OUT
                |                [bias]              [detector R, F] -PR/PF-> [srflop]
                |                                    [swing monitors HI, LO] -> FIRED flags
FB -----[inbuf]-+--FBP/FBN--> [freeze] -FRZ_R, FRZ_F, SLOPE, ACTIVE, AZ freezes-> holds, detectors, correction
                |         --> [phasecomp] -EARLY, LATE, SIGN_R, SIGN_F, TRIP2, NEAR
                +-> [div4] -CKL 500 MHz-> logic (not built yet)
                +-> [clkdet] -CLK_LOST
```

Each integrating node carries the same load whether its hold tracks or holds, because every hold has
a load twin that takes over the node at the freeze. Each held node has two signed trim codes: a
latency code of 7 bits and sign, whose polarity follows SLOPE, and an offset code of 6 bits and sign,
whose polarity does not. A code written while frozen moves the held level at once in either direction.
With AZ high, the two holds of each detector freeze on one FB edge and both SLOPE bits are set, so the
offset code can be walked one LSB at a time until FIRED_R or FIRED_F flips; both flags are core
outputs. The CLK_IN legs of the mux are made by replica detectors that compare the running triangles
with a sample taken at each clock edge, so they carry the switching, hold and comparator delays of the
real crossing, and the untrimmed residual stays small. BYP selects a direct leg from CKP that needs no
triangle. The offset delay ahead of the root driver is four steps, each a ramp charged from copies of
the reference current to a threshold near the reference's own gate levels, so each step stays within
43 to 55 ps over the corners; a step is added one at a time while both of its clocks are low.

NEAR tells the logic that an edge lies within a window of about 50 ps on either side of a CKI edge.
While ARM is low it samples both FB edges, for the escape check in bypass; while ARM is high it samples
the crossing pulses PR and PF, so that a crossing that a trim walks toward a switching edge is flagged
while it still fires. Each sampling edge latches CKI through a short and a long chain, and a window is
where the two samples differ. The flag clear holds the NEAR flops low, so NEAR reports only samples
taken after the clear's release.

| Core pin | Dir | Use |
|---|---|---|
| ARM, AZ, BYP, TRIPEN | in | acquisition, auto-zero freeze, register bypass, TRIP2 to bypass |
| OFFS0 to OFFS3 | in | fine offset steps, added one at a time |
| B0 to B2, RSTINT | in | band, integrator reset |
| CLRFLAGS | in | clears EARLY, LATE, TRIP2, NEAR and the detectors' FIRED flags |
| TRS, TR0 to TR6, TFS, TF0 to TF6 | in | latency codes, sign and magnitude |
| ORS, OR0 to OR5, OFS, OF0 to OF5 | in | offset codes, sign and magnitude |
| EARLY, LATE, SIGN_R, SIGN_F, TRIP2, NEAR | out | phase comparator |
| FIRED_R, FIRED_F, FIRED_HI, FIRED_LO | out | crossing detectors and swing monitors |
| D1, D2, D3, ACTIVE, STOP, LOST | out | correction stage, freeze window, clock loss |
| CKL | out | CKP divided by 4, the logic's clock |

## Results

Every figure below comes from ngspice on the transistor netlists of `spice/` (schematic, no layout;
every net carries 0.15 fF of wire load), in the clean-clone run of `.ci/run` on commit 5e60bf6, which
ended SIGNOFF OPEN after 2,444 s. Clean-clone runs on commits ecb46f5 and f86a5bc, which change only
documents and the text of pending rows, gave the same figures in 1,833 and 1,716 s on a machine with
nothing else running; the bench times of the run on ecb46f5 are in the table, with those of the first
run in parentheses. The loop rows come from the `loop` bench (`model/run.py loop`) at each corner. The bench drives the
pins that the logic will own (ARM, AZ, BYP, band, offset steps, offset and latency codes, flag clear,
TRIP2 enable) from bench sources, because the logic is not built yet, and it runs the whole core as one
ngspice run that stops wherever the logic would act and goes on with the new pin values. Before that
run it takes the offset codes from the auto-zero bench's walk at the corner (`benches/autozero.py`,
the core's front part), the band from the integrator's swing and the tree's stage delays from short
runs. In the one run it then reads the direct latency in bypass with FB held low, sizes and connects
the tree for 150 ps of initial skew, adds one offset step to read its size, and makes the escape check
as the logic will: at each step count the flags stay cleared until the new FB edges are through the
tree, then NEAR samples them for three cycles, and a step is added while NEAR is set. It then arms an
untrimmed acquisition with TRIP2 masked, steps both latency codes by 8 towards their correction to read
the trim step, relocks with the codes as the plan's relock does (register bypass, disarm, 20 cycles of
re-tracking, ARM) and reads the skew once the last 8 cycles have moved less than 1 ps and span less
than 2 ps, going on two cycles at a time for at most 16 more. The block rows come from the block
benches of `benches/` in the same run, and the offset steps and the auto-zero with a 3σ detector
offset from `make extra-benches`, which CI runs beside sign-off.

| Row (limit) | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| lock, locked (1) | 1 | 1 | 1 | 1 |
| skew_after_trim (≤ 15 ps) | 10.06 ps | 5.39 ps | 1.45 ps | 1.03 ps |
| skew drift over the last 8 cycles (< 1 ps to count as locked) | 0.73 ps | 0.60 ps | 0.08 ps | 0.21 ps |
| skew_before_trim (reported; the plan's bound 15 ps) | 21.98 ps | 38.26 ps | 19.45 ps | 18.25 ps |
| trim step in the loop, rise and fall (the plan's bound 2 ps a code) | 2.41, 2.21 ps | 2.43, 1.90 ps | 1.63, 1.58 ps | 1.51, 1.51 ps |
| trim step at the slowest slope, hold bench | 1.78 ps | 1.66 ps | 1.82 ps | 1.83 ps |
| latency codes, rise and fall | −9, −10 | −16, −16 | −11, −12 | −12, −12 |
| alignment (≤ 4 cycles) | 4 | 3 | 4 | 4 |
| power (≤ 2 mW, tt) | 0.95 mW | 0.88 mW | 1.54 mW | 1.09 mW |
| leaf_duty (≤ 3 %) | 0.62 % | 0.18 % | 0.32 % | 0.33 % |
| no_runt_loop (≥ 40 %) | 45.00 % | 47.70 % | 47.75 % | 47.66 % |
| band, offset steps (size) | 3, 1 (59.0 ps) | 4, 2 (51.7 ps) | 1, 1 (43.1 ps) | 4, 1 (38.8 ps) |
| mid-level change a cycle after 8 bypass cycles (the plan's bound 0.5 mV) | 2.25 mV | 4.76 mV | 3.20 mV | 4.47 mV |
| mid-level change in the cycle before the trimmed freeze | 6.26 mV | 9.41 mV | 3.95 mV | 3.42 mV |
| loop bench time (20 minutes) | 1,652 s (2,177 s) | 1,586 s (2,051 s) | 1,690 s (2,263 s) | 1,749 s (2,344 s) |
| band_low (≤ 1.6 GHz) | 0.730 GHz | 0.656 GHz | 1.172 GHz | 0.817 GHz |
| band_high (≥ 2.4 GHz) | 3.873 GHz | 3.675 GHz | 7.447 GHz | 4.611 GHz |
| band_overlap (≥ 10 %) | 42.3 % | 51.7 % | 44.7 % | 46.5 % |
| supply_jitter (≤ 10 ps p-p) | 6.19 ps | 11.48 ps (miss) | 9.63 ps | 5.79 ps |
| hold_drift (≤ 10 ps) | 4.10 ps | 6.27 ps | 6.76 ps | 4.94 ps |
| C4 shift when H3 freezes (the plan's bound 1 ps) | 0.18 ps | 0.99 ps | 0.76 ps | 0.21 ps |
| duty_mismatch (≤ 3 %, ss) | | 2.78 % | | |
| duty_mismatch_seeds (≥ 20, ss) | | 20 | | |
| relock_trigger (≤ 40 ps) | 37.5 ps | 37.5 ps | 32.5 ps | 35.0 ps |
| no_runt_correction (≥ 40 %) | 42.8 % | 42.9 % | 42.3 % | 42.9 % |
| fallback after OUT stops (the plan's bound 2 cycles) | 1.12 | 1.13 | 1.12 | 1.11 |
| block bench times: integrator, supply, hold, phasecomp, correction (2 minutes each) | 91, 80, 82, 64, 179 s | 78, 68, 86, 61, 177 s | 82, 78, 82, 70, 165 s | 82, 76, 94, 83, 168 s |

The loop locks and settles at every corner: the skew after trim is 1.03 to 10.06 ps, it moves less
than 1 ps over the last 8 cycles, and the trimmed acquisition aligns within 4 cycles of the freezing
FB edge. The duty error under mismatch is met since the detector's input pair and load grew from 12
to 16 fins. Not met yet: the supply jitter at ss (11.48 ps), the untrimmed skew (18.3 to 38.3 ps
against the plan's 15 ps), the loop's reading of the trim step at tt and ss (2.2 to 2.4 ps against
2 ps, where the hold bench reads 1.66 to 1.83 ps at the slowest slope), and a settled start, because
the first integrator's servo still rings and the mid-levels move 2 to 10 mV a cycle against 0.5 mV.
Three attempts at the servo are recorded in Design failures; the third removed the ringing but
raised the supply jitter past 10 ps at ff, so it was not kept. Each loop bench takes 24 to 29
minutes on one thread in CI against 20, and `.ci/run` took 1,716 and 1,833 s against 30 minutes on
a quiet machine (34 to 39 minutes and 2,444 s in the first run); longer time steps halve the loop's
time at tt, ss and ff but stop the run at ff_cold. The correction bench takes 165 to 181 s against
2 minutes; the other block benches took 61 to 110 s in the quiet runs and up to 140 s in the first.
The duty bench's seeds draw their offsets in the order of the netlist's devices, so
`benches/duty.py --corner ss` (cells in the project's order) reads 4.51 % where `signoff run` reads
2.78 %: with a spread of 1.24 to 1.38 points over 20 seeds, the row is met with little margin. Every
row that is not met is listed with its reason in `signoff/pending`, which CI prints.

### Long tree

`make long-tree` ran on the loop bench of commit 9210fe1 (tt, 1,000 ps tree of 46 stages, initial
skew 392.7 ps, one offset step of 60.2 ps; 2,784 s on one thread beside other runs). The untrimmed
acquisition settled at 21.7 ps (rise) and 15.0 ps (fall); the calibration read 2.50 and 0.71 ps a
code and wrote −9 and −21. The trimmed relock then settled at −27.9 and −36.0 ps, so no FB edge came
within 15 ps: no alignment count (a miss), locked = 0, drift 0.05 ps, no trip, narrowest pulse
45.7 %. The falling step of 0.71 ps a code is a third of what the 250 ps trees read, and the relock
landed about 50 ps from where the calibration predicted; the cause is not found. An earlier run on
commit 71465bc, with the bench of that commit, gave no alignment count either.

### Crossings

Each block bench ran once outside CI (`make crossings`, three benches at a time, beside two loop
runs) on commit be3c950, whose netlists and benches are those of the CI run above, at four crossings
of the specification's ranges: slow and cold with passives −20 % (ss, −40 °C, 0.665 V), fast and hot
at low supply (ff, 125 °C, 0.665 V, passives −20 %), fast devices with passives +20 % (ff, 125 °C,
0.735 V) and slow devices with passives −20 % (ss, 125 °C, 0.665 V). Slow and cold with passives
+20 % is the corner ss_cold. A miss is marked against the limit of the row at the corners of the
specification, or against the plan's bound where no row applies.

| Bench | ss, −40 °C, passives −20 % | ff, 125 °C, 0.665 V | ff, passives +20 % | ss, passives −20 % |
|---|---|---|---|---|
| integrator, coverage and overlap | 0.706 to 5.578 GHz, 17.6 % | 1.073 to 7.996 GHz, 38.1 % | 0.530 to 4.861 GHz, 38.2 % | 0.954 to 7.307 GHz, 40.5 % |
| integrator, servo overshoot (plan 10 %) | 20.9 % (miss) | 11.3 % (miss) | 13.6 % (miss) | 6.4 % |
| start-up, startup_ok | 1 | 1 | 0 (miss) | 0 (miss) |
| hold, drift | 0.86 ps | 9.71 ps | 3.26 ps | 5.51 ps |
| hold, C4 shift at the freeze (plan 1 ps) | 0.13 ps | 0.65 ps | 0.14 ps | 0.59 ps |
| phasecomp, trip (≤ 40 ps; plan ≥ 25 ps) | bench stopped (miss) | 27.5 ps, 22.0 at least (miss) | 42.5 ps (miss) | 22.5 ps, 20.0 at least (miss) |
| phasecomp, NEAR window sides (plan 40 to 60 ps) | bench stopped (miss) | 34.9 to 47.9 ps (miss) | 49.5 to 76.2 ps (miss) | 20.0 to 57.2 ps (miss) |
| correction, narrowest pulse (≥ 40 %) | 42.2 % | 43.2 % | 44.7 % | 34.0 % (miss) |
| correction, fallback after OUT stops | 1.11 cycles | 1.11 cycles | 1.09 cycles | 1.14 cycles |
| outbuf, steps (plan 38 to 60 ps) | 41.1 to 43.8 ps | 43.2 to 44.7 ps | 54.9 to 58.5 ps | 45.7 to 48.9 ps |
| outbuf, narrowest pulse | 48.0 % | 49.6 % | 48.3 % | 47.2 % |
| supply, jitter (≤ 10 ps) | 5.85 ps | 9.49 ps | 5.61 ps | 12.29 ps (miss) |
| duty, error over 20 seeds (≤ 3 %) and design target | 1.48 %, 2.54 % | 1.82 %, 3.27 % (target miss) | 1.64 %, 2.76 % | 1.56 %, 2.74 % |

At slow and cold with passives −20 % the phase comparator bench stopped in its flag run, because an
FB edge inside the window did not set NEAR. At ss with passives −20 % the correction bench read a
narrowest pulse of 34.0 % in bypass. The cause is not yet found; the output buffer, whose steps now
run from the reference, is the block that changed since the last crossings run. These cases are listed under `crossings` in
`signoff/pending`.

## Set-up

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy and pytest, and
`signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
Matplotlib is needed only to redraw the plots.

Run the main job, the closed loop on transistors at the typical corner:

    make loop

Run the tests of the measurement code and the benches' decisions:

    make test

`make signoff` runs the whole sign-off at every corner, and `bash .ci/run` is what CI runs. Each block
bench also runs alone, for example `python3 benches/hold.py --corner ss`, or at a crossing given as
process, temperature, supply and passive factor (`--corner ss:-40:0.665:1.2`).

| Target | What it runs |
|---|---|
| `make extra-benches` | The outbuf bench at every corner and the auto-zero bench at tt, recorded in `build/records/` |
| `make autozero` | The auto-zero with each detector pair offset by 3σ, then without offsets (`CORNER=tt`) |
| `make long-tree` | The loop at tt with a 1,000 ps tree, recorded in `build/records/` |
| `make crossings` | Every block bench at slow and cold, fast and hot at 0.665 V, and passives against transistors |
| `make sizing` | The gm/ID and delay tables in `sizing/tables/` |
| `make behavioural` | The first loop's behavioural stand-ins (they keep the first core's pins) |

`doc/tuning_curves.png` is generated by `benches/plot_tuning.py` and `doc/lock_transient.png` by
`benches/plot_lock.py`, the latter from the tt loop run of the clean-clone run of `.ci/run` on commit
5e60bf6.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, and `domsaw_core.sp`, the analog top |
| `model/` | `run.py`, the loop bench; `deck.py`, the deck helpers; `measure.py`, the waveform measurements; `mismatch.py`, the threshold mismatch transform |
| `benches/` | One script a block bench (the auto-zero's among them), the crossings script, development decks (`blocks/`), the behavioural loop (`behavioural/`) |
| `sizing/` | gm/ID and delay table sweeps, and their tables |
| `tests/` | pytest for the measurement code and the benches' decisions, `faults/` for the planted faults |
| `signoff/` | `domsaw.toml`, the locked limits copy, `pending` |
| `doc/` | `design_review.rst`, `failures.rst`, plots |
