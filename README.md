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
                +-> [div4] -CKL 500 MHz-> domsaw_ctrl <-> register port, LOCK, STATUS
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

SIGN_R tells the logic whether FB's rising edge comes after CLK_IN's, and SIGN_F the same for the
falling edges. Each comes from an arbiter: two cross-coupled NAND gates raced by CKP and FBP (CKN and
FBN), whose result is captured once both edges have arrived. The decision therefore lies where the two
receivers' outputs arrive together, with no flop setup time in it, and the latency walk that ends where
SIGN reverses leaves the leaf within a few ps of CLK_IN at the pins.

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

## Control logic

domsaw_ctrl (`rtl/domsaw_ctrl.sv`, with its synchroniser, vote and register-port submodules) is
synthesisable SystemVerilog clocked by CKL. It drives every core input of the table above from
registers and reads every core flag it uses (EARLY, LATE, SIGN_R, SIGN_F, TRIP2, NEAR, FIRED_R,
FIRED_F, FIRED_HI, FIRED_LO, D1, STOP) through a two-flop synchroniser. RST_N clears it
asynchronously and is released through two flops. CLK_LOST resets the sequencer asynchronously, so
LOCK falls, BYP rises and STATUS reads 15 while the clock is missing; the registers keep their
values, and a full start-up follows when the clock returns. The flags of the cycle after a clear are
not read, because they still come from before it.

After reset the sequencer holds the integrators in reset for 64 CKL cycles and lets the servos settle,
searches the band from the top for the highest one whose swing stays below VWIN_HI and reaches
VWIN_LO, and makes the escape check: the offset steps are added one at a time, the flags stay clear
until the new position's FB edges are through the tree, and NEAR is read; past four the steps are
removed one at a time below the starting count. The auto-zero then freezes both holds of each
detector at one instant and walks each offset code down from +28 until its FIRED flag sets. After a
second escape check it arms with TRIP2 masked, and once both detectors have fired it walks each
latency code one LSB at a time on SIGN (three synchronised samples that agree, or a majority of eight)
until the sign reverses. The walk starts with a flag clear, and LOCK rises during it once three
samples in a row show neither EARLY nor LATE, that is with the skew inside the trip threshold; EARLY or
LATE clears it again. TRIP2 stays masked until the walk ends; the logic then clears the flags, unmasks
TRIP2 and enters lock after three clean samples.

In lock the refinement goes on: a latency code steps by one LSB on a majority of eight SIGN samples, at
most once in 64 input cycles. A step against the previous one waits four times as long and parks the
code; from a park, a step back into the bracket just left is a probe, taken at most once in 1,024
input cycles and undone at the next step, so the code holds still around lock and a slow drift is
followed on both sides. TRIP2 starts a relock: bypass, 20 input cycles of re-tracking, the band check,
the escape check from the count in use, and an acquisition with the codes in hand. NEAR on a crossing,
a detector that stays silent after a step, or STOP takes the last step back, adds one offset step and
relocks, and that count stays blocked to the escape check until LOCK has held for 256 CKL cycles; after
the fifth such loss the logic stops in bypass (STATUS 13). A relock whose first eight SIGN samples on
an edge are unanimous on the same side as at the LOCK before reruns the walk under LOCK. Where no band
fits, the sequencer stops in bypass with LOCK low and STATUS[5] set.

| Addr | Register | Fields |
|---|---|---|
| 0 | MODE | [1:0] 0 lock, 1 hold, 2 bypass; [4] override band; [5] override latency trims; [6] override offset trims; [7] write 1 to force one relock (reads 0) |
| 1 | BAND | [2:0] band in use, [5:3] offset steps in use (read only) |
| 2, 3 | TRIM_R, TRIM_F | signed latency codes in use, −127 to 127 |
| 4 | STATUS | [3:0] state, [4] LOCK, [5] band search failed, [6] a write was ignored (cleared by reading STATUS), [7] calibration done |
| 5 | RELOCKS | saturating count of relocks |
| 6, 7 | OFFS_R, OFFS_F | signed offset codes in use, −63 to 63 |

The register port is a four-phase handshake on REG_REQ and REG_ACK; REG_RDATA holds the addressed
register's value at the access. A write is taken only where it means something: MODE with a mode of
0 to 2 and bits 3:2 clear, BAND, TRIM and OFFS only while their override bit is set and with a value
in range. Any other write, and every write to STATUS or RELOCKS, is dropped and sets STATUS[6]. Setting
an override copies the value in use into the register, so nothing moves until you write a new value.
Hold mode keeps the codes and never relocks (a trip clears LOCK only); bypass mode leaves the loop
idle with BYP high; returning to lock mode from either relocks.

| STATUS[3:0] | State |
|---|---|
| 0 | reset |
| 1 | capacitor reset and servo settling |
| 2 | band search |
| 3 | escape check |
| 4 | auto-zero |
| 5 | acquisition |
| 6 | latency walk |
| 7 | waiting for LOCK |
| 8, 9 | locked in lock mode, in hold mode |
| 10 | relock |
| 11 | bypass mode |
| 12 | band search failed |
| 13 | crossing lost at every offset step |
| 15 | no clock (CLK_LOST) |

Every wait and sample count is a parameter of domsaw_ctrl (CAP_RESET, BAND_SETTLE, ESCAPE_FLUSH,
RETRACK, AGREE, MAJORITY, TRACK_EVERY, REVERSAL, PROBE_EVERY and the rest); the logic bench uses the
defaults and prints that none is shortened.

## Results

Every figure below comes from ngspice on the transistor netlists of `spice/` (schematic, no layout;
every net carries 0.15 fF of wire load). The loop, block and model figures come from the clean-clone
run of `.ci/run` on commit 918413c, which took 3,474 s and ended SIGNOFF OPEN: every row of the
specification was met there or stands in `signoff/pending`, and the three planted faults were caught.
Figures of the offset steps and the auto-zero with a 3σ detector offset come from the benches that CI
runs beside sign-off (`make extra-benches`), and the model rows from the `model` bench (see Model
below).

The loop rows come from the `loop` bench (`model/run.py loop`) at each corner. domsaw_ctrl does not
act in this run: the bench drives the pins that the logic owns (ARM, AZ, BYP, band, offset steps,
offset and latency codes, flag clear, TRIP2 enable) from bench sources, and it runs the whole core as
one ngspice run that stops wherever the logic would act and goes on with the new pin values. Before
that run it takes the offset codes from the auto-zero bench's walk at the corner
(`benches/autozero.py`, the core's front part), the band from the integrator's swing and the tree's
stage delays from short runs. In the one run it then reads the direct latency in bypass with FB held
low, sizes and connects the tree for 150 ps of initial skew, adds one offset step to read its size, and
makes the escape check as the logic does: at each step count the flags stay cleared until the new FB
edges are through the tree, then NEAR samples them for three cycles, and a step is added while NEAR is
set.

The bench then arms an untrimmed acquisition with TRIP2 masked and walks both latency codes from zero
on SIGN_R and SIGN_F, one LSB at a time, until each edge's SIGN reverses, and keeps the first code that
reads reversed, as domsaw_ctrl's walk does. It reads SIGN once a cycle. While SIGN holds its first
value, the codes step one LSB a cycle; once SIGN has reversed, a code backs off three LSB, one more
than a reading can lag the code, and steps one LSB every three cycles until SIGN reverses again. The
bench then relocks with those codes as the plan's relock does (register bypass, disarm, 20 cycles of
re-tracking, ARM) and reads the skew once the last 8 cycles have moved less than 1 ps and span less
than 2 ps, going on two cycles at a time for at most 16 more. The trim step in the table is the
settled skew less the untrimmed skew, over the code. The block rows come from the block benches of
`benches/` in the same run, and the offset steps and the auto-zero with a 3σ detector offset from
`make extra-benches`, which CI runs beside sign-off.

The loop figures hold for CLK_IN from a 50 Ω source with 25 ps edges (0 to 100 %) and FB from the
bench's tree of the kit's INVx2_ASAP7_75t_R cells, with the node load that the tree's delay asks for
(the tree row of the table, 3.4 to 5.0 fF). SIGN decides where the two receivers' outputs arrive
together, so its decision point moves with the FB edge rate at the pin. The phase comparator bench
reads it with the same CLK_IN and FB from a four-stage tree of those cells at 1 and 5 fF a node: from
1.8 to 4.2 ps (FB late) with FB edges of 7 to 17 ps from 10 to 90 %, and from −4.2 to +1.8 ps with
edges of 19 to 49 ps. A leaf whose edges are faster or slower than these moves the static skew
further.

The supply row ripples the supply of the receiver, corrector, reference, both integrators, the four
holds, both detectors and the output flop by 20 mV peak-to-peak at 50 MHz, with both held levels
frozen, and reads the peak-to-peak deviation of the OUT edges from a clean run over the second ripple
period, once the receivers and servos have built their response.

| Row (limit) | tt | ss | ss_cold | ff | ff_cold |
|---|---|---|---|---|---|
| lock, locked (1) | 1 | 1 | 1 | 1 | 1 |
| skew_after_trim (≤ 15 ps), after the walk on SIGN | 1.35 ps | 6.23 ps | 7.11 ps | 3.53 ps | 5.37 ps |
| skew of the rising and falling FB edges after trim | 1.35, 0.26 ps | -6.23, -2.34 ps | -7.11, -0.68 ps | -0.61, -3.53 ps | 5.37, 1.61 ps |
| skew drift and span over the last 8 cycles (< 1 and < 2 ps to count as settled) | 0.23, 0.40 ps | 0.80, 0.54 ps | 0.68, 0.50 ps | 0.10, 0.36 ps | 0.18, 0.48 ps |
| cycles run past the first look until settled | 0 | 4 | 0 | 0 | 0 |
| skew_before_trim (reported; the plan's bound 15 ps) | 35.64 ps | 40.45 ps | 31.92 ps | 38.40 ps | 37.22 ps |
| trim step in the loop, rise and fall (the plan's bound 2 ps a code) | 1.15, 1.07 ps | 1.61, 1.26 ps | 1.42, 1.09 ps | 1.34, 1.23 ps | 1.15, 1.15 ps |
| trim step at the slowest slope, hold bench | 1.76 ps | 1.65 ps | 1.71 ps | 1.81 ps | 1.83 ps |
| latency codes where SIGN reversed, rise and fall | -25, -33 | -29, -34 | -24, -30 | -23, -34 | -24, -31 |
| cycles of the walk on SIGN | 43 | 44 | 40 | 44 | 39 |
| offset codes from the auto-zero, R and F | 7, 12 | 7, 10 | 4, 8 | 10, 16 | 9, 15 |
| alignment (≤ 4 cycles) | 4 | 3 | 3 | 4 | 4 |
| power (≤ 2 mW, tt) | 1.35 mW | 1.22 mW | 0.97 mW | 2.08 mW | 1.49 mW |
| leaf_duty (≤ 3 %) | 0.18 % | 0.81 % | 1.32 % | 0.62 % | 0.72 % |
| no_runt_loop (≥ 40 %) | 48.57 % | 47.51 % | 48.26 % | 47.75 % | 48.50 % |
| band, offset steps from the escape check | 5, 1 | 5, 2 | 7, 2 | 2, 1 | 4, 0 |
| tree stages and load on each node | 12, 4.73 fF | 6, 3.37 fF | 6, 4.65 fF | 20, 4.42 fF | 22, 4.96 fF |
| one offset step in the loop, step counts that NEAR blocked | 44.56, 1 | 54.28, 2 | 49.12, 2 | 42.56, 1 | 35.66, 0 |
| mid-level change a cycle at the end of the escape check (the plan's bound 0.5 mV) | 5.75 mV | 3.61 mV | 1.52 mV | 3.59 mV | 8.87 mV |
| mid-level change in the cycle before the trimmed freeze | 4.24 mV | 3.28 mV | 6.33 mV | 4.74 mV | 9.92 mV |
| loop bench time (20 minutes) | 2292 s | 2341 s | 2350 s | 2231 s | 2270 s |
| band_low (≤ 1.6 GHz) | 0.552 GHz | 0.506 GHz | 0.329 GHz | 1.096 GHz | 0.663 GHz |
| band_high (≥ 2.4 GHz) | 5.127 GHz | 4.393 GHz | 2.894 GHz | 8.126 GHz | 6.109 GHz |
| band_overlap (≥ 10 %) | 38.9 % | 35.6 % | 27.0 % | 35.6 % | 40.2 % |
| servo step, overshoot and settling (the plan's 10 % and 8 periods) | 16.0, 6 | 14.0, 7 | 27.1, 7 | 12.0, 7 | 21.0, 5 |
| supply_jitter (≤ 10 ps p-p) | 4.93 ps | 12.83 ps (miss) | 5.02 ps | 8.69 ps | 2.97 ps |
| hold_drift (≤ 10 ps) | 1.32 ps | 4.60 ps | 1.13 ps | 3.77 ps | 1.89 ps |
| C4 shift when H3 freezes (the plan's bound 1 ps) | 0.10 ps | 0.29 ps | 1.40 ps | 0.66 ps | 0.32 ps |
| duty_mismatch (≤ 3 %, ss and ss_cold) |  | 2.05 % | 1.75 % |  |  |
| duty design target, mean plus 3σ (3 %) |  | 3.14 % | 2.82 % |  |  |
| duty_mismatch_seeds (≥ 20) |  | 20 | 20 |  |  |
| relock_trigger (≤ 40 ps) | 32.5 ps | 35.0 ps | 40.0 ps | 27.5 ps | 30.0 ps |
| smallest threshold (the plan's 25 ps) | 27.5 ps | 27.5 ps | 32.5 ps | 22.0 ps | 27.5 ps |
| NEAR window sides, narrowest and widest (the plan's 40 to 60 ps) | 46.7, 53.4 ps | 35.0, 67.6 ps | 53.2, 64.9 ps | 35.1, 45.8 ps | 34.5, 50.4 ps |
| NEAR after a clear, from a stale sample (0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| sign_reversal, the project's row (≤ 13 ps) | 4.2 ps | 4.2 ps | 4.2 ps | 3.0 ps | 4.2 ps |
| SIGN_R and SIGN_F reversal, FB skew at the pins (late positive), leaf at 1 fF a node | 3.0, 4.2 ps | 1.8, 3.1 ps | 3.0, 4.2 ps | 3.0, 3.0 ps | 4.2, 4.2 ps |
| SIGN_R and SIGN_F reversal, FB skew at the pins (late positive), leaf at 5 fF a node | -0.6, -0.6 ps | -4.2, -1.6 ps | -3.0, -1.8 ps | 0.6, 0.6 ps | 0.6, 1.8 ps |
| FB rise and fall at the pin, 10 to 90 %, leaf at 1 fF a node | 11.5, 9.6 ps | 17.2, 13.8 ps | 12.9, 10.9 ps | 10.5, 9.0 ps | 8.2, 7.3 ps |
| FB rise and fall at the pin, 10 to 90 %, leaf at 5 fF a node | 31.6, 26.8 ps | 48.5, 39.3 ps | 37.3, 31.8 ps | 27.5, 23.7 ps | 21.7, 19.2 ps |
| no_runt_correction (≥ 40 %) | 44.2 % | 43.8 % | 45.0 % | 43.7 % | 44.6 % |
| fallback after OUT stops (the plan's bound 2 cycles) | 1.10 | 1.13 | 1.09 | 1.10 | 1.09 |
| offset steps, smallest and largest (the plan's 38 to 60 ps) | 46.4, 47.8 ps | 51.9, 54.7 ps | 48.8, 50.5 ps | 43.9, 46.6 ps | 43.1, 45.8 ps |
| block bench times: integrator, supply, hold, phasecomp, correction (2 minutes each) | 70, 171, 71, 298, 122 s | 63, 166, 67, 269, 118 s | 60, 177, 74, 278, 115 s | 64, 153, 81, 276, 142 s | 68, 156, 81, 275, 158 s |
| random_jitter, model (≤ 2.5 ps rms; stretch 1.2) | 2.38 ps | 3.29 ps | 2.78 ps | 2.65 ps | 1.93 ps |
| relock_interval at ff, model (stretch ≥ 5,000 cycles) |  |  |  | 30,184 cycles |  |
| alignment_any_skew at 2.0 GHz, model (≤ 4 cycles) | 5 | 5 | 5 | 5 | 5 |
| duty_follows, model (≤ 3 %) | 1.55 % | 2.77 % | 1.00 % | 2.74 % | 1.27 % |
| model bench time (the plan's 5 minutes) | 239 s | 231 s | 239 s | 215 s | 259 s |

The loop locks and settles at every corner with the escape check on NEAR, the offset codes from the
auto-zero and the latency codes from the walk on SIGN: the skew after trim is 1.35 to 7.11 ps, and
the trimmed acquisition aligns within 4 cycles of the freezing FB edge. The walk ends where SIGN
reverses, so the skew after trim follows the SIGN reversal of the phase comparator bench, plus up to
one trim step and the relock's own settling. Without mismatch the auto-zero's walk ends at offset
codes 4 to 10 (R) and 8 to 16 (F) over the corners where zero is expected, so the untrimmed skew
reads 31.92 to 40.45 ps and the latency codes take up the difference (`autozero_offset` in
`signoff/pending`). Each loop bench took 2231 to 2350 s on one thread in CI against the plan's 20
minutes, the auto-zero's walk and 39 to 44 cycles of the latency walk included; every row that is not
met is listed with its reason in `signoff/pending`, which CI prints.

### Model

The model bench (`python3 model/run.py model`, or `make model CORNER=ss`) fits the core at one corner
from short ngspice runs of its blocks on the corner's own header and netlist, and then works in NumPy
and SciPy alone. It prints every fitted parameter, runs the logic's start-up sequence on the model's
core and prints the codes it finds, and prints the model's figures. The fit has three parts:

| Part | Runs | Parameters |
|---|---|---|
| `model/fit_integrator.py` | the reference's operating point; receivers and corrector at 45, 50 and 55 % duty; a band sweep and a servo step; `.noise` of the integrators with CKI held; the holds frozen and tracking; the trim DACs | band swings, the triangle's shape, CKI's lag and duty, servo time constant and overshoot, current noise, integrating capacitance, held capacitance and kT/C, leakage, trim LSBs |
| `model/fit_timing.py` | `.noise` of a detector at the crossing; a freeze run; the correction stage on a settled sawtooth; outbuf into the root's load | detector noise, offset sigma and delay, freeze lag, crossing, replica and direct latencies, the running holds' lag, the triangle's mirror error |
| `model/fit_phasecomp.py` | the phase comparator at 2.0 GHz, searched by bisection; outbuf's four steps | EARLY and LATE thresholds, NEAR's six window sides, the offset steps |

The model's core (`model/core.py`) is event-driven: `Core.step(pins)` advances one CKL cycle of four
input cycles with the logic's pins held and returns the flags the logic reads, for any tree delay,
input frequency, input duty and detector offsets. `model/sequence.py` drives it as the plan's logic
will: capacitor reset, band search, escape check on NEAR, offset auto-zero on FIRED, acquisition, the
latency walk on SIGN one LSB at a time (without the LOCK that the logic raises during it), LOCK,
refinement in lock and relock with the codes in hand.
Its phase comparator takes SIGN as an ideal sample of FB at each CLK_IN edge, while the arbiters of
the circuit reverse within a few ps of that point, by the FB edge rate (`model_sign` in
`signoff/pending`). The loop bench makes its own calibration on transistors and does not start from
the model's codes; the calibration rows below and the loop table's latency codes give both.

Random jitter is an estimate from device noise and simulated sensitivities, not the jitter of a
transient. Each output edge takes the detector's input-referred `.noise` over its whole band (each
edge samples it, so it folds into the 10 kHz to 1 GHz band), the tracking hold's kT/C, and the
wander of the running triangle's mid-level under the integrators' current noise over the servo's
restoring time, each divided by the simulated slope. The output path's gates are not in the estimate.
The relock interval is the time for the held level's leakage to move the skew from its static value
to the nearer trip threshold, without and with the logic's tracking in lock. Alignment counts input
cycles from the freezing FB edge until every FB edge stays within 15 ps, over initial skews in 5 ps
steps across the period and trees of 0 to 1,000 ps, with the latency codes of the calibration at
2.0 GHz and 50 % duty and those that cancel the residual elsewhere. The leaf duty error is taken over
input duty of 45 to 55 % and skews across the period.

The model rows below come from the `model` bench of the clean-clone run of `.ci/run` on commit
918413c: model figures, fitted at each corner to short runs of the transistor netlists.

| Figure (limit) | tt | ss | ss_cold | ff | ff_cold |
|---|---|---|---|---|---|
| random_jitter, rms (≤ 2.5 ps; stretch 1.2) | 2.379 ps | 3.287 ps | 2.782 ps | 2.653 ps | 1.931 ps |
| of which detector, integrators' wander, kT/C | 0.476, 2.274, 0.513 ps | 0.764, 3.139, 0.602 ps | 0.467, 2.707, 0.441 ps | 0.850, 2.411, 0.708 ps | 0.418, 1.809, 0.531 ps |
| relock interval without tracking (stretch ≥ 5,000 cycles at ff) | 83679 | 106933 | 190841 | 30184 | 50916 |
| relock interval with the logic's tracking | 462638 | 632677 | 943145 | 223890 | 330825 |
| alignment_any_skew at 2.0 GHz (≤ 4 cycles) | 5 | 5 | 5 | 5 | 5 |
| worst tree at 2.0 GHz, 50 % | 700 ps | 650 ps | 650 ps | 750 ps | 750 ps |
| alignment at 1.6 GHz, 45, 50, 55 % | 5, 5, 5 | 5, 5, 5 | 5, 5, 5 | 5, 5, 5 | 5, 5, 5 |
| alignment at 2.0 GHz, 45, 50, 55 % | 5, 5, 5 | 5, 5, 5 | 5, 5, 5 | 5, 5, 5 | 5, 5, 5 |
| alignment at 2.4 GHz, 45, 50, 55 % | 6, 6, 6 | 5, 5, 5 | 5, 5, 5 | 6, 6, 6 | 6, 6, 6 |
| duty_follows, 45 to 55 % (≤ 3 %) | 1.550 % | 2.770 % | 1.001 % | 2.739 % | 1.269 % |
| calibration: band, offset steps | 5, 1 | 5, 2 | 7, 2 | 2, 2 | 4, 0 |
| calibration: offset codes R, F | -1, -1 | -1, -1 | -1, -1 | -1, -1 | -1, -1 |
| calibration: latency codes R, F | -14, -12 | -18, -15 | -16, -12 | -9, -15 | -10, -9 |
| model bench time (plan 5 minutes) | 239 s | 231 s | 239 s | 215 s | 259 s |

| Fitted parameter | tt | ss | ss_cold | ff | ff_cold |
|---|---|---|---|---|---|
| servo_tau | 1427 ps | 2199 ps | 1876 ps | 1559 ps | 862.9 ps |
| servo_overshoot | 22.13 % | 15.08 % | 25.98 % | 18.46 % | 23.57 % |
| integrator_noise | 120.6 pA^2/Hz | 158.3 pA^2/Hz | 142.5 pA^2/Hz | 84.17 pA^2/Hz | 84.05 pA^2/Hz |
| integrating_cap | 103.2 fF | 120.4 fF | 116.6 fF | 90.48 fF | 85.77 fF |
| hold_cap | 25.56 fF | 29.28 fF | 28.78 fF | 21.58 fF | 21.39 fF |
| ktc_v | 436.9 uV | 458.7 uV | 351.4 uV | 568.7 uV | 433.2 uV |
| leak_current | 15.7 pA | 12.22 pA | 8.527 pA | 25.92 pA | 18.47 pA |
| lsb_latency | 1.03 mV | 1.007 mV | 1.004 mV | 1.039 mV | 1.033 mV |
| detector_noise_v | 405.8 uV | 582.6 uV | 371.9 uV | 682.3 uV | 341.2 uV |
| detector_delay | 30.76 ps | 36.46 ps | 33.38 ps | 26.01 ps | 25.94 ps |
| freeze_lag | 22.29 ps | 24.22 ps | 22.31 ps | 18.26 ps | 18.85 ps |
| crossing_latency | 113.7 ps | 150.4 ps | 128.4 ps | 104.6 ps | 89.95 ps |
| replica_latency | 390.9 ps | 506.8 ps | 485.9 ps | 324.8 ps | 305.5 ps |
| direct_latency | 129.9 ps | 170.1 ps | 147.3 ps | 118.2 ps | 102.9 ps |
| trip_early | 30.55 ps | 30.55 ps | 36.02 ps | 25.08 ps | 27.91 ps |
| trip_late | 32.11 ps | 32.89 ps | 37.58 ps | 27.42 ps | 29.28 ps |
| cki_lag | 143.6 ps | 186.2 ps | 183.8 ps | 115.3 ps | 109.2 ps |

The model misses two of its rows, both listed in `signoff/pending`. Random jitter reads 1.93 to
3.29 ps against 2.5 ps, and the integrators' wander carries most of it: the sink mirror's diode and
its feed reach the integrating node at the mirror ratio of 5.9, and the servo restores the mid-level
over 0.9 to 2.2 ns. Alignment takes 5 cycles at 2.0 GHz at every corner once the tree passes 650 to
750 ps, because the handover takes the OUT edge a period after D1 and the new edges then cross the
tree. The leaf duty error is met at every corner, at most 2.77 % at ss. Most of it at ff comes from
CKI as the integrators see it: with both integrators and the correction stage on CKI, CKI settles at
49.39 % duty at ff and 48.84 % at ss (`cki_duty_loaded` in `signoff/pending`), which tilts the two
detectors' mirror errors against each other across the freeze phase. The relock interval at ff meets
its stretch row with 30,184 cycles, but it rests on the held node's static leakage (0.75 ps per
1,000 cycles at ff), while the hold bench on transistors reads 3.77 ps per 1,000 cycles with the
triangle swinging beside the hold; at that drift the interval would be about 6,000 cycles. The
calibration's latency codes (−9 to −18) lie 8 to 22 LSB short of the codes where the loop's walk on
transistors ends (−23 to −34), largely because the transistor auto-zero ends at offset codes of 4 to
16 where the model's ends at −1 (`model_codes` in `signoff/pending`).

The planted fault `dcc_load` (`tests/faults/dcc_load.patch`) halves the corrector's error amplifier
load, which leaves CKI 2 to 3 % below 50 % duty. Sign-off's fault check counted it as caught in the
run above. In development runs of the model bench it moved the duty row to 4.23 % at tt, 7.04 % at
ss, 3.40 % at ss_cold, 6.70 % at ff and 3.80 % at ff_cold, and at ss and ss_cold the fit needed
its longer receiver and replica runs, because the faulty corrector settles slowly. In the fault
check of the run above the faulty model bench read the same duty figures and took 570 s at ss and
548 s at ss_cold.

`doc/jitter_<corner>.png` shows the random jitter by source at each corner. The model bench draws it
(`plot_jitter` in `model/noise.py`) into its run folder. The committed copies come from the
clean-clone run on commit 89bee88, whose jitter figures the run above repeats.

### Logic

The logic rows come from the `logic` bench (`benches/logic.py`) of the clean-clone run of `.ci/run`
on commit bd75a5a, which took 2,879 s and ended SIGNOFF OPEN, every failed row listed in
`signoff/pending` and the three planted faults caught. The bench compiles domsaw_ctrl with its
default waits (none is shortened) in Icarus and runs each case as its own cocotb simulation, one
process a case on up to eight cores. Each case closes the loop around the model's core
(`model/core.py`) at a corner's fit: at every CKL cycle the logic's pins go to `Core.step` and the
core's flags come back to the logic's synchronisers. The fits are kept in `tests/cases/fits/`; `make
fits` makes them again from the netlists of `spice/` (model figures, not transistor runs). The bench
also runs the Icarus reset test, which counts unknown output bits in reset, after its release, with a
reset between clock edges and with CLK_LOST. A failed check stays in the count; no case is dropped
for failing.

| Row (limit) | Figure |
|---|---|
| logic_failures (0) | 0 failed checks |
| logic_cases (≥ 6) | 42 of 42 cases run to their end |
| logic_reset (0) | 0 unknown output bits |
| planted fault `logic_lock_clear` | caught (the relocks never hold LOCK) |
| LOCK after alignment in the eight relock checks (32 input cycles) | 28 input cycles in seven, 32 in one (`half_period`, the step across T/2) |
| LOCK after alignment in the five start-up and six duty cases (32 input cycles) | 28 input cycles at most (`startup_ff_cold`, `duty_55_1.6GHz`); at tt, ss and ss_cold LOCK comes 44 to 172 input cycles before alignment, with the skew inside the trip threshold but not yet within 15 ps |
| bench time | 23 s on up to 8 cores beside the other benches |

| Cases | What each checks |
|---|---|
| `startup_<corner>` (tt, ss, ss_cold, ff, ff_cold) | lock from reset at 150 ps initial skew; LOCK within 32 input cycles of the first CKL cycle with every FB edge within 15 ps; TRIP2 masked from ARM to the walk's end; band, steps and codes as the model's own sequence finds them (offsets within 1 LSB, latency codes within 2); skew within 15 ps; STATUS |
| `tree_step_100ps_<corner>`, `tree_step_250ps`, `forced_relock`, `half_period` | LOCK falls, the relock re-tracks at least 20 input cycles before ARM, LOCK within 32 input cycles of the first CKL cycle with every FB edge within 15 ps, skew after |
| `below_range` (0.2 GHz), `above_range` (12 GHz) | band search fails with BYP high, ARM and LOCK low, STATUS[5] set |
| `clock_stop_200ns` | CLK_LOST clears LOCK, forces BYP, STATUS reads 15; a new start-up locks |
| `reset_in_<state>` (nine states) | outputs at their reset values in reset, LOCK after it, MODE back to 0 |
| `register_writes` | every register read, written with its own value and with values that mean nothing: dropped writes set STATUS[6], nothing moves, no relock |
| `duty_<45, 55>_<1.6, 2.0, 2.4>GHz` | start-up, as the `startup_<corner>` cases, and skew at input duty of 45 and 55 % |
| `duty_step_50_to_45` | tracked in lock with no relock; two forced relocks at 45 % duty, the second rerunning the walk under LOCK; RELOCKS stays at 2 |
| `trough_1.6GHz_45` | a tree where the walk brings a crossing to a switching edge: the logic steps back, adds an offset step, relocks and locks |
| `drift_in_lock` | 8 ps of crossing latency over 16,000 input cycles: no relock, skew within 15 ps, codes follow; afterwards one code for at least 85 % of the cycles, one-LSB probes only (93 % on both edges in this run) |
| `escape_<1.6, 2.4>GHz_<45, 55>` | from the tree whose escape check is blocked at the most counts: steps change one at a time, the count as the model's sequence finds it |
| `offset_3sigma_r`, `offset_3sigma_f` | the auto-zero takes up a 3σ detector offset within 1.5 LSB |
| `modes` | hold mode never relocks and keeps its codes, bypass mode idles with BYP high, lock mode relocks after each |

The cases run around a noiseless model, so SIGN is deterministic; how the tracking behaves with a
noisy SIGN on transistors is not yet known.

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
runs) on commit be3c950, whose netlists and benches are those of the CI run above except for the
phase comparator's SIGN arbiters, the phase comparator bench's SIGN search and the supply bench's
reading, at four crossings
of the specification's ranges: slow and cold with passives −20 % (ss, −40 °C, 0.665 V), fast and hot
at low supply (ff, 125 °C, 0.665 V, passives −20 %), fast devices with passives +20 % (ff, 125 °C,
0.735 V) and slow devices with passives −20 % (ss, 125 °C, 0.665 V). Slow and cold with passives
+20 % is the corner ss_cold. A miss is marked against the limit of the row at the corners of the
specification, or against the plan's bound where no row applies. The supply bench of that commit took
twice the largest deviation in the first half ripple period; it has not run at the crossings since
it reads the whole second period.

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
| supply, jitter (≤ 10 ps), earlier half-period reading | 5.85 ps | 9.49 ps | 5.61 ps | 12.29 ps (miss) |
| duty, error over 20 seeds (≤ 3 %) and design target | 1.48 %, 2.54 % | 1.82 %, 3.27 % (target miss) | 1.64 %, 2.76 % | 1.56 %, 2.74 % |

At slow and cold with passives −20 % the phase comparator bench stopped in its flag run, because an
FB edge inside the window did not set NEAR. At ss with passives −20 % the correction bench read a
narrowest pulse of 34.0 % in bypass. The cause is not yet found; the output buffer, whose steps now
run from the reference, is the block that changed since the last crossings run. These cases are listed under `crossings` in
`signoff/pending`.

## Set-up

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys
with read_slang, Python 3.11 with NumPy, SciPy, Matplotlib, pytest and cocotb, and `signoff`, the
project's sign-off command. Only a run whose last line is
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
| `make logic` | domsaw_ctrl around the model's core at every corner's fit, and its reset test |
| `make fits` | The model's fit at every corner, written to `tests/cases/fits/` for the logic bench |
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
| `rtl/` | `domsaw_ctrl.sv` and its submodules |
| `model/` | `run.py`, the model and loop benches; `fit.py` and `fit_*.py`, the model's fit to short block runs; `params.py`, the fitted parameters; `triangle.py`, `trim.py`, `crossing.py`, `correction.py`, `phasecomp.py`, `servo.py`, `hold.py`, `noise.py`, the model's equations; `core.py`, the core's cycle-level step function; `sequence.py`, the logic's sequences on it; `sweeps.py`, the alignment and duty sweeps; `bench.py`, the model bench; `deck.py`, the deck helpers; `measure.py`, the waveform measurements; `mismatch.py`, the threshold mismatch transform |
| `benches/` | One script a block bench (the auto-zero's among them), the crossings script, development decks (`blocks/`), the behavioural loop (`behavioural/`) |
| `sizing/` | gm/ID and delay table sweeps, and their tables |
| `tests/` | pytest for the measurement code and the benches' decisions, `logic/` for the cocotb bench and the reset test, `cases/fits/` for the model's fits that the logic bench uses (generated by `make fits`), `faults/` for the planted faults |
| `signoff/` | `domsaw.toml`, the locked limits copy, `pending` |
| `doc/` | `design_review.rst`, `failures.rst`, plots |
