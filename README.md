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
CLK_IN -[inbuf]-+-CKP/CKN--------------------------------------------+--> [correction: D1 D2 D3,   ]
                +-[dcc]-CKI-> [integrator A] -[hold x2]- C1,C2 -+     |    [replica legs, 2:1+glitch-]-[outbuf]-> CLKOUT
                |             [integrator B] -[hold x2]- C3,C4 -+     |    [free mux                 ]
                |                   ^ band, bias                v     |          ^ OUT
                |                [bias]              [detector R, F] -PR/PF-> [srflop]
                |                                    [swing monitors HI, LO] -> FIRED flags
FB -----[inbuf]-+--FBP/FBN--> [freeze] -FRZ_R, FRZ_F, SLOPE_R, SLOPE_F, ACTIVE-> holds, detectors, correction
                |         --> [phasecomp] -EARLY, LATE, SIGN_R, SIGN_F, TRIP2
                +-> [div4] -CKL 500 MHz-> logic (not built yet)
                +-> [clkdet] -CLK_LOST
```

## Results

Every figure below comes from ngspice on the transistor netlists of `spice/` (schematic, no layout;
every net carries 0.15 fF of wire load). The loop figures come from the `loop` bench, `model/run.py loop`,
run by `signoff run signoff/domsaw.toml` in CI at each corner. The bench drives the pins that the logic
will own (ARM, band, trims, offset delay, flag clear) from bench sources, because the logic is not built
yet.

The figures come from clean-clone runs of `.ci/run` on commits 9830437 and d25082c, which gave the
same figures at tt and ff, at 2.0 GHz,
150 ps initial skew (the escape check switched in the offset delay at both corners), all blocks as
transistors. The loop was run at all four corners. At ff_cold the integrator run found no operating
point. At ss the first run stopped while sizing the clock tree. Commit d25082c fixed that, and in
its run ss acquired but drifted from 7 to 52 ps and back to 30 ps while the integrator servos
settled, so the bench stopped there without figures.

| Row (limit) | tt | ff | Status |
|---|---|---|---|
| lock_typical, locked (1) | 1 | 1 | met |
| skew_after_trim (≤ 15 ps) | 5.79 ps | 9.37 ps | pending: no figure at ss, ff_cold |
| skew_before_trim (reported) | 62.3 ps | 40.1 ps | reported |
| alignment (≤ 4 cycles) | 5 | 5 | pending: missed |
| power (≤ 2 mW, tt) | 0.686 mW | 1.144 mW | met |
| leaf_duty (≤ 3 %) | 0.47 % | 0.48 % | pending: no figure at ss, ff_cold |
| no_runt_loop (≥ 40 %) | 48.5 % | 48.6 % | pending: no figure at ss, ff_cold |

At tt the bench picked band 3 (197 mV swing) and trim codes −18 (rise) and −21 (fall), at about
3 ps a code. Each corner's loop bench took about 14 minutes on one thread (809 s at tt and 861 s
at ff in the run of d25082c), against the plan's 12 minutes. Every other row of the specification
stands in `signoff/pending`.
`doc/lock_transient.png` shows the tt run: the held level H3 freezes at 2.7 ns, and FB lies on CLK_IN
from 5 ns on.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Set-up

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy and pytest, and
`signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.

Run the main job, the closed loop on transistors at the typical corner:

    make loop

Run the tests of the measurement code and the loop bench's decisions:

    make test

`make signoff` runs the whole sign-off at every corner (about 30 minutes on 8 cores), and `bash .ci/run`
is what CI runs. `make sizing` regenerates the gm/ID and delay tables in `sizing/tables/`, and
`make behavioural` runs the loop on the behavioural stand-ins of `benches/behavioural/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, and `domsaw_core.sp`, the analog top |
| `model/` | `run.py`, the loop bench, and `measure.py`, its waveform measurements |
| `benches/` | Block benches (`blocks/`), the behavioural loop (`behavioural/`), corner headers |
| `sizing/` | gm/ID and delay table sweeps, and their tables |
| `tests/` | pytest for the measurement code and the bench's decisions |
| `signoff/` | `domsaw.toml`, the locked limits copy, `pending` |
| `doc/` | `design_review.rst`, `failures.rst`, plots |
