#!/usr/bin/env python3
"""Phase comparator bench"""
import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure  # noqa: E402
from model.deck import BenchError, log  # noqa: E402

PS = 1e-12
PERIODS = {"2g0": 1 / 2.0e9, "1g6": 1 / 1.6e9, "2g4": 1 / 2.4e9}
PERIOD = PERIODS["2g0"]
PHASE = deck.CLOCK_PHASE
SETTLE_CYCLES = 30
RUNS = 3
STEP = "tran 1p {stop:.4g} 0 2p"

# Searched intervals in ps, as (inside, outside). A threshold search is inside when the skew does
# not trip, a window search when NEAR is asserted.
THRESHOLD_RANGE = (22.0, 42.0)
WINDOW_RANGE = (36.0, 60.0)
EXTENDED_RANGE = (90.0, 130.0)

THRESHOLDS = [f"{sign}_{band}" for band in PERIODS for sign in ("late", "early")]
WINDOWS = {"rise_early": WINDOW_RANGE, "rise_late": WINDOW_RANGE,
           "fall_early": WINDOW_RANGE, "fall_late": EXTENDED_RANGE,
           "fall_early_lead": EXTENDED_RANGE, "fall_late_lead": WINDOW_RANGE}
# Whole-period check: skews in units of the period that must trip
CHECK_SKEWS = (-0.3, 0.3)

FLAGS = ("early", "late", "sign_r", "sign_f", "trip2", "near")
# comparator with one gate of load on each flag
COMPARATOR = "xpc ckp ckn fbp fbn cki ckib clr lead early late sign_r sign_f trip2 near vdd 0 phasecomp\n" + "".join(
    f"Nl{pin}n l{pin} {pin} 0 0 nmos_rvt l=20n nfin=1\nNl{pin}p l{pin} {pin} vdd vdd pmos_rvt l=20n nfin=1\n"
    f"Cl{pin} l{pin} 0 {{0.15f*wfac}}\n" for pin in FLAGS)
PROBES = ["v(clk_in)", "v(fb)", "v(fbp)", "v(cki)", "v(xpc.l1)", "v(xpc.e1)", "v(xpc.nr)",
          "v(xpc.nf)", "v(xpc.nfe)"]


class Search:
    """Bisection of one boundary between an inside and an outside magnitude"""

    def __init__(self, name, inside, outside):
        if not (np.isfinite(inside) and np.isfinite(outside)) or inside == outside:
            raise ValueError(f"{name}: bad interval {inside} to {outside}")
        self.name = name
        self.inside = float(inside)
        self.outside = float(outside)
        self.seen_inside = False
        self.seen_outside = False

    def next_value(self):
        return (self.inside + self.outside) / 2

    def update(self, value, is_inside):
        """Narrow the interval with a measured magnitude and its result"""
        value = float(value)
        low, high = sorted((self.inside, self.outside))
        if not low <= value <= high:
            log(f"{self.name}: tested {value:.1f} ps, outside {low:.1f} to {high:.1f} ps, not used")
            return
        if is_inside:
            self.inside, self.seen_inside = value, True
        else:
            self.outside, self.seen_outside = value, True

    def bounds(self):
        """Interval left after the search; both ends must have been seen"""
        if not (self.seen_inside and self.seen_outside):
            side = "inside" if not self.seen_inside else "outside"
            raise BenchError(f"{self.name}: no test fell {side}, so the boundary lies beyond the searched "
                             f"interval (last {self.inside:.1f} to {self.outside:.1f} ps)")
        return self.inside, self.outside


def state_at(t, v, at, vdd):
    """Logic level of a node at a time, from a sampled waveform"""
    time_axis, samples = measure._waveform(t, v)
    if not time_axis[0] <= at <= time_axis[-1]:
        raise BenchError(f"no sample at {at:.4g} s")
    return bool(np.interp(at, time_axis, samples) > vdd / 2)


def nearest(edges, at, limit):
    """The edge nearest a time, which must lie within limit of it"""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise BenchError(f"no edge near {at:.4g} s")
    index = int(np.argmin(np.abs(edges - at)))
    if abs(edges[index] - at) > limit:
        raise BenchError(f"nearest edge to {at:.4g} s is {edges[index]:.4g} s, beyond {limit:.2g} s")
    return float(edges[index])


def first_after(edges, at):
    """The first edge after a time"""
    later = np.asarray(edges, dtype=float)
    later = later[later > at]
    if later.size == 0:
        raise BenchError(f"no edge after {at:.4g} s")
    return float(later[0])


def pwl(name, node, rises, falls, edge=deck.EDGE):
    """Clock from a 50 ohm source with linear edges centred on the given times, low at the start"""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    if events[0][0] < edge or any(b[0] - a[0] < 2 * edge or a[1] == b[1] for a, b in zip(events, events[1:])):
        raise BenchError(f"{name}: edges overlap or do not alternate: "
                         + " ".join(f"{'r' if level else 'f'}{at / PS:.0f}" for at, level in events))
    points = ["0 0"]
    for at, level in events:
        points.append(f"{at - edge / 2:.5g} {'0' if level else '{vdd}'}")
        points.append(f"{at + edge / 2:.5g} {'{vdd}' if level else '0'}")
    return f"{name} {node}_src 0 pwl({' '.join(points)})\nr{name} {node}_src {node} 50\n"


def settle(corner):
    """Settled dcc and receiver state at 2.0 GHz, and the delays from CLK_IN to CKP and CKI"""
    stop = SETTLE_CYCLES * PERIOD
    text = corner.preamble("phase comparator bench, dcc settling")
    text += "vdd vdd 0 pwl(0 0 50p {vdd})\n" + deck.clock_source("clk_in")
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxdcc ckp cki ckib vdd 0 dcc\n"
    # Load the outputs with the comparator's input gates
    for node, count in (("ckp", 4), ("ckn", 2), ("cki", 2), ("ckib", 1)):
        for index in range(count):
            text += (f"Nl{node}{index}n l{node}{index} {node} 0 0 nmos_rvt l=20n nfin=1\n"
                     f"Nl{node}{index}p l{node}{index} {node} vdd vdd pmos_rvt l=20n nfin=1\n"
                     f"Cl{node}{index} l{node}{index} 0 {{0.15f*wfac}}\n")
    text += deck.control(["set filetype=ascii", STEP.format(stop=stop),
                          "wrdata settle.txt v(clk_in) v(ckp) v(cki)", "write settle.raw"], noopiter=False)
    deck.simulate(corner, "phasecomp_settle", text)
    data = deck.read_table(corner.folder / "settle.txt", ["v(clk_in)", "v(ckp)", "v(cki)"])
    t, vdd = data["time"], corner.vdd

    # Take delays over the last four cycles
    start = stop - 4 * PERIOD
    edges = {}
    for name in ("clk_in", "ckp", "cki"):
        for sign in (1, -1):
            found = measure.edge_times(t, data[f"v({name})"], vdd, sign)
            edges[name, sign] = found[found > start]
    reference = edges["clk_in", 1]
    if reference.size < 3:
        raise BenchError("settling run: CLK_IN has too few edges")

    def delay(name, sign, sources):
        return float(np.median([first_after(edges[name, sign], at) - at for at in sources[:-1]]))

    delays = {"ckp_rise": delay("ckp", 1, reference), "ckp_fall": delay("ckp", -1, edges["clk_in", -1]),
              "cki_rise": delay("cki", 1, reference), "cki_fall": delay("cki", -1, reference)}
    duty = measure.duty(t, data["v(cki)"], vdd, start, t[-1])
    if not 0.45 < duty < 0.55:
        raise BenchError(f"settling run: CKI duty {duty:.3f} has not settled")
    log("settled: " + ", ".join(f"{key} {value / PS:.1f} ps" for key, value in delays.items())
        + f", CKI duty {duty:.3f}")

    # Take the presets at the point that matches the start of a run, a little before a rising edge
    snapshot = nearest(edges["clk_in", 1], stop - PERIOD / 4, PERIOD / 2) - PHASE
    nodes = deck.read_ascii_raw(corner.folder / "settle.raw", snapshot)
    lines = []
    for name, value in nodes.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith(("xinc.", "xdcc.")) or node in ("ckp", "ckn", "cki", "ckib"):
            lines.append(f".ic v({node})={value:.6g}")
    if len(lines) < 10:
        raise BenchError("settling run gave too few preset nodes")
    return delays, "\n".join(lines) + "\n"


def rest(corner, presets):
    """Comparator and FB receiver state with both clocks low, CKI low and the flags cleared"""
    text = corner.preamble("phase comparator bench, state at rest") + "vdd vdd 0 {vdd}\n"
    text += "vclk clk_in 0 0\nvfb fb 0 0\nvcki cki 0 0\nvckib ckib 0 {vdd}\nvclr clr 0 {vdd}\nvlead lead 0 0\n"
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxinf fb fbp fbn vdd 0 inbuf\n" + COMPARATOR + presets
    text += deck.control(["set filetype=ascii", "op", "write rest.raw"])
    deck.simulate(corner, "phasecomp_rest", text)
    nodes = deck.read_ascii_raw(corner.folder / "rest.raw", 0.0)
    lines = []
    for name, value in nodes.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith(("xpc.", "xinf.")) or node in ("fbp", "fbn") + FLAGS:
            lines.append(f".ic v({node})={value:.6g}")
    if len(lines) < 50:
        raise BenchError("the comparator's state at rest gave too few nodes")
    return "\n".join(lines) + "\n"


def plan(searches, delays, corrections, checks):
    """Edges of one run and the tests they carry

    Each test is (name, kind, programmed edge time, nominal reference time, read time). The four
    2.0 GHz cycles carry a threshold or a rising window test on the rising FB edge and a falling
    window test on the falling edge. Two cycles at 1.6 and two at 2.4 GHz follow.
    """
    clk_rise, clk_fall, fb_rise, fb_fall, tests = [], [], [], [], []
    start = PHASE

    def target(name):
        return searches[name].next_value() * PS + corrections.get(name, 0.0)

    rise_plan = ["late_2g0", "early_2g0", "rise_early", "rise_late"]
    fall_plan = ["fall_early", "fall_late_lead", "fall_late", "fall_early_lead"]
    for rise_test, fall_test in zip(rise_plan, fall_plan):
        clk_rise.append(start)
        clk_fall.append(start + PERIOD / 2)
        if rise_test in searches and rise_test.startswith(("late", "early")):
            sign = 1 if rise_test.startswith("late") else -1
            fb_rise.append(start + sign * target(rise_test))
            tests.append((rise_test, "l1" if sign > 0 else "e1", fb_rise[-1], start, start + 0.6 * PERIOD))
        else:
            cki = start + delays["cki_rise"]
            sign = -1 if rise_test.endswith("early") else 1
            fb_rise.append(cki + sign * target(rise_test) - delays["ckp_rise"])
            tests.append((rise_test, "nr", fb_rise[-1], cki, fb_rise[-1] + 0.5 * PERIOD))
        cki = start + delays["cki_fall"]
        sign = -1 if "early" in fall_test else 1
        fb_fall.append(cki + sign * target(fall_test) - delays["ckp_fall"])
        flop = "nfe" if fall_test.endswith("lead") else "nf"
        tests.append((fall_test, flop, fb_fall[-1], cki, fb_fall[-1] + 0.55 * PERIOD))
        start += PERIOD

    # Threshold at the band edges, then the whole-period checks at 2.0 GHz
    cycles = [(f"{sign}_{band}", PERIODS[band]) for band in ("1g6", "2g4") for sign in ("late", "early")]
    cycles += [(f"check{index}", PERIOD) for index in range(len(checks))]
    for (name, period), index in zip(cycles, range(len(cycles))):
        clk_rise.append(start)
        clk_fall.append(start + period / 2)
        if name.startswith("check"):
            skew = checks[int(name[5:])] * period
            flop = "l1" if skew > 0 else "e1"
        else:
            sign = 1 if name.startswith("late") else -1
            skew = sign * target(name)
            flop = "l1" if sign > 0 else "e1"
        fb_rise.append(start + skew)
        fb_fall.append(start + skew + period / 2)
        tests.append((name, flop, fb_rise[-1], start, start + 0.6 * period))
        start += period
    return clk_rise, clk_fall, fb_rise, fb_fall, tests, start


def run(corner, index, searches, delays, presets, corrections, checks):
    clk_rise, clk_fall, fb_rise, fb_fall, tests, stop = plan(searches, delays, corrections, checks)
    text = corner.preamble(f"phase comparator bench, run {index}")
    # The presets from the settling and rest runs let the operating point converge quickly
    text += "vdd vdd 0 {vdd}\n" + pwl("vclk", "clk_in", clk_rise, clk_fall) + pwl("vfb", "fb", fb_rise, fb_fall)
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxinf fb fbp fbn vdd 0 inbuf\nxdcc ckp cki ckib vdd 0 dcc\n"
    text += "vclr clr 0 pwl(0 {vdd} 20p {vdd} 40p 0)\nvlead lead 0 0\n" + COMPARATOR + presets
    text += deck.control([STEP.format(stop=stop), f"wrdata run{index}.txt " + " ".join(PROBES)])
    deck.simulate(corner, f"phasecomp_run{index}", text)
    data = deck.read_table(corner.folder / f"run{index}.txt", PROBES)
    return evaluate(data, corner.vdd, tests)


def evaluate(data, vdd, tests):
    """Measured magnitude in ps and result of every test of a run"""
    t = data["time"]
    found = {}
    edges = {(name, sign): measure.edge_times(t, data[f"v({name})"], vdd, sign)
             for name in ("clk_in", "fb", "fbp", "cki") for sign in (1, -1)}
    for name, flop, programmed, reference, read in tests:
        high = state_at(t, data[f"v(xpc.{flop})"], read, vdd)
        if flop in ("l1", "e1"):
            sign = 1 if flop == "l1" else -1
            ref = nearest(edges["clk_in", 1], reference, 20 * PS)
            fb = nearest(edges["fb", 1], programmed, 20 * PS)
            # the first flop's output is low when the other clock had not yet risen
            found[name] = (sign * (fb - ref) / PS, high)
        else:
            fb_sign = 1 if flop == "nr" else -1
            fb = nearest(edges["fbp", fb_sign], programmed, PERIOD / 4)
            cki = np.concatenate([edges["cki", 1], edges["cki", -1]])
            ref = nearest(cki, reference, PERIOD / 8)
            found[name] = (abs(fb - ref) / PS, high)
    return found


def bench(corner):
    start = time.time()
    log(f"phasecomp bench at {corner.name}")
    delays, presets = settle(corner)
    presets += rest(corner, presets)
    searches = {name: Search(name, *THRESHOLD_RANGE) for name in THRESHOLDS}
    searches.update({name: Search(name, *interval) for name, interval in WINDOWS.items()})
    corrections = {}
    checks = ()
    for index in range(RUNS):
        checks = CHECK_SKEWS if index == RUNS - 1 else ()
        programmed = {name: search.next_value() for name, search in searches.items()}
        found = run(corner, index, searches, delays, presets, corrections, checks)
        for name, (value, high) in found.items():
            if name.startswith("check"):
                if high:
                    raise BenchError(f"skew of {value:.0f} ps did not trip")
                continue
            # a threshold test is inside when its flop saw the other clock high; a window test when set
            searches[name].update(value, high)
            corrections[name] = corrections.get(name, 0.0) + (programmed[name] - value) * PS
        log(f"run {index + 1} of {RUNS}: " + ", ".join(
            f"{name} {search.inside:.1f}..{search.outside:.1f}" for name, search in searches.items()))

    # Threshold: every skew up to the inside end is clear, the outside end trips
    bounds = {name: searches[name].bounds() for name in searches}
    for band in PERIODS:
        suffix = "" if band == "2g0" else f"_{band[0]}g{band[2]}"
        names = [f"late_{band}", f"early_{band}"]
        deck.print_figure(f"trip_ps{suffix}", max(bounds[name][1] for name in names), 1)
        if band == "2g0":
            deck.print_figure("trip_min_ps", min(bounds[name][0] for name in names), 1)

    # Windows: every offset up to the inside end asserts NEAR
    for name in WINDOWS:
        deck.print_figure(f"near_{name}_ps", bounds[name][0], 1)
    deck.print_figure("near_window_ps", min(bounds[name][0] for name in
                                            ("rise_early", "rise_late", "fall_early", "fall_late_lead")), 1)
    deck.print_figure("near_extended_ps", min(bounds["fall_late"][0], bounds["fall_early_lead"][0]), 1)
    log(f"phasecomp bench {time.time() - start:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase comparator bench")
    parser.add_argument("--corner", help="tt, ss, ff, ff_cold or process:temp:vdd:rfac")
    args = parser.parse_args(argv)
    try:
        bench(deck.Corner(args.corner))
    except (BenchError, ValueError, OSError) as error:
        print(f"[phasecomp] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
