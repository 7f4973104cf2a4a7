#!/usr/bin/env python3
"""Integrator bench"""
import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure  # noqa: E402
from model.deck import PERIOD, BenchError, log  # noqa: E402
from benches import supply  # noqa: E402

BANDS = 8
PLAIN_PERIODS = 5
# The step run kicks C1 once its start from the servos' operating point has died down, watches the
# response and takes the settled level from the last periods.
KICK_PERIOD = 14
STEP_OBSERVE = 9
SETTLED_PERIODS = 4
STEP_STOP = KICK_PERIOD + 1 + STEP_OBSERVE + 2 * SETTLED_PERIODS
RELEASE_PERIODS = 2
# the first band leaves the servos' operating point, whose clocks sit at mid-supply
FIRST_SETTLE_PERIODS = 10
SPEC_LOW, SPEC_HIGH = 1.6e9, 2.4e9
DUTY_RUN_PERIODS = 8
DCC_PERIODS = 28
STEP_TOLERANCE = 1e-3
KICK_CAP = "1.3f"

PARTS = ("xbias vbn vbp vcm vwl vwh vdd 0 bias\n"
         "xinclk clk_in ckp ckn vdd 0 inbuf\n"
         "cckn ckn 0 1.5f\n"
         "xdcc ckp cki ckib vdd 0 dcc\n"
         "xint cki ckib b0 b1 b2 rst vbn vbp vcm c1 c2 vddi 0 integrator\n"
         "xh1 c1 h1 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vbn vdd 0 hold\n"
         "xh2 c2 h2 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vbn vdd 0 hold\n")
# the second integrator's switch gates
OTHER_LOAD = "ccki cki 0 2f\ncckib ckib 0 2f\n"
VECTORS = ["v(c1)", "v(c2)", "v(vcm)", "v(vwl)", "v(vwh)", "v(cki)", "i(vddi)"]


# measurement

def period_means(time_axis, values, starts):
    """Time average of a waveform over each interval between successive start times"""
    means = []
    for begin, end in zip(starts[:-1], starts[1:]):
        chosen = (time_axis >= begin) & (time_axis <= end)
        if np.count_nonzero(chosen) < 3:
            raise BenchError(f"too few points between {begin:.4g} and {end:.4g}")
        means.append(np.trapezoid(values[chosen], time_axis[chosen]) / (time_axis[chosen][-1] - time_axis[chosen][0]))
    return np.array(means)


def step_response(errors, step, tolerance=STEP_TOLERANCE):
    """Overshoot in percent of the step and the last period outside the tolerance

    errors are the per-period means after the step minus the settled mean, step is the jump.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or not np.all(np.isfinite(errors)) or not np.isfinite(step) or step == 0:
        raise BenchError("no step response to judge")
    overshoot = max(0.0, -float(np.min(errors * np.sign(step)))) / abs(step) * 100
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    settle = int(outside[-1] + 1) if len(outside) else 0
    return overshoot, settle


def jump(time_axis, values, at, edge, span=60e-12, guard=5e-12):
    """Voltage step at a time from straight-line fits on either side of the edge"""
    before = (time_axis >= at - span) & (time_axis <= at - guard)
    after = (time_axis >= at + edge + guard) & (time_axis <= at + edge + span)
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise BenchError(f"no ramp around the step at {at:.4g}")
    middle = at + edge / 2
    fit_before = np.polyfit(time_axis[before], values[before], 1)
    fit_after = np.polyfit(time_axis[after], values[after], 1)
    return float(np.polyval(fit_after, middle) - np.polyval(fit_before, middle))


def ramp_slopes(time_axis, values, start, stop, low, high):
    """Chord slopes of the falling and rising ramps at 25 % and 75 % of the swing"""
    chosen = (time_axis >= start) & (time_axis <= stop)
    t, v = time_axis[chosen], values[chosen]
    slopes = {}
    for direction in (-1, +1):
        found = []
        for fraction in (0.20, 0.30, 0.70, 0.80):
            level = low + fraction * (high - low)
            crossing = measure.crossings(t, v, level, direction)
            if len(crossing) == 0:
                raise BenchError(f"the ramp never crosses {level:.3f} V")
            found.append(crossing[0])
        span = 0.1 * (high - low)
        lower, upper = span / abs(found[1] - found[0]), span / abs(found[3] - found[2])
        slopes[direction] = (lower, upper)
    return slopes


def linearity(slopes):
    """Largest change of slope along a ramp, in percent"""
    return max(abs(upper / lower - 1) for lower, upper in slopes.values()) * 100


def band_range(frequency, swing, middle, low_level, high_level):
    """Input frequencies over which a triangle of this swing about a mid-level stays in the window

    The swing scales as 1/f at a fixed current. The band is usable while the peak stays under the
    high level and the trough reaches the low level. The mid-level passed is vcm, the servo's target,
    because a band measured outside its range clips and its own mid-level means nothing there.
    """
    if swing <= 0 or not low_level < middle < high_level:
        raise BenchError(f"band window undefined: swing {swing}, levels {low_level} {middle} {high_level}")
    return frequency * swing / (2 * (high_level - middle)), frequency * swing / (2 * (middle - low_level))


def coverage(ranges, inside=(SPEC_LOW + SPEC_HIGH) / 2):
    """Ends of the gap-free union of band ranges that contains a frequency"""
    ordered = sorted(ranges)
    if not ordered:
        raise BenchError("no band ranges")
    pieces = []
    for low, high in ordered:
        if pieces and low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], high)
        else:
            pieces.append([low, high])
    for low, high in pieces:
        if low <= inside <= high:
            return low, high
    raise BenchError(f"no band covers {inside / 1e9:.2f} GHz")


def smallest_overlap(ranges):
    """Smallest overlap of adjacent bands as a percentage of the lower band's width"""
    if len(ranges) < 2:
        raise BenchError("overlap needs two bands")
    worst = None
    for (low, high), (next_low, _) in zip(ranges[:-1], ranges[1:]):
        share = (high - next_low) / (high - low) * 100
        worst = share if worst is None else min(worst, share)
    return worst


def slowest_slope(ranges, slopes, low=SPEC_LOW, high=SPEC_HIGH, points=81):
    """Smallest ramp slope of the band the band search picks over a frequency range"""
    worst = None
    for frequency in np.linspace(low, high, points):
        covering = [band for band, (lo, hi) in enumerate(ranges) if lo <= frequency <= hi]
        if not covering:
            raise BenchError(f"no band covers {frequency / 1e9:.3f} GHz")
        slope = slopes[max(covering)]
        worst = slope if worst is None else min(worst, slope)
    return worst


# decks

def band_source(bit, schedule):
    """PWL band bit from a list of (time, band)"""
    points = []
    for at, band in schedule:
        level = "{vdd}" if (band >> bit) & 1 else "0"
        if points:
            points.append(f"{at:.5g} {points[-1].split()[1]}")
        points.append(f"{at + 20e-12:.5g} {level}")
    return f"vb{bit} b{bit} 0 pwl(0 {points[0].split()[1]} " + " ".join(points) + ")\n"


def schedule():
    """Band segments and measurement windows of the band sweep, in periods"""
    at = RELEASE_PERIODS + FIRST_SETTLE_PERIODS - PLAIN_PERIODS
    segments = []
    for band in range(BANDS):
        segments.append({"band": band, "start": at, "stop": at + PLAIN_PERIODS})
        at += PLAIN_PERIODS
    return segments


def kick_time(period, phase):
    """Middle of the falling ramp of C1 in a period, with CKI rising at a phase"""
    return period * PERIOD + phase + PERIOD / 4


def dcc_presets(corner, duty):
    """.ic lines for the receiver and corrector, settled at this input duty"""
    name = f"dcc{int(round(duty * 100))}"
    deck_text = corner.preamble(f"corrector at {duty * 100:.0f} % duty") + "vdd vdd 0 {vdd}\n"
    deck_text += deck.clock_source("clk_in", duty=duty)
    deck_text += "".join(line + "\n" for line in PARTS.splitlines() if line.startswith(("xinclk", "cckn", "xdcc")))
    # the switch gates of both integrators
    deck_text += "ccki cki 0 4f\ncckib ckib 0 4f\n"
    stop = DCC_PERIODS * PERIOD
    deck_text += deck.control(["set filetype=ascii", f"tran 1p {stop:.5g} {stop - 2 * PERIOD:.5g} 2p",
                               f"write {name}.raw", f"wrdata {name}.txt v(cki)"])
    deck.simulate(corner, name, deck_text)
    clock = deck.read_table(corner.folder / f"{name}.txt", ["v(cki)"])
    rising = measure.edge_times(clock["time"], clock["v(cki)"], corner.vdd, +1)
    if len(rising) == 0:
        raise BenchError("CKI does not rise in the corrector run")
    phase = float(rising[-1] % PERIOD)
    return deck.corrector_state(corner.folder / f"{name}.raw", stop), phase


def servo_start(corner, band):
    """.ic lines that start the integrator at its servos' operating point at one band

    From a reset the servos take 35 to 50 cycles to recover, which the step and duty runs would
    read as their own overshoot and mid-level error. The start-up bench covers the reset.
    """
    values = supply.servo_presets(corner, band)
    chosen = {}
    for key, value in values.items():
        if key.startswith("xinta."):
            chosen["xint." + key[len("xinta."):]] = value
        elif key.startswith(("xbias.", "xh1.", "xh2.")) or key in ("c1", "c2", "h1", "h2", *supply.BIAS_NETS):
            chosen[key] = value
    if len(chosen) < 20:
        raise BenchError("the servo operating point gave no integrator nodes")
    return supply.preset_lines(chosen)


def integrator_deck(corner, title, duty, presets, bands, stop, kicks=()):
    text = corner.preamble(title) + "vdd vdd 0 {vdd}\nvddi vddi 0 {vdd}\n"
    text += deck.clock_source("clk_in", duty=duty) + PARTS + OTHER_LOAD + presets
    text += "vrst rst 0 0\n"
    for bit in range(3):
        text += band_source(bit, bands)
    points = ["0 0"]
    level = 0
    for at in kicks:
        points.append(f"{at:.5g} {'{vdd}' if level else 0}")
        level = 1 - level
        points.append(f"{at + deck.EDGE:.5g} {'{vdd}' if level else 0}")
    text += f"vkick kick 0 pwl({' '.join(points)})\nckick kick c1 {KICK_CAP}\n"
    # A 2 ps limit put a time point one rounding step from a clock breakpoint at 15.675 ns and
    # stopped ngspice with "timestep too small", so the limit is 1.9 ps.
    # The 10 Gohm shunt of the whole-core decks gives the operating point at ff_cold, where the band
    # mirrors in reset are set by leakage alone
    text += deck.control([f"tran 1p {stop:.5g} 0 1.9p", f"wrdata {title.split()[0]}.txt " + " ".join(VECTORS)],
                         shunt=True)
    return text


def run(corner, name, text):
    deck.simulate(corner, name, text)
    return deck.read_table(corner.folder / f"{name}.txt", VECTORS)


def rising_edges(data, vdd):
    edges = measure.edge_times(data["time"], data["v(cki)"], vdd, +1)
    if len(edges) < 4:
        raise BenchError("CKI does not toggle")
    return edges


def window_figures(data, edges, first, last, vdd):
    """Swing, mid-level, slope and linearity of C1 over whole CKI periods"""
    starts = edges[(edges >= first - PERIOD / 4) & (edges <= last + PERIOD / 4)]
    if len(starts) < 2:
        raise BenchError(f"no whole period between {first:.4g} and {last:.4g}")
    chosen = (data["time"] >= starts[0]) & (data["time"] <= starts[-1])
    values = data["v(c1)"][chosen]
    high, low = float(np.max(values)), float(np.min(values))
    middle = float(np.mean(period_means(data["time"], data["v(c1)"], starts)))
    vcm = float(np.mean(data["v(vcm)"][chosen]))
    slopes = ramp_slopes(data["time"], data["v(c1)"], starts[0], starts[-1], low, high)
    mid_slope = float(np.mean([np.mean(pair) for pair in slopes.values()]))
    return {"swing": high - low, "middle": middle, "vcm": vcm, "linearity": linearity(slopes),
            "slope": mid_slope, "vwl": float(np.mean(data["v(vwl)"][chosen])),
            "vwh": float(np.mean(data["v(vwh)"][chosen])), "high": high, "low": low,
            "power": -float(np.mean(data["i(vddi)"][chosen])) * vdd}


def band_sweep(corner):
    segments = schedule()
    presets, _ = dcc_presets(corner, 0.5)
    presets += servo_start(corner, segments[0]["band"])
    bands = [(0.0, segments[0]["band"])] + [(s["start"] * PERIOD, s["band"]) for s in segments[1:]]
    stop = segments[-1]["stop"] * PERIOD
    data = run(corner, "sweep", integrator_deck(corner, "sweep of the bands", 0.5, presets, bands, stop))
    edges = rising_edges(data, corner.vdd)
    results = []
    for segment in segments:
        first, last = (segment["stop"] - 2) * PERIOD, segment["stop"] * PERIOD
        figures = window_figures(data, edges, first, last, corner.vdd)
        figures["band"] = segment["band"]
        results.append(figures)
        log(f"band {segment['band']}: swing {figures['swing'] * 1e3:.1f} mV, mid {1e3 * (figures['middle'] - figures['vcm']):+.2f} mV, "
            f"slope {figures['slope'] * 1e-9:.3f} mV/ps, linearity {figures['linearity']:.2f} %")
    return results


def step_run(corner, band):
    """Overshoot and settling of the servo after a kick of C1 at one band"""
    presets, phase = dcc_presets(corner, 0.5)
    presets += servo_start(corner, band)
    kick = kick_time(KICK_PERIOD, phase)
    stop = STEP_STOP * PERIOD
    data = run(corner, "step", integrator_deck(corner, f"step at band {band}", 0.5, presets, [(0.0, band)], stop,
                                                 [kick]))
    edges = rising_edges(data, corner.vdd)
    size = jump(data["time"], data["v(c1)"], kick, deck.EDGE)
    after = edges[edges > kick]
    means = period_means(data["time"], data["v(c1)"], after)
    if len(means) < STEP_OBSERVE + SETTLED_PERIODS:
        raise BenchError(f"only {len(means)} whole periods after the kick")
    settled = float(np.mean(means[-SETTLED_PERIODS:]))
    overshoot, settle = step_response(means[:-SETTLED_PERIODS] - settled, size)
    log(f"step at band {band}: {size * 1e3:+.1f} mV, overshoot {overshoot:.1f} %, settles in {settle} periods")
    return overshoot, settle


def working_band(results, frequency=1 / PERIOD):
    """Band that the band search picks at the bench frequency"""
    ranges = [band_range(1 / PERIOD, r["swing"], r["vcm"], r["vwl"], r["vwh"]) for r in results]
    covering = [band for band, (low, high) in enumerate(ranges) if low <= frequency <= high]
    if not covering:
        raise BenchError("no band is usable at the bench frequency")
    return max(covering)


def duty_run(corner, band, duty):
    presets, _ = dcc_presets(corner, duty)
    presets += servo_start(corner, band)
    stop = (RELEASE_PERIODS + DUTY_RUN_PERIODS) * PERIOD
    name = f"duty{int(round(duty * 100))}"
    data = run(corner, name, integrator_deck(corner, f"{name} at band {band}", duty, presets, [(0.0, band)], stop))
    edges = rising_edges(data, corner.vdd)
    figures = window_figures(data, edges, stop - 2 * PERIOD, stop, corner.vdd)
    log(f"{duty * 100:.0f} % input duty at band {band}: mid {1e3 * (figures['middle'] - figures['vcm']):+.2f} mV, "
        f"linearity {figures['linearity']:.2f} %, swing {figures['swing'] * 1e3:.1f} mV")
    return figures


def bench(corner):
    start = time.time()
    results = band_sweep(corner)
    ranges = [band_range(1 / PERIOD, r["swing"], r["vcm"], r["vwl"], r["vwh"]) for r in results]
    for band, (low, high) in enumerate(ranges):
        log(f"band {band} usable from {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    low, high = coverage(ranges)
    overlap = smallest_overlap(ranges)
    slope = slowest_slope(ranges, [r["slope"] for r in results])
    band = working_band(results)
    # mid-level and linearity from settled runs at the working band, since the sweep's short
    # segments still carry each band change
    duties = [duty_run(corner, band, duty) for duty in (0.45, 0.50, 0.55)]
    at_half = duties[1]
    mid_error = max(abs(d["middle"] - d["vcm"]) for d in duties)
    ramp = max(d["linearity"] for d in duties)
    overshoot, settle = step_run(corner, band)

    deck.print_figure("cover_low_ghz", low / 1e9, 3)
    deck.print_figure("cover_high_ghz", high / 1e9, 3)
    deck.print_figure("overlap_pct", overlap, 1)
    deck.print_figure("mid_error_mv", mid_error * 1e3, 2)
    deck.print_figure("linearity_pct", ramp, 2)
    deck.print_figure("overshoot_pct", overshoot, 1)
    print(f"settle_periods = {settle}", flush=True)
    deck.print_figure("slope_min_mv_per_ps", slope * 1e-9, 3)
    print(f"band_at_2ghz = {band}", flush=True)
    deck.print_figure("power_uw", at_half["power"] * 1e6, 1)
    log(f"integrator bench {time.time() - start:.0f} s")
    return results, ranges


def main(argv=None):
    parser = argparse.ArgumentParser(description="integrator bench")
    parser.add_argument("--corner", help="tt, ss, ff, ff_cold or process:temp:vdd:rfac")
    args = parser.parse_args(argv)
    try:
        bench(deck.Corner(args.corner))
    except (BenchError, ValueError, OSError) as error:
        print(f"[integrator] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
