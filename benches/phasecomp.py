#!/usr/bin/env python3
"""Phase comparator bench"""
import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure, run as loop  # noqa: E402
from model.deck import BenchError, log  # noqa: E402

PS = 1e-12
PERIODS = {"2g0": 1 / 2.0e9, "1g6": 1 / 1.6e9, "2g4": 1 / 2.4e9}
PERIOD = PERIODS["2g0"]
PHASE = deck.CLOCK_PHASE
# From the supply ramp the corrector's CKI starts toggling 7.3 ns late at ss_cold and settles by 10.3 ns
SETTLE_CYCLES = 32
REST_TIME = 150e-12
# A 4 ps step moves the clock edges by under 0.5 ps against a 2 ps step and runs 1.7 times as fast
STEP = "tran 1p {stop:.4g} 0 4p"

# Crossing to PR or PF rising edge, the detectors' latency of 31 to 35 ps in the correction bench
DETECTOR_LATENCY = 33e-12

# Searched intervals in ps, as (inside, outside). A threshold test is inside when the skew does not
# trip, a window test when its two samples differ. The last test of a search of three or more goes
# to the far end of any side it has not seen. A boundary beyond that end is printed as the end
# itself, so its row fails.
THRESHOLD_RANGE = (15.0, 55.0)
BAND_RANGE = (22.0, 46.0)
WINDOW_RANGE = (20.0, 84.0)
BAND_WINDOW_RANGE = (35.0, 65.0)

# One cycle of a run: (period, rising FB test, falling FB test, crossing test). A cycle with no
# falling test has FB at 50 % duty. A crossing test puts a PR pulse near the cycle's rising CKI
# edge or a PF pulse near its falling one, one pulse a cycle, in an order that reads each before
# the next toggles the crossing flops. The band cycles' order keeps every FB pulse at least 100 ps
# wide over the corners' CKI timing, and the low pulse before a threshold test at least 140 ps, so
# that the comparator's RC cells settle as they would on a real FB clock. At ss an 81 ps low pulse
# before the early test at 2.4 GHz made a 28 ps skew trip.
BANDS = [("1g6", "rise_late_1g6", "fall_late_1g6", None), ("1g6", "rise_early_1g6", "fall_early_1g6", None),
         ("1g6", "late_1g6", None, None), ("1g6", "early_1g6", None, None),
         ("2g4", "early_2g4", None, None), ("2g4", "late_2g4", "fall_early_2g4", None),
         ("2g4", "rise_early_2g4", "fall_late_2g4", None), ("2g4", "rise_late_2g4", None, None)]
NOMINAL = [("2g0", "late_2g0", "fall_early", "pr_late"),
           ("2g0", "early_2g0", "fall_late", "pr_early"),
           ("2g0", "rise_early", None, "pf_early"),
           ("2g0", "rise_late", None, "pf_late")]
# The check cycle needs an early falling FB edge before it, so the last run moves fall_early on
CHECKED = [("2g0", "late_2g0", None, "pr_late"), ("2g0", "check_early", None, None),
           ("2g0", "early_2g0", "fall_late", "pr_early"), ("2g0", "rise_early", "fall_early", "pf_early"),
           ("2g0", "rise_late", None, "pf_late")]
THRESHOLDS = [f"{sign}_{band}" for band in PERIODS for sign in ("late", "early")]
# Window tests: hit node, interval, whether the edge leads CKI, and the edge that samples
WINDOWS = {}
for suffix, interval in (("", WINDOW_RANGE), ("_1g6", BAND_WINDOW_RANGE), ("_2g4", BAND_WINDOW_RANGE)):
    for edge, node in (("rise", "whr"), ("fall", "whf")):
        for side, leads in (("early", True), ("late", False)):
            WINDOWS[f"{edge}_{side}{suffix}"] = (node, interval, leads, edge)
for side, leads in (("early", True), ("late", False)):
    WINDOWS[f"pr_{side}"] = ("toggle", WINDOW_RANGE, leads, "pr")
    WINDOWS[f"pf_{side}"] = ("toggle", WINDOW_RANGE, leads, "pf")
FB_WINDOWS = [name for name in WINDOWS if WINDOWS[name][3] in ("rise", "fall")]
# Read times of the window tests after their edge, as a share of the period. Through five cells, a
# flop and an exclusive OR a sample can take more than half a period at 2.4 GHz, and the next
# sample of the same flops comes at least 0.9 of a period after the edge. A crossing test picks its
# flop pair from the toggle's level just after its pulse.
WINDOW_READ = 0.85
TOGGLE_READ = 0.15
# Whole-period check in the last run: FB well ahead of CLK_IN. The rising window tests at 2.0 GHz
# check late skews of 0.05 to 0.4 of the period in every run.
CHECK_SKEWS = {"check_early": -0.2}
# The band-edge thresholds and windows get three tests, the rest four, to keep the bench near two
# minutes
RUNS = [NOMINAL + BANDS, NOMINAL + BANDS, NOMINAL + BANDS, CHECKED]
# Walks of a PR pulse toward a CKI edge, 2 ps a cycle, from a little outside the searched side
WALK_STEP = 2.0
WALK_START = 4.0
WALK_CYCLES = 4

# SIGN reversal: FB from the loop bench's tree leaf at its lightest and heaviest node load, a
# tree of four stages behind two drivers. Each run tests one skew on each edge a cycle, after
# SIGN_LEAD cycles at a skew far from the searched range; the second run tests evenly inside the
# first run's bracket, so two runs of six tests leave 1.2 ps. The looser tolerance of the model's
# comparator fit runs them 1.5 times as fast.
SIGN_LOADS = {"light": loop.LIGHT_LOAD, "heavy": loop.HEAVY_LOAD}
SIGN_STAGES = 4
SIGN_RANGE = (-30.0, 12.0)
SIGN_TESTS = 6
SIGN_RUNS = 2
SIGN_LEAD = 1
SIGN_TOLERANCE = ".option reltol=3e-3\n"
# A test within a fraction of a ps of the reversal leaves the arbiter's latch balanced for a while,
# and with the bench's 4 ps steps ngspice lost its time step there at ff_cold
SIGN_STEP = "tran 1p {stop:.4g} 0 2p"
SIGN_LEAD_SKEW = -100.0
SIGN_READ = 0.45

FLAGS = ("early", "late", "sign_r", "sign_f", "trip2", "near")
# Load every flag with one gate, and PR and PF with the set-clear flop and the correction stage
LOADED = FLAGS + ("pr", "pf", "pr", "pf")
COMPARATOR = ("xpc ckp ckn fbp fbn cki ckib pr pf arm clr early late sign_r sign_f trip2 near vdd 0 phasecomp\n"
              "xpgr pr_in pr vdd 0 pulsegen\nxpgf pf_in pf vdd 0 pulsegen\n") + "".join(
    f"Nl{pin}{index}n l{pin}{index} {pin} 0 0 nmos_rvt l=20n nfin=1\n"
    f"Nl{pin}{index}p l{pin}{index} {pin} vdd vdd pmos_rvt l=20n nfin=1\n"
    f"Cl{pin}{index} l{pin}{index} 0 {{0.15f*wfac}}\n" for index, pin in enumerate(LOADED))
PROBES = ["v(clk_in)", "v(fb)", "v(fbp)", "v(cki)", "v(pr)", "v(pf)", "v(xpc.l1)", "v(xpc.e1)", "v(xpc.whr)",
          "v(xpc.whf)", "v(xpc.whp)", "v(xpc.whq)", "v(xpc.pt)", "v(early)", "v(late)", "v(trip2)", "v(near)",
          "v(clr)"]


class Search:
    """Bisection of one boundary between an inside and an outside magnitude, in a fixed count of tests"""

    def __init__(self, name, inside, outside, count):
        if not (np.isfinite(inside) and np.isfinite(outside)) or inside == outside or count < 1:
            raise ValueError(f"{name}: bad interval {inside} to {outside} or count {count}")
        self.name = name
        self.ends = (float(inside), float(outside))
        self.inside, self.outside = self.ends
        self.direction = 1.0 if outside > inside else -1.0
        self.count = count
        self.tests = 0
        self.seen_inside = False
        self.seen_outside = False
        self.notes = []

    def along(self, value):
        return self.direction * value

    def next_value(self):
        """Midpoint, or in the last of three or more tests the far end of a side not yet seen"""
        if self.tests >= self.count:
            raise BenchError(f"{self.name}: all {self.count} tests done")
        if self.tests == self.count - 1 and self.count > 2:
            if not self.seen_outside:
                return self.ends[1]
            if not self.seen_inside:
                return self.ends[0]
        return (self.inside + self.outside) / 2

    def update(self, value, is_inside):
        """Narrow the interval with a measured magnitude and its result

        A result against an earlier one is kept and noted, and the figures then take the
        worse of the two.
        """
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
        else:
            if self.seen_inside and self.along(value) <= self.along(self.inside):
                self.notes.append(f"{value:.1f} ps outside but {self.inside:.1f} ps inside")
            if not self.seen_outside or self.along(value) < self.along(self.outside):
                self.outside = value
            self.seen_outside = True

    def beyond(self):
        """Side of the interval beyond which the boundary lies, or None"""
        if not self.seen_inside:
            return "inside"
        if not self.seen_outside:
            return "outside"
        return None

    def near_end(self):
        """Magnitude on the inside side of the boundary: the inside end, or the smaller on disagreement"""
        if not self.seen_inside:
            return self.ends[0]
        if not self.seen_outside:
            return self.inside
        return min(self.inside, self.outside, key=self.along)

    def far_end(self):
        """Magnitude on the outside side of the boundary: the outside end, or the larger on disagreement"""
        if not self.seen_outside:
            return self.ends[1]
        if not self.seen_inside:
            return self.outside
        return max(self.inside, self.outside, key=self.along)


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


def pwl(name, node, rises, falls, edge=deck.EDGE, digits=5):
    """Clock from a 50 ohm source with linear edges centred on the given times, low at the start"""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    if events[0][0] < edge or any(b[0] - a[0] < 2 * edge or a[1] == b[1] for a, b in zip(events, events[1:])):
        raise BenchError(f"{name}: edges overlap or do not alternate: "
                         + " ".join(f"{'r' if level else 'f'}{at / PS:.0f}" for at, level in events))
    points = ["0 0"]
    for at, level in events:
        points.append(f"{at - edge / 2:.{digits}g} {'0' if level else '{vdd}'}")
        points.append(f"{at + edge / 2:.{digits}g} {'{vdd}' if level else '0'}")
    return f"{name} {node}_src 0 pwl({' '.join(points)})\nr{name} {node}_src {node} 50\n"


def gate_loads(node, count):
    """Inverter inputs standing in for the stages a node drives"""
    return "".join(f"Nl{node}{index}n l{node}{index} {node} 0 0 nmos_rvt l=20n nfin=1\n"
                   f"Nl{node}{index}p l{node}{index} {node} vdd vdd pmos_rvt l=20n nfin=1\n"
                   f"Cl{node}{index} l{node}{index} 0 {{0.15f*wfac}}\n" for index in range(count))


def settle(corner):
    """Settled dcc and receiver state at 2.0 GHz, and the delays from CLK_IN to CKP and CKI

    The same run times a pulse generator from its input edge to its pulse, for placing PR and PF.
    """
    stop = SETTLE_CYCLES * PERIOD
    pulse_at = stop - 2 * PERIOD
    text = corner.preamble("phase comparator bench, dcc settling")
    text += "vdd vdd 0 pwl(0 0 50p {vdd})\n" + deck.clock_source("clk_in")
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxdcc ckp cki ckib vdd 0 dcc\n"
    # Load the outputs with the comparator's input gates
    text += gate_loads("ckp", 4) + gate_loads("ckn", 2) + gate_loads("cki", 2) + gate_loads("ckib", 2)
    text += pwl("vpgs", "pgs_in", [pulse_at], [pulse_at + PERIOD / 2]) + "xpgs pgs_in pgs vdd 0 pulsegen\n"
    text += gate_loads("pgs", 3)
    names = ["v(clk_in)", "v(ckp)", "v(cki)", "v(pgs_in)", "v(pgs)"]
    text += deck.control(["set filetype=ascii", STEP.format(stop=stop),
                          "wrdata settle.txt " + " ".join(names), "write settle.raw"], noopiter=False)
    deck.simulate(corner, "phasecomp_settle", text)
    data = deck.read_table(corner.folder / "settle.txt", names)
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
    source = nearest(measure.edge_times(t, data["v(pgs_in)"], vdd, 1), pulse_at, 20 * PS)
    delays["pulse"] = first_after(measure.edge_times(t, data["v(pgs)"], vdd, 1), source) - source
    if not 0 < delays["pulse"] < 50 * PS:
        raise BenchError(f"settling run: pulse generator delay {delays['pulse'] / PS:.1f} ps")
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
    # Power up from zero rather than solve the operating point, which the keepers make slow
    text = corner.preamble("phase comparator bench, state at rest") + "vdd vdd 0 pwl(0 0 20p {vdd})\n"
    text += "vclk clk_in 0 0\nvfb fb 0 0\nvcki cki 0 0\nvckib ckib 0 {vdd}\nvclr clr 0 {vdd}\nvarm arm 0 0\n"
    text += "vpr pr_in 0 0\nvpf pf_in 0 0\n"
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxinf fb fbp fbn vdd 0 inbuf\n" + COMPARATOR
    text += deck.control(["set filetype=ascii", f"tran 1p {REST_TIME:.4g} uic", "write rest.raw"],
                         noopiter=False)
    deck.simulate(corner, "phasecomp_rest", text)
    nodes = deck.read_ascii_raw(corner.folder / "rest.raw", REST_TIME)
    lines = []
    for name, value in nodes.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith(("xpc.", "xinf.", "xpgr.", "xpgf.")) or node in ("fbp", "fbn", "pr", "pf") + FLAGS:
            lines.append(f".ic v({node})={value:.6g}")
    if len(lines) < 50:
        raise BenchError("the comparator's state at rest gave too few nodes")
    return "\n".join(lines) + "\n"


def cki_timing(corner, cycles, presets):
    """CKI's rising and falling edges in each cycle of a run, after the cycle's CLK_IN rising edge

    The dcc sets CKI's falling edge by a slow servo settled at 2.0 GHz, so in the 1.6 and 2.4 GHz
    cycles that edge drifts by tens of ps from where the period alone would put it.
    """
    starts = np.cumsum([0.0] + [PERIODS[cycle[0]] for cycle in cycles]) + PHASE
    stop = starts[-1] + PERIOD / 2
    text = corner.preamble("phase comparator bench, CKI timing") + "vdd vdd 0 {vdd}\n"
    text += pwl("vclk", "clk_in", list(starts), [at + PERIODS[cycle[0]] / 2 for at, cycle in zip(starts, cycles)])
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxdcc ckp cki ckib vdd 0 dcc\n"
    text += gate_loads("ckp", 4) + gate_loads("ckn", 2) + gate_loads("cki", 2) + gate_loads("ckib", 2) + presets
    text += deck.control([STEP.format(stop=stop), "wrdata timing.txt v(clk_in) v(cki)"])
    deck.simulate(corner, "phasecomp_timing", text)
    data = deck.read_table(corner.folder / "timing.txt", ["v(clk_in)", "v(cki)"])
    t, vdd = data["time"], corner.vdd
    rises, falls = (measure.edge_times(t, data["v(cki)"], vdd, sign) for sign in (1, -1))
    timing = []
    for start, cycle in zip(starts, cycles):
        rise = first_after(rises, start)
        timing.append((rise - start, first_after(falls, rise) - start))
    log("CKI after CLK_IN by cycle: " + ", ".join(f"{cycle[0]} {rise / PS:.0f}/{fall / PS:.0f}"
                                                  for cycle, (rise, fall) in zip(cycles, timing)))
    return timing


def plan(cycles, values, delays, timing=None):
    """Edges of one run and the tests they carry

    values maps each search to its signed target in seconds: the FB skew to CLK_IN for a
    threshold, the FB offset or the crossing's offset to its CKI edge for a window. Each test is
    (name, probe, sampling edge, programmed edge time, nominal reference time, read time). A
    crossing test's programmed time is its pulse generator's input edge. timing, where given,
    holds CKI's edges in each cycle after its CLK_IN edge.
    """
    if timing is not None and len(timing) != len(cycles):
        raise BenchError(f"CKI timing for {len(timing)} cycles, run of {len(cycles)}")
    clk_rise, clk_fall, fb_rise, fb_fall, pr_rise, pf_rise, tests = [], [], [], [], [], [], []
    start = PHASE
    for index, (band, rise_test, fall_test, crossing_test) in enumerate(cycles):
        period = PERIODS[band]
        clk_rise.append(start)
        clk_fall.append(start + period / 2)
        cki_rise = start + (timing[index][0] if timing else delays["cki_rise"])
        if rise_test in WINDOWS:
            fb_rise.append(cki_rise + values[rise_test] - delays["ckp_rise"])
            tests.append((rise_test, "whr", ("fbp", 1), fb_rise[-1], cki_rise, fb_rise[-1] + WINDOW_READ * period))
            # At 2.4 GHz a late falling FB edge just before CLK_IN can hide the trip, so the skew
            # check rides on the 2.0 GHz cycles only
            if band == "2g0":
                tests.append((f"{rise_test}_skew", "l1", ("fb", 1), fb_rise[-1], start, start + 0.6 * period))
        elif rise_test in CHECK_SKEWS:
            fb_rise.append(start + CHECK_SKEWS[rise_test] * period)
            tests.append((rise_test, "e1", ("fb", 1), fb_rise[-1], start, fb_rise[-1] + 0.6 * period))
        else:
            fb_rise.append(start + values[rise_test])
            probe = "l1" if rise_test.startswith("late") else "e1"
            tests.append((rise_test, probe, ("fb", 1), fb_rise[-1], start, start + 0.6 * period))

        # The dcc sets CKI's falling edge from CLK_IN's falling edge
        cki_fall = start + (timing[index][1] if timing else delays["cki_fall"] - PERIOD / 2 + period / 2)
        if fall_test is None:
            fb_fall.append(fb_rise[-1] + period / 2)
        else:
            fb_fall.append(cki_fall + values[fall_test] - delays["ckp_fall"])
            tests.append((fall_test, "whf", ("fbp", -1), fb_fall[-1], cki_fall, fb_fall[-1] + WINDOW_READ * period))

        if crossing_test is not None:
            pin = WINDOWS[crossing_test][3]
            cki = cki_rise if pin == "pr" else cki_fall
            source = cki + values[crossing_test] + DETECTOR_LATENCY - delays["pulse"]
            (pr_rise if pin == "pr" else pf_rise).append(source)
            reads = (source + TOGGLE_READ * period, source + WINDOW_READ * period)
            tests.append((crossing_test, "toggle", (pin, 1), source, cki, reads))
        start += period
    clk_rise.append(start)
    clk_fall.append(start + PERIOD / 2)
    stop = max(start + PERIOD / 2, max(np.max(test[5]) for test in tests) + 20 * PS)
    return clk_rise, clk_fall, fb_rise, fb_fall, pr_rise, pf_rise, tests, stop


def pulse_source(name, node, rises):
    """Input of a pulse generator: a rising edge for each pulse, low again a little later"""
    if not rises:
        return f"{name} {node} 0 0\n"
    return pwl(name, node, rises, [at + 150 * PS for at in rises])


def deck_text(corner, title, clk_rise, clk_fall, fb_rise, fb_fall, pr_rise, pf_rise, controls, presets,
              feedback=None):
    """A run's deck: clocks, crossing pulses, arm and clr from PWL sources, and the comparator

    FB comes from a 50 ohm source, or from the lines given as feedback.
    """
    text = corner.preamble(title)
    # The presets from the settling and rest runs let the operating point converge quickly
    text += "vdd vdd 0 {vdd}\n" + pwl("vclk", "clk_in", clk_rise, clk_fall)
    text += feedback if feedback is not None else pwl("vfb", "fb", fb_rise, fb_fall)
    text += pulse_source("vpr", "pr_in", pr_rise) + pulse_source("vpf", "pf_in", pf_rise)
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxinf fb fbp fbn vdd 0 inbuf\nxdcc ckp cki ckib vdd 0 dcc\n"
    for pin, points in controls.items():
        text += f"v{pin} {pin}_src 0 pwl({' '.join(f'{at:.5g} {level}' for at, level in points)})\n"
        text += f"r{pin} {pin}_src {pin} 1k\n"
    text += COMPARATOR + presets
    # Let a flop that resolves on a source breakpoint converge. The shunt draws under 0.1 nA.
    text += ".option rshunt=1e10\n"
    return text


def run(corner, index, cycles, values, delays, presets, timing):
    clk_rise, clk_fall, fb_rise, fb_fall, pr_rise, pf_rise, tests, stop = plan(cycles, values, delays, timing)
    controls = {"clr": [(0, "{vdd}"), (20 * PS, "{vdd}"), (40 * PS, 0)], "arm": [(0, 0), (stop, 0)]}
    text = deck_text(corner, f"phase comparator bench, run {index}", clk_rise, clk_fall, fb_rise, fb_fall,
                     pr_rise, pf_rise, controls, presets)
    text += deck.control([STEP.format(stop=stop), f"wrdata run{index}.txt " + " ".join(PROBES)])
    deck.simulate(corner, f"phasecomp_run{index}", text)
    data = deck.read_table(corner.folder / f"run{index}.txt", PROBES)
    return evaluate(data, corner.vdd, tests), data


def hit_node(t, data, probe, read, vdd):
    """Hit node of a window test and its read time

    A crossing test reads the pair that its toggle edge clocked, from the toggle's level just
    after its pulse.
    """
    if probe != "toggle":
        return probe, read
    toggled, read = read
    return ("whp" if state_at(t, data["v(xpc.pt)"], toggled, vdd) else "whq"), read


def evaluate(data, vdd, tests):
    """Measured signed offset in ps and result of every test of a run

    A threshold offset is the FB skew to the nearest CLK_IN rising edge and is inside while its
    flop is high. A window offset is the FB edge after the receiver, or the crossing (PR or PF
    rising edge less the detector latency), less the nearest CKI edge; it is inside while its hit
    node is low.
    """
    t = data["time"]
    found = {}
    edges = {(name, sign): measure.edge_times(t, data[f"v({name})"], vdd, sign)
             for name in ("clk_in", "fb", "fbp", "cki") for sign in (1, -1)}
    edges["pr", 1] = measure.edge_times(t, data["v(pr)"], vdd, 1)
    edges["pf", 1] = measure.edge_times(t, data["v(pf)"], vdd, 1)
    cki = np.sort(np.concatenate([edges["cki", 1], edges["cki", -1]]))
    for name, probe, source, programmed, reference, read in tests:
        if probe in ("l1", "e1"):
            inside = state_at(t, data[f"v(xpc.{probe})"], read, vdd)
            ref = nearest(edges["clk_in", 1], reference, 20 * PS)
            edge = nearest(edges[source], programmed, 20 * PS)
        else:
            node, read = hit_node(t, data, probe, read, vdd)
            inside = not state_at(t, data[f"v(xpc.{node})"], read, vdd)
            if source[0] in ("pr", "pf"):
                edge = first_after(edges[source], programmed) - DETECTOR_LATENCY
            else:
                edge = nearest(edges[source], programmed, PERIOD / 4)
            ref = nearest(cki, reference, PERIOD / 8)
        found[name] = ((edge - ref) / PS, inside)
    return found


def magnitude(name, offset):
    """Signed offset in the direction its search counts as positive"""
    if name.startswith("early") or (name in WINDOWS and WINDOWS[name][2]):
        return -offset
    return offset


def twice_in_a_row(found):
    """Whether two cycles in a row tripped with the same sign, in the order of the run"""
    signs = []
    for name, (offset, high) in found.items():
        if name.startswith(("late", "early", "check")) or name.endswith("_skew"):
            signs.append(0 if high else (1 if offset > 0 else -1))
    return any(a == b != 0 for a, b in zip(signs, signs[1:]))


def sticky_flags(data, vdd):
    """Levels of the sticky outputs at the end of a run"""
    t = data["time"]
    return {pin: state_at(t, data[f"v({pin})"], t[-1], vdd) for pin in ("early", "late", "trip2", "near")}


def flag_plan(delays, sides):
    """Edges and controls of the flag run at 2.0 GHz

    Cycle 0 puts a rising FB edge inside its window with the flags released, so NEAR sets. Cycle 1
    clears the flags and repeats it, cycles 2 and 3 release the clear and keep every FB edge a
    quarter period from the CKI edges. Cycle 4 clears again and raises ARM, and the PR pulses of
    cycles 5 on walk toward a rising CKI edge from its early side, then after another clear from
    its late side. sides holds the searched early and late PR sides in ps.
    """
    cycles = 6 + 2 * WALK_CYCLES
    clk_rise = [PHASE + index * PERIOD for index in range(cycles + 1)]
    clk_fall = [at + PERIOD / 2 for at in clk_rise]
    cki = [at + delays["cki_rise"] for at in clk_rise]
    far = [at - delays["ckp_rise"] + PERIOD / 4 for at in cki]
    fb_rise = [cki[0] - 20 * PS - delays["ckp_rise"], cki[1] - 20 * PS - delays["ckp_rise"]] + far[2:cycles]
    fb_fall = [fb_rise[0] + PERIOD / 2] + [at + PERIOD / 2 for at in far[1:cycles]]
    clear = [(cki[1] - 0.4 * PERIOD, cki[2] - 0.3 * PERIOD)]
    walks = {}
    pr_rise = []
    first = 5
    for side, sign in (("early", -1), ("late", 1)):
        distances = [sides[side] + WALK_START - WALK_STEP * step for step in range(WALK_CYCLES)]
        crossings = [cki[first + step] + sign * distance * PS for step, distance in enumerate(distances)]
        pr_rise += [at + DETECTOR_LATENCY - delays["pulse"] for at in crossings]
        walks[side] = (cki[first - 1] + 0.5 * PERIOD, cki[first + WALK_CYCLES] - 0.3 * PERIOD)
        clear.append((cki[first - 1] - 0.1 * PERIOD, cki[first - 1] + 0.3 * PERIOD))
        first += WALK_CYCLES + 1
    levels = [(0.0, 0)]
    for high, low in clear:
        levels += [(high, 0), (high + 20 * PS, "{vdd}"), (low, "{vdd}"), (low + 20 * PS, 0)]
    armed = clear[1][0]
    controls = {"clr": levels, "arm": [(0.0, 0), (armed, 0), (armed + 20 * PS, "{vdd}")]}
    # NEAR takes a few ps to fall once the clear rises, so the stale span starts a little later
    times = {"set": (cki[0], clear[0][0]), "stale": (clear[0][0] + 0.2 * PERIOD, clear[0][1] + 0.3 * PERIOD),
             "after": clear[0][1] + 2 * PERIOD, "walks": walks, "cki": np.array(cki)}
    stop = cki[cycles] - 0.2 * PERIOD
    return clk_rise, clk_fall, fb_rise, fb_fall, pr_rise, stop, controls, times


def high_within(t, v, vdd, start, stop):
    """Whether a node rises above half the supply anywhere in a time span"""
    time_axis, samples = measure._waveform(t, v)
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise BenchError(f"no samples from {start:.4g} to {stop:.4g} s")
    span = (time_axis >= start) & (time_axis <= stop)
    return bool(np.any(samples[span] > vdd / 2))


def walk_distance(t, near, pr, vdd, start, stop, cki):
    """Distance of the crossing from its CKI edge when NEAR set in a walk, or None if it did not"""
    rises = measure.edge_times(t, near, vdd, 1)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size == 0:
        return None
    pulses = measure.edge_times(t, pr, vdd, 1)
    pulses = pulses[(pulses > start) & (pulses < rises[0])]
    if pulses.size == 0:
        raise BenchError("NEAR set in a walk before any PR pulse")
    crossing = pulses[-1] - DETECTOR_LATENCY
    return abs(crossing - nearest(cki, crossing, PERIOD / 4)) / PS


def flag_run(corner, delays, presets, sides):
    """NEAR over a clear and its release, and on a PR pulse walking toward a CKI edge"""
    clk_rise, clk_fall, fb_rise, fb_fall, pr_rise, stop, controls, times = flag_plan(delays, sides)
    text = deck_text(corner, "phase comparator bench, flag run", clk_rise, clk_fall, fb_rise, fb_fall,
                     pr_rise, [], controls, presets)
    text += deck.control([STEP.format(stop=stop), "wrdata flags.txt " + " ".join(PROBES)])
    deck.simulate(corner, "phasecomp_flags", text)
    data = deck.read_table(corner.folder / "flags.txt", PROBES)
    t, vdd = data["time"], corner.vdd
    if not high_within(t, data["v(near)"], vdd, *times["set"]):
        raise BenchError("flag run: an FB edge inside the window did not set NEAR before the clear")
    result = {"stale": high_within(t, data["v(near)"], vdd, *times["stale"]),
              "after": state_at(t, data["v(near)"], times["after"], vdd)}
    cki = np.sort(np.concatenate([measure.edge_times(t, data["v(cki)"], vdd, sign) for sign in (1, -1)]))
    for side, (start, end) in times["walks"].items():
        if state_at(t, data["v(near)"], start, vdd):
            raise BenchError(f"flag run: NEAR high before the {side} walk")
        result[side] = walk_distance(t, data["v(near)"], data["v(pr)"], vdd, start, end, cki)
    return result


def figure_name(window):
    """Printed name of a window side: the band, if any, follows the unit as in trip_ps_1g6"""
    for band in ("1g6", "2g4"):
        if window.endswith(f"_{band}"):
            return f"near_{window[:-4]}_ps_{band}"
    return f"near_{window}_ps"


def leaf(corner, load, rises, falls):
    """FB from the leaf of a tree of the kit's inverters, its source edges given"""
    cell = deck.kit_cell(corner, loop.TREE_CELL)
    text = f".include {cell}\n" + pwl("vtree", "tree_in", rises, falls, digits=7)
    text += f"xtreed0 0 vdd tree_in treed0 {loop.TREE_CELL}\nxtreed1 0 vdd treed0 root {loop.TREE_CELL}\n"
    return text + loop.tree(SIGN_STAGES, load, "root", "fb", "vdd")


def leaf_delays(corner, load):
    """Rising and falling delay from the tree's source to FB at the pin, with the FB receiver on it

    Returns the delays and FB's 10 to 90 % rise and fall times at the pin.
    """
    rises = [PHASE + index * PERIOD for index in range(6)]
    falls = [at + PERIOD / 2 for at in rises]
    stop = rises[-1]
    text = corner.preamble("phase comparator bench, tree delay") + "vdd vdd 0 {vdd}\n"
    text += leaf(corner, load, rises, falls) + "xinf fb fbp fbn vdd 0 inbuf\n"
    text += deck.control([f"tran 1p {stop:.4g} 0 2p", "wrdata leaf.txt v(tree_in) v(fb)"])
    deck.simulate(corner, "phasecomp_leaf", text)
    data = deck.read_table(corner.folder / "leaf.txt", ["v(tree_in)", "v(fb)"])
    delays, transitions = [], []
    for sign in (1, -1):
        sources = measure.edge_times(data["time"], data["v(tree_in)"], corner.vdd, sign)
        leaves = measure.edge_times(data["time"], data["v(fb)"], corner.vdd, sign)
        delays.append(float(np.median([first_after(leaves, at) - at for at in sources[2:-1]])))
        transitions.append(transition(data["time"], data["v(fb)"], corner.vdd, sign))
    return delays, transitions


def transition(t, v, vdd, sign):
    """Median 10 to 90 % rise (sign +1) or 90 to 10 % fall time, leaving out the first two edges"""
    starts = measure.crossings(t, v, vdd * (0.5 - 0.4 * sign), sign)
    ends = measure.crossings(t, v, vdd * (0.5 + 0.4 * sign), sign)
    if starts.size < 3:
        raise BenchError("too few edges to time a transition")
    return float(np.median([first_after(ends, at) - at for at in starts[2:]]))


def sign_plan(delays, rise_tests, fall_tests):
    """CLK_IN edges and the tree's source edges of one SIGN run, tests as FB skews in ps"""
    if len(rise_tests) != len(fall_tests):
        raise BenchError("a SIGN run needs as many falling tests as rising ones")
    cycles = SIGN_LEAD + len(rise_tests)
    clk_rise = [PHASE + index * PERIOD for index in range(cycles + 1)]
    clk_fall = [at + PERIOD / 2 for at in clk_rise]
    skews = [(SIGN_LEAD_SKEW, SIGN_LEAD_SKEW)] * SIGN_LEAD + list(zip(rise_tests, fall_tests))
    # The tree's source runs a period ahead, so the first edges it needs lie after the start
    rises = [clk_rise[index + 1] - delays[0] + rise * PS for index, (rise, _) in enumerate(skews)]
    falls = [clk_fall[index + 1] - delays[1] + fall * PS for index, (_, fall) in enumerate(skews)]
    stop = clk_rise[-1] + PERIOD
    return clk_rise + [clk_rise[-1] + PERIOD], clk_fall + [clk_fall[-1] + PERIOD], rises, falls, stop


def sign_results(data, vdd, clk_rise, clk_fall, count):
    """Each tested cycle's FB skew at the pins in ps and its SIGN level, rising then falling"""
    t = data["time"]
    found = {}
    for edge, sign, flag, clocks in (("r", 1, "v(sign_r)", clk_rise), ("f", -1, "v(sign_f)", clk_fall)):
        reference = measure.edge_times(t, data["v(clk_in)"], vdd, sign)
        feedback = measure.edge_times(t, data["v(fb)"], vdd, sign)
        rows = []
        for index in range(SIGN_LEAD + 1, SIGN_LEAD + 1 + count):
            ref = nearest(reference, clocks[index], 20 * PS)
            fb = nearest(feedback, ref, PERIOD / 4)
            rows.append(((fb - ref) / PS, state_at(t, data[flag], ref + SIGN_READ * PERIOD, vdd)))
        found[edge] = rows
    return found


def bracket(rows):
    """Skews in ps on either side of SIGN's reversal, the widest pair where it changes more than once

    Returns None where SIGN reads the same at every skew.
    """
    if not rows:
        raise BenchError("no SIGN tests to bracket")
    ordered = sorted(rows)
    changes = [index for index in range(len(ordered) - 1) if ordered[index][1] != ordered[index + 1][1]]
    if not changes:
        return None
    return ordered[changes[0]][0], ordered[changes[-1] + 1][0], len(changes)


def sign_deck(corner, title, clk_rise, clk_fall, feedback, presets):
    """A SIGN run's deck: CLK_IN, FB from the tree, both receivers and the comparator

    Only the clock and feedback paths toggle. CKI and CKIB stand still, the flags stay cleared,
    and the corrector's input gates load CKP in place of the corrector.
    """
    text = corner.preamble(title) + "vdd vdd 0 {vdd}\n" + pwl("vclk", "clk_in", clk_rise, clk_fall) + feedback
    text += "vpr pr_in 0 0\nvpf pf_in 0 0\nvcki cki 0 0\nvckib ckib 0 {vdd}\nvclr clr 0 {vdd}\nvarm arm 0 0\n"
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxinf fb fbp fbn vdd 0 inbuf\n" + gate_loads("ckp", 2)
    kept = [line for line in presets.splitlines()
            if not line.startswith((".ic v(xdcc.", ".ic v(cki)", ".ic v(ckib)"))]
    return text + COMPARATOR + "\n".join(kept) + "\n.option rshunt=1e10\n"


def sign_reversal(corner, presets, load):
    """FB skew at the pins where SIGN_R and SIGN_F reverse, FB from a tree leaf of the given node load

    Returns the reversals and FB's rise and fall times at the pin, by edge.
    """
    delays, transitions = leaf_delays(corner, load)
    tests = {edge: list(np.linspace(*SIGN_RANGE, SIGN_TESTS)) for edge in "rf"}
    rows = {"r": [], "f": []}
    found = {}
    for index in range(SIGN_RUNS):
        clk_rise, clk_fall, rises, falls, stop = sign_plan(delays, tests["r"], tests["f"])
        text = sign_deck(corner, f"phase comparator bench, SIGN run {index}", clk_rise, clk_fall,
                         leaf(corner, load, rises, falls), presets)
        names = ["v(clk_in)", "v(fb)", "v(sign_r)", "v(sign_f)"]
        text += SIGN_TOLERANCE + deck.control([SIGN_STEP.format(stop=stop),
                                               f"wrdata sign{index}.txt " + " ".join(names)])
        deck.simulate(corner, f"phasecomp_sign{index}", text)
        data = deck.read_table(corner.folder / f"sign{index}.txt", names)
        results = sign_results(data, corner.vdd, clk_rise, clk_fall, SIGN_TESTS)
        for edge in "rf":
            rows[edge] += results[edge]
            found[edge] = bracket(rows[edge])
            if found[edge] is None:
                break
            low, high = found[edge][:2]
            tests[edge] = list(np.linspace(low, high, SIGN_TESTS + 2)[1:-1])
        log(f"SIGN at {load * 1e15:.0f} fF, run {index + 1}: " + ", ".join(
            f"{edge} " + " ".join(f"{skew:.1f}:{int(level)}" for skew, level in results[edge]) for edge in "rf"))
        if any(found[edge] is None for edge in "rf"):
            break
    reversal = {}
    for edge in "rf":
        if found[edge] is None:
            # a reversal outside the searched range prints the range's far end, so its row fails
            log(f"SIGN_{edge.upper()} at {load * 1e15:.0f} fF reads the same from {SIGN_RANGE[0]:.0f} to "
                f"{SIGN_RANGE[1]:.0f} ps")
            reversal[edge] = SIGN_RANGE[0]
            continue
        low, high, changes = found[edge]
        if changes > 1:
            log(f"SIGN_{edge.upper()} at {load * 1e15:.0f} fF changes {changes} times between {low:.1f} "
                f"and {high:.1f} ps")
        reversal[edge] = (low + high) / 2
    return reversal, dict(zip("rf", transitions))


def bench(corner):
    start = time.time()
    log(f"phasecomp bench at {corner.name}")
    delays, presets = settle(corner)
    timings = {cycles: cki_timing(corner, cycles, presets) for cycles in {tuple(cycles) for cycles in RUNS}
               if any(cycle[0] != "2g0" for cycle in cycles)}
    presets += rest(corner, presets)

    # Count each search's tests from the run plan
    counts = {}
    for cycles in RUNS:
        for cycle in cycles:
            for name in cycle[1:]:
                if name in THRESHOLDS or name in WINDOWS:
                    counts[name] = counts.get(name, 0) + 1
    searches = {name: Search(name, *(THRESHOLD_RANGE if name.endswith("2g0") else BAND_RANGE), counts[name])
                for name in THRESHOLDS}
    searches.update({name: Search(name, *WINDOWS[name][1], counts[name]) for name in WINDOWS})
    corrections = {name: 0.0 for name in searches}
    untripped = []

    for index, cycles in enumerate(RUNS):
        names = [name for cycle in cycles for name in cycle[1:] if name in searches]
        targets = {name: searches[name].next_value() for name in names}
        signs = {name: magnitude(name, 1.0) for name in names}
        values = {name: (signs[name] * targets[name] + corrections[name]) * PS for name in names}
        found, data = run(corner, index, cycles, values, delays, presets, timings.get(tuple(cycles)))
        for name, (offset, inside) in found.items():
            if name in CHECK_SKEWS or name.endswith("_skew"):
                if inside:
                    untripped.append(abs(offset))
                    log(f"{name}: a skew of {offset:.1f} ps did not trip")
                continue
            measured = magnitude(name, offset)
            notes = len(searches[name].notes)
            searches[name].update(measured, inside)
            if len(searches[name].notes) > notes:
                log(f"{name}: results disagree, {searches[name].notes[-1]}")
            # Steer the next run's edge by what this one missed
            corrections[name] += signs[name] * (targets[name] - measured)
        log("tests: " + ", ".join(f"{name} {offset:.1f} {'in' if inside else 'out'}"
                                  for name, (offset, inside) in found.items()))
        log(f"run {index + 1} of {len(RUNS)}: " + ", ".join(
            f"{name} {searches[name].inside:.1f}..{searches[name].outside:.1f}" for name in names))

    # Check the sticky outputs against the last run's tests, taken with ARM low
    flags = sticky_flags(data, corner.vdd)
    tripped = {name for name, (_, inside) in found.items() if not inside}
    expected = {"early": any(name.startswith(("early", "check")) for name in tripped),
                "late": any(name.startswith("late") or name.endswith("_skew") for name in tripped),
                "near": any(name in FB_WINDOWS and name not in tripped for name in found),
                "trip2": twice_in_a_row(found)}
    missing = [pin for pin in flags if expected[pin] and not flags[pin]]
    log("sticky outputs " + ("not set at the end of the last run: " + ", ".join(missing) if missing
                             else "set as the last run's tests expect"))

    for name, search in searches.items():
        side = search.beyond()
        if side:
            end = search.ends[0 if side == "inside" else 1]
            log(f"{name}: no test fell {side}, so the boundary lies beyond {end:.1f} ps")

    # Clear, release and walks, from the searched PR sides
    sides = {side: searches[f"pr_{side}"].near_end() for side in ("early", "late")}
    flags = flag_run(corner, delays, presets, sides)
    log(f"flag run: NEAR {'set' if flags['stale'] else 'low'} from the clear to just after its release, "
        f"{'set' if flags['after'] else 'low'} two cycles after it; walks set NEAR at "
        + ", ".join(f"{side} {'none' if flags[side] is None else f'{flags[side]:.1f} ps'}"
                    for side in ("early", "late")))

    # Threshold: the smallest skew seen to trip, raised by any larger skew that did not
    trip = {}
    for band in PERIODS:
        names = [f"late_{band}", f"early_{band}"]
        trip[band] = max(searches[name].far_end() for name in names)
        low = min(searches[name].near_end() for name in names)
        log(f"threshold at {band}: " + ", ".join(
            f"{name} {searches[name].near_end():.1f}..{searches[name].far_end():.1f} ps" for name in names))
        trip[f"min_{band}"] = low
    trip["2g0"] = max([trip["2g0"]] + untripped)
    deck.print_figure("trip_ps", trip["2g0"], 1)
    deck.print_figure("trip_min_ps", min(trip[f"min_{band}"] for band in PERIODS), 1)
    deck.print_figure("trip_ps_1g6", trip["1g6"], 1)
    deck.print_figure("trip_ps_2g4", trip["2g4"], 1)

    # Windows: every offset up to the inside end sets NEAR
    for name in WINDOWS:
        log(f"{name}: {searches[name].near_end():.1f}..{searches[name].far_end():.1f} ps")
    for name in FB_WINDOWS:
        deck.print_figure(figure_name(name), searches[name].near_end(), 1)
    deck.print_figure("near_min_ps", min(searches[name].near_end() for name in FB_WINDOWS), 1)
    deck.print_figure("near_max_ps", max(searches[name].near_end() for name in FB_WINDOWS), 1)
    for name in WINDOWS:
        if name not in FB_WINDOWS:
            deck.print_figure(figure_name(name), searches[name].near_end(), 1)
    deck.print_figure("near_after_clear", int(flags["after"]), 0)
    deck.print_figure("near_stale", int(flags["stale"]), 0)
    # A walk that never set NEAR prints 0, a crossing on the edge itself
    for side in ("early", "late"):
        deck.print_figure(f"near_walk_{side}_ps", flags[side] or 0.0, 1)

    # SIGN's reversal at the pins, signed (negative where FB leads), and its largest magnitude
    reversals, transitions = {}, {}
    for name, load in SIGN_LOADS.items():
        found, edges = sign_reversal(corner, presets, load)
        for edge in "rf":
            reversals[f"sign_{edge}_{name}_ps"] = found[edge]
            transitions[f"leaf_{edge}_{name}_ps"] = edges[edge] / PS
    for name, value in {**reversals, **transitions}.items():
        deck.print_figure(name, value, 1)
    deck.print_figure("sign_offset_ps", max(abs(value) for value in reversals.values()), 1)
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
