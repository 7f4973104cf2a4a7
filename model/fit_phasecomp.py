#!/usr/bin/env python3
"""Phase comparator and offset step fit"""
import argparse
import copy
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure  # noqa: E402
from model.deck import BenchError, log  # noqa: E402
from benches import outbuf as outbuf_bench, phasecomp as phasecomp_bench  # noqa: E402

PS = 1e-12
RESOLUTION = 2.5
# Brackets in ps as (inside, outside), each spanning its sides over the corners: at ss the falling
# window sits about 12 ps late of its CKI edge, so its sides there lie far from those at tt. Five
# tests narrow a 48 ps bracket to 1.5 ps, leaving room for edges that land up to 0.5 ps off their
# targets. A boundary beyond an end moves the bracket out there, at a few more runs.
BRACKETS = {"threshold": (20.0, 45.0), "window": (26.0, 74.0)}
RUN_LIMIT = 7
# A relative tolerance of 3e-3 ran the comparator 1.5 times as fast as the default and moved the
# edges of its delay chains by under 0.1 ps at tt; the time step stays at the bench's 4 ps, since
# 8 ps moved them by up to 3 ps and 12 ps lost the time step.
TOLERANCE = "reltol=3e-3"
STEP = "tran 1p {stop:.4g} 0 4p"

# Offset steps: the bench's supply ramp, running clock and 2 ps time step, with the steps added one
# at a time from its first change. Steps of 3 and 4 ps lost ngspice's time step at CLK_IN at
# ff_cold, and so did settling the reference with the clock stopped at ff.
OUTBUF_STEP = "tran 1p {stop:.6g} 0 2p"

# Four cycles carry one test of every search: the thresholds and the rising windows on the rising
# FB edge, the falling windows on the falling one, and the crossing windows on PR or PF. The bench's
# nominal order puts the early test after a falling window test, which at ss_cold leaves FB low for
# 113 to 120 ps before it. This order puts it after a cycle at 50 % duty, so every threshold test
# follows at least 140 ps of low FB, as the bench asks, and every FB pulse stays over 100 ps wide.
CYCLES = [("2g0", "late_2g0", None, "pr_late"), ("2g0", "early_2g0", "fall_early", "pr_early"),
          ("2g0", "rise_early", "fall_late", "pf_early"), ("2g0", "rise_late", None, "pf_late")]
SETTLED_LOW = 140e-12
THRESHOLDS = ("late_2g0", "early_2g0")
FB_WINDOWS = ("rise_early", "rise_late", "fall_early", "fall_late")
CROSSING_WINDOWS = ("pr_early", "pr_late", "pf_early", "pf_late")


class Bisection:
    """Boundary between an inside and an outside magnitude, narrowed to a resolution

    A bracket end is a guess until a test lands there. A result at, past or within half the
    resolution of an untested end moves that end out by the resolution, then twice that and so on,
    so a boundary outside the guess is still found. The count of tests is limited.
    """

    def __init__(self, name, inside, outside, resolution=RESOLUTION, limit=RUN_LIMIT):
        if not (np.isfinite(inside) and np.isfinite(outside)) or inside == outside:
            raise ValueError(f"{name}: bad bracket {inside} to {outside}")
        if not resolution > 0 or limit < 1:
            raise ValueError(f"{name}: bad resolution {resolution} or limit {limit}")
        self.name = name
        self.inside, self.outside = float(inside), float(outside)
        self.direction = 1.0 if outside > inside else -1.0
        self.resolution = float(resolution)
        self.limit = limit
        self.tests = 0
        self.expansions = 0
        self.seen_inside = False
        self.seen_outside = False
        self.notes = []

    def along(self, value):
        return self.direction * value

    def crossed(self):
        """Whether results disagree, an inside one lying past an outside one"""
        return self.seen_inside and self.seen_outside and self.along(self.inside) >= self.along(self.outside)

    def done(self):
        return (self.seen_inside and self.seen_outside
                and (self.crossed() or abs(self.outside - self.inside) <= self.resolution))

    def next_value(self):
        """Magnitude of the next test: the middle, or an unseen end once the bracket is narrow"""
        if self.tests >= self.limit:
            raise BenchError(f"{self.name}: no boundary within {self.resolution:g} ps after {self.limit} tests")
        if self.crossed():
            return (self.inside + self.outside) / 2
        if abs(self.outside - self.inside) <= self.resolution:
            if not self.seen_outside:
                return self.outside
            if not self.seen_inside:
                return self.inside
        return (self.inside + self.outside) / 2

    def update(self, value, is_inside):
        """Narrow the bracket with a measured magnitude and its result"""
        value = float(value)
        if not np.isfinite(value):
            raise BenchError(f"{self.name}: measured magnitude is not a number")
        self.tests += 1
        if is_inside:
            if self.seen_outside and self.along(value) >= self.along(self.outside):
                self.notes.append(f"{value:.1f} ps inside but {self.outside:.1f} ps outside")
            if not self.seen_inside or self.along(value) > self.along(self.inside):
                self.inside = value
            self.seen_inside = True
            if not self.seen_outside and self.along(self.outside - value) < self.resolution / 2:
                self.outside = value + self.direction * self.expansion()
        else:
            if self.seen_inside and self.along(value) <= self.along(self.inside):
                self.notes.append(f"{value:.1f} ps outside but {self.inside:.1f} ps inside")
            if not self.seen_outside or self.along(value) < self.along(self.outside):
                self.outside = value
            self.seen_outside = True
            if not self.seen_inside and self.along(value - self.inside) < self.resolution / 2:
                self.inside = value - self.direction * self.expansion()

    def expansion(self):
        """Distance to move an untested end passed by a result, doubling each time"""
        self.expansions += 1
        return self.resolution * 2 ** (self.expansions - 1)

    def within(self, value):
        """Whether a magnitude lies strictly between the bracket's ends"""
        return min(self.inside, self.outside) < value < max(self.inside, self.outside)

    def span(self):
        """Lowest and highest magnitude of the bracket, crossed or not"""
        if not (self.seen_inside and self.seen_outside):
            raise BenchError(f"{self.name}: no test fell {'inside' if not self.seen_inside else 'outside'}")
        return min(self.inside, self.outside), max(self.inside, self.outside)

    def boundary(self):
        """Middle of the bracket, or of the span of disagreeing results"""
        low, high = self.span()
        return (low + high) / 2


def wider(first, second):
    """The wider of two window sides, for a window that either of two edges may meet"""
    values = np.array([first, second], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"window sides {first} and {second}: need two positive magnitudes")
    return float(values.max())


def child_cpu_time():
    """CPU time of the finished ngspice runs, in s"""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(corner, name, text):
    """Run one deck and give its CPU time beside the elapsed time that deck.simulate prints"""
    start = child_cpu_time()
    deck.simulate(corner, name, text)
    log(f"{name}: ngspice CPU time {child_cpu_time() - start:.1f} s")


def own_folder(corner):
    """The corner with a run folder of this fit's own, so no other fit's files are overwritten"""
    part = copy.copy(corner)
    part.folder = pathlib.Path(corner.folder) / "fit_phasecomp"
    part.folder.mkdir(parents=True, exist_ok=True)
    return part


def comparator_run(corner, index, values, delays, presets):
    """One four-cycle run, its tests and their results"""
    clk_rise, clk_fall, fb_rise, fb_fall, pr_rise, pf_rise, tests, stop = phasecomp_bench.plan(
        CYCLES, values, delays)
    check_low_before_thresholds(fb_rise, fb_fall)
    # ARM only selects which hit nodes set NEAR, so the crossing windows are read on their own hit
    # nodes with ARM low, in the same run as the FB windows
    controls = {"clr": [(0, "{vdd}"), (20 * PS, "{vdd}"), (40 * PS, 0)], "arm": [(0, 0), (stop, 0)]}
    text = phasecomp_bench.deck_text(corner, f"phase comparator fit, run {index}", clk_rise, clk_fall,
                                     fb_rise, fb_fall, pr_rise, pf_rise, controls, presets)
    text += deck.control([STEP.format(stop=stop), f"wrdata run{index}.txt " + " ".join(phasecomp_bench.PROBES)],
                         options=[TOLERANCE])
    run_deck(corner, f"fit_phasecomp_run{index}", text)
    data = deck.read_table(corner.folder / f"run{index}.txt", phasecomp_bench.PROBES)
    return phasecomp_bench.evaluate(data, corner.vdd, tests)


def check_low_before_thresholds(fb_rise, fb_fall, cycles=CYCLES, least=SETTLED_LOW):
    """Raise where FB is low for less than least before a threshold test's rising edge"""
    for index, cycle in enumerate(cycles):
        if cycle[1] in THRESHOLDS and index > 0:
            low = fb_rise[index] - fb_fall[index - 1]
            if low < least:
                raise BenchError(f"{cycle[1]}: FB low for {low / PS:.0f} ps before the test, under "
                                 f"{least / PS:.0f} ps")


def searches():
    """One bisection for each threshold and window side"""
    found = {}
    for name in THRESHOLDS + FB_WINDOWS + CROSSING_WINDOWS:
        bracket = BRACKETS["threshold" if name in THRESHOLDS else "window"]
        # The rising windows' skew tests count against the late search as well
        found[name] = Bisection(name, *bracket, limit=3 * RUN_LIMIT if name == "late_2g0" else RUN_LIMIT)
    return found


def search_runs(corner, delays, presets):
    """Bisect every threshold and window side at 2.0 GHz, all of them in each run"""
    active = searches()
    corrections = {name: 0.0 for name in active}
    for index in range(RUN_LIMIT):
        if all(search.done() for search in active.values()):
            break

        # Place each edge at the search's next magnitude, steered by what the last run missed
        targets = {}
        for name, search in active.items():
            targets[name] = search.boundary() if search.done() else search.next_value()
        signs = {name: phasecomp_bench.magnitude(name, 1.0) for name in active}
        values = {name: (signs[name] * targets[name] + corrections[name]) * PS for name in active}
        found = comparator_run(corner, index, values, delays, presets)

        # Narrow the brackets
        for name, (offset, inside) in found.items():
            if name.endswith("_skew"):
                # Count a rising window's skew to CLK_IN as a late test where it falls in the bracket
                late = active["late_2g0"]
                if late.within(offset):
                    late.update(offset, inside)
                elif inside and late.seen_outside and offset > late.outside:
                    log(f"{name}: a skew of {offset:.1f} ps did not trip, past {late.outside:.1f} ps that did")
                continue
            measured = phasecomp_bench.magnitude(name, offset)
            notes = len(active[name].notes)
            active[name].update(measured, inside)
            if len(active[name].notes) > notes:
                log(f"{name}: results disagree, {active[name].notes[-1]}")
            corrections[name] += signs[name] * (targets[name] - measured)
        log(f"run {index + 1}: " + ", ".join(f"{name} {search.inside:.1f}..{search.outside:.1f}"
                                             for name, search in active.items()))

    open_searches = [name for name, search in active.items() if not search.done()]
    if open_searches:
        raise BenchError(f"no boundary within {RESOLUTION} ps after {RUN_LIMIT} runs: " + ", ".join(open_searches))
    for name, search in active.items():
        if search.crossed() and np.ptp(search.span()) > RESOLUTION:
            log(f"{name}: disagreeing results span {np.ptp(search.span()):.1f} ps")
    return active


def outbuf_deck(corner, period, times, counts):
    """The outbuf bench's circuit, its step counts changed at the given times"""
    # Ramp the supplies, as the operating point at full supply can converge falsely at ff_cold
    text = corner.preamble("offset steps") + "vdd vdd 0 pwl(0 0 50p {vdd})\nvob vob 0 pwl(0 0 50p {vdd})\n"
    text += deck.clock_source("clk_in", period=period) + "xin clk_in ckp ckn vdd 0 inbuf\ncckn ckn 0 1.5f\n"
    text += outbuf_bench.offset_sources(times, counts) + "xbias vbn vbp vcm vwl vwh vdd 0 bias\n"
    text += "xob ckp offs0 offs1 offs2 offs3 clkout vbn vbp vob 0 outbuf\n"
    return text + f"cload clkout 0 {outbuf_bench.ROOT_LOAD}\n"


def offset_steps(corner, period=deck.PERIOD):
    """The four offset steps on each edge, added one at a time"""
    interval = 3 * period
    counts = list(range(1, outbuf_bench.STEPS + 1))
    times = [outbuf_bench.START + index * interval for index in range(len(counts))]
    stop = float(f"{times[-1] + interval:.6g}")
    text = outbuf_deck(corner, period, times, counts)
    text += deck.control([OUTBUF_STEP.format(stop=stop), "linearize v(ckp) v(clkout)",
                          "wrdata outbuf.txt v(ckp) v(clkout)"], noopiter=False, options=[TOLERANCE])
    run_deck(corner, "fit_outbuf", text)
    data = deck.read_table(corner.folder / "outbuf.txt", ["v(ckp)", "v(clkout)"])
    t = data["time"]
    steps = {}
    for name, direction in (("rise", 1), ("fall", -1)):
        reference = measure.edge_times(t, data["v(ckp)"], corner.vdd, direction)
        output = measure.edge_times(t, data["v(clkout)"], corner.vdd, direction)
        delays = outbuf_bench.setting_delays(reference, output, period, times, counts, stop)
        steps[name] = outbuf_bench.step_sizes(delays, period)
    outbuf_bench.step_figures(steps["rise"], steps["fall"])
    return steps["rise"], steps["fall"]


def fit_phasecomp(corner):
    """Thresholds, NEAR's window sides and the offset steps at 2.0 GHz, as Fit fields"""
    start = time.time()
    cpu_start = child_cpu_time()
    corner = own_folder(corner)
    log(f"phase comparator fit at {corner.name}")

    # Settle the dcc and take the comparator's rest state
    delays, presets = phasecomp_bench.settle(corner)
    presets += phasecomp_bench.rest(corner, presets)

    # Search the thresholds and windows
    found = search_runs(corner, delays, presets)
    for name, search in found.items():
        low, high = search.span()
        log(f"{name}: {low:.1f}..{high:.1f} ps in {search.tests} tests")
    side = {name: search.boundary() * PS for name, search in found.items()}

    # Measure the offset steps
    rise, fall = offset_steps(corner)
    log("offset steps, rise " + " ".join(f"{step / PS:.1f}" for step in rise)
        + " ps, fall " + " ".join(f"{step / PS:.1f}" for step in fall) + " ps")

    windows = {name: side[name] for name in FB_WINDOWS}
    windows["crossing_early"] = wider(side["pr_early"], side["pf_early"])
    windows["crossing_late"] = wider(side["pr_late"], side["pf_late"])
    notes = {"near_cki_rise": delays["cki_rise"], "near_cki_fall": delays["cki_fall"],
             "near_fb_receiver_rise": delays["ckp_rise"], "near_fb_receiver_fall": delays["ckp_fall"],
             "near_crossing_latency": phasecomp_bench.DETECTOR_LATENCY,
             "near_crossing_rise_early": side["pr_early"], "near_crossing_rise_late": side["pr_late"],
             "near_crossing_fall_early": side["pf_early"], "near_crossing_fall_late": side["pf_late"],
             "offset_steps_rise": tuple(float(step) for step in rise),
             "offset_steps_fall": tuple(float(step) for step in fall)}
    # Give CPU time beside elapsed time, which other runs on a shared machine stretch
    log(f"phase comparator fit {time.time() - start:.0f} s, ngspice CPU time {child_cpu_time() - cpu_start:.0f} s")
    return {"trip_early": side["early_2g0"], "trip_late": side["late_2g0"], "near_windows": windows,
            "offset_steps": tuple(float(step) for step in (rise + fall) / 2), "notes": notes}


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase comparator and offset step fit")
    parser.add_argument("--corner", help="tt, ss, ss_cold, ff, ff_cold or process:temp:vdd:rfac, outside signoff")
    args = parser.parse_args(argv)
    try:
        fitted = fit_phasecomp(deck.Corner(args.corner))
    except (BenchError, ValueError, OSError) as error:
        print(f"[fit_phasecomp] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"trip_early = {fitted['trip_early'] / PS:.1f} ps", flush=True)
    print(f"trip_late = {fitted['trip_late'] / PS:.1f} ps", flush=True)
    for key, value in fitted["near_windows"].items():
        print(f"near_windows.{key} = {value / PS:.1f} ps", flush=True)
    print("offset_steps = " + ", ".join(f"{step / PS:.1f}" for step in fitted["offset_steps"]) + " ps", flush=True)
    for key, value in fitted["notes"].items():
        shown = ", ".join(f"{item / PS:.1f}" for item in value) if isinstance(value, tuple) else f"{value / PS:.1f}"
        print(f"notes.{key} = {shown} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
