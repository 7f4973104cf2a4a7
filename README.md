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
every net carries 0.15 fF of wire load), in the clean-clone run of `.ci/run` on commit 1612dd8, which
ended SIGNOFF FAIL after 3,370 s. The phase comparator bench at ff_cold ran past its 6-minute time-out
there, because the loop runs of an earlier CI run were still going beside it for the first 28 minutes,
so relock_trigger had no value at ff_cold and the planted fault could not be judged; every other row
was met or stands in `signoff/pending`. The time-out is now 12 minutes, and no CI run has been made on
that change. The ff_cold figures of the phase comparator come from the earlier run on the same netlists
and benches, which was stopped after its block benches had finished (loop benches at ss and ss_cold
failed there on a NEAR read, since fixed). Figures of the offset steps come from the outbuf bench that
CI runs beside sign-off (`make extra-benches`).

The loop rows come from the `loop` bench (`model/run.py loop`) at each corner. The bench drives the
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

| Row (limit) | tt | ss | ss_cold | ff | ff_cold |
|---|---|---|---|---|---|
| lock, locked (1) | 1 | 1 | 1 | 1 | 1 |
| skew_after_trim (≤ 15 ps) | 7.23 ps | 6.39 ps | 7.24 ps | 1.31 ps | 2.49 ps |
| skew drift and span over the last 8 cycles (< 1 and < 2 ps to count as settled) | 0.26, 0.39 ps | 0.78, 0.50 ps | 0.51, 0.49 ps | 0.08, 0.21 ps | 0.15, 0.22 ps |
| cycles run past the first look until settled | 0 | 4 | 0 | 0 | 0 |
| skew_before_trim (reported; the plan's bound 15 ps) | 34.95 ps | 39.82 ps | 31.13 ps | 37.93 ps | 36.78 ps |
| trim step in the loop, rise and fall (the plan's bound 2 ps a code) | 1.29, 1.23 ps | 1.64, 1.43 ps | 1.27, 1.36 ps | 1.38, 1.25 ps | 1.35, 1.18 ps |
| trim step at the slowest slope, hold bench | 1.76 ps | 1.65 ps | 1.71 ps | 1.81 ps | 1.83 ps |
| latency codes, rise and fall | -23, -28 | -24, -28 | -21, -23 | -22, -30 | -24, -31 |
| offset codes from the auto-zero, R and F | 7, 12 | 7, 10 | 4, 8 | 10, 16 | 9, 15 |
| alignment (≤ 4 cycles) | 4 | 3 | 3 | 4 | 4 |
| power (≤ 2 mW, tt) | 1.34 mW | 1.21 mW | 0.96 mW | 2.06 mW | 1.47 mW |
| leaf_duty (≤ 3 %) | 0.32 % | 0.46 % | 0.10 % | 0.17 % | 0.18 % |
| no_runt_loop (≥ 40 %) | 48.07 % | 47.10 % | 48.21 % | 48.15 % | 47.84 % |
| band, offset steps from the escape check | 5, 1 | 5, 2 | 7, 2 | 2, 1 | 4, 0 |
| one offset step in the loop, step counts that NEAR blocked | 44.38, 1 | 54.01, 2 | 48.73, 2 | 42.43, 1 | 35.41, 0 |
| mid-level change a cycle at the end of the escape check (the plan's bound 0.5 mV) | 5.74 mV | 3.45 mV | 1.53 mV | 3.59 mV | 8.91 mV |
| mid-level change in the cycle before the trimmed freeze | 7.62 mV | 9.00 mV | 9.22 mV | 4.26 mV | 4.71 mV |
| loop bench time (20 minutes) | 3010 s | 3093 s | 3113 s | 2878 s | 2995 s |
| band_low (≤ 1.6 GHz) | 0.552 GHz | 0.506 GHz | 0.329 GHz | 1.096 GHz | 0.663 GHz |
| band_high (≥ 2.4 GHz) | 5.127 GHz | 4.393 GHz | 2.894 GHz | 8.126 GHz | 6.109 GHz |
| band_overlap (≥ 10 %) | 38.9 % | 35.6 % | 27.0 % | 35.6 % | 40.2 % |
| servo step, overshoot and settling (the plan's 10 % and 8 periods) | 16.0, 6 | 14.0, 7 | 27.1, 7 | 12.0, 7 | 21.0, 5 |
| supply_jitter (≤ 10 ps p-p) | 5.28 ps | 6.86 ps | 6.28 ps | 8.24 ps | 2.92 ps |
| hold_drift (≤ 10 ps) | 1.32 ps | 4.60 ps | 1.13 ps | 3.77 ps | 1.89 ps |
| C4 shift when H3 freezes (the plan's bound 1 ps) | 0.10 ps | 0.29 ps | 1.40 ps | 0.66 ps | 0.32 ps |
| duty_mismatch (≤ 3 %, ss and ss_cold) |  | 2.05 % | 1.75 % |  |  |
| duty design target, mean plus 3σ (3 %) |  | 3.14 % | 2.82 % |  |  |
| duty_mismatch_seeds (≥ 20) |  | 20 | 20 |  |  |
| relock_trigger (≤ 40 ps) | 32.5 ps | 35.0 ps | 40.0 ps | 27.5 ps | 30.0 ps |
| smallest threshold (the plan's 25 ps) | 30.0 ps | 27.5 ps | 35.0 ps | 22.0 ps | 27.5 ps |
| NEAR window sides, narrowest and widest (the plan's 40 to 60 ps) | 46.6, 53.6 ps | 35.1, 67.8 ps | 51.6, 65.4 ps | 35.2, 46.0 ps | 34.4, 50.1 ps |
| NEAR after a clear, from a stale sample (0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| no_runt_correction (≥ 40 %) | 44.2 % | 43.8 % | 45.0 % | 43.7 % | 44.6 % |
| fallback after OUT stops (the plan's bound 2 cycles) | 1.10 | 1.13 | 1.09 | 1.10 | 1.09 |
| offset steps, smallest and largest (the plan's 38 to 60 ps) | 46.4, 47.8 ps | 51.9, 54.7 ps | 48.8, 50.5 ps | 43.9, 46.6 ps | 43.1, 45.8 ps |
| block bench times: integrator, supply, hold, phasecomp, correction (2 minutes each) | 153, 188, 210, 275, 305 s | 170, 186, 216, 284, 291 s | 168, 179, 228, 295, 248 s | 182, 184, 224, 327, 241 s | 189, 167, 220, 288, 199 s |

The loop locks and settles at every corner with the escape check on NEAR and the offset codes from the
auto-zero: the skew after trim is 1.31 to 7.24 ps, and the trimmed acquisition aligns within 4 cycles
of the freezing FB edge. Without mismatch the auto-zero's walk ends at offset codes 4 to 10 (R) and 8
to 16 (F) over the corners where zero is expected, so the untrimmed skew reads 31.13 to 39.82 ps and
the latency codes take up the difference (`autozero_offset` in `signoff/pending`). Each loop bench took
2878 to 3113 s on one thread in CI against the plan's 20 minutes, the auto-zero's walk included; every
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

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy, SciPy,
Matplotlib and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is
SIGNOFF PASS is signed off.

Run the main job, the closed loop on transistors at the typical corner:

    make loop

Run the tests of the measurement code and the benches' decisions:

    make test

`make signoff` runs the whole sign-off at every corner, and `bash .ci/run` is what CI runs. Each block
bench also runs alone, for example `python3 benches/hold.py --corner ss`, or at a crossing given as
process, temperature, supply and passive factor (`--corner ss:-40:0.665:1.2`).

| Target | What it runs |
|---|---|
| `make model` | The model fitted at one corner, its figures and the codes of the logic's calibration on it (`CORNER=tt`) |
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
| `model/` | `run.py`, the model and loop benches; `fit.py` and `fit_*.py`, the model's fit to short block runs; `params.py`, the fitted parameters; `triangle.py`, `trim.py`, `crossing.py`, `correction.py`, `phasecomp.py`, `servo.py`, `hold.py`, `noise.py`, the model's equations; `core.py`, the core's cycle-level step function; `sequence.py`, the logic's sequences on it; `sweeps.py`, the alignment and duty sweeps; `bench.py`, the model bench; `deck.py`, the deck helpers; `measure.py`, the waveform measurements; `mismatch.py`, the threshold mismatch transform |
| `benches/` | One script a block bench (the auto-zero's among them), the crossings script, development decks (`blocks/`), the behavioural loop (`behavioural/`) |
| `sizing/` | gm/ID and delay table sweeps, and their tables |
| `tests/` | pytest for the measurement code and the benches' decisions, `faults/` for the planted faults |
| `signoff/` | `domsaw.toml`, the locked limits copy, `pending` |
| `doc/` | `design_review.rst`, `failures.rst`, plots |
