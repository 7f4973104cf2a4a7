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
# From the supply ramp the corrector's CKI starts toggling 7.3 ns late at ss_cold and settles by 10.3 ns
SETTLE_CYCLES = 32
REST_TIME = 150e-12
# A 4 ps step moves the clock edges by under 0.5 ps against a 2 ps step and runs 1.7 times as fast
STEP = "tran 1p {stop:.4g} 0 4p"

# Searched intervals in ps, as (inside, outside). A threshold test is inside when the skew does not
# trip, a window test when one of its NEAR flops is set. The last test of a longer search goes to
# the far end of any side it has not seen. A boundary beyond that end is printed as the end itself,
# so its row fails. The band interval puts its two-test boundaries at 28, 34 and 40 ps.
THRESHOLD_RANGE = (15.0, 55.0)
BAND_RANGE = (22.0, 46.0)
WINDOW_RANGE = (20.0, 84.0)
EXTENDED_RANGE = (80.0, 176.0)

# One cycle of a run: (period, rising FB test, falling FB test). A cycle with no falling test has
# FB at 50 % duty. The order keeps every FB pulse wide enough to pass the comparator's RC cells
# whole, as a real FB clock would, and puts the widest late falling test last.
BANDS = [("1g6", "late_1g6", None),
         ("1g6", "early_1g6", None),
         ("2g4", "late_2g4", None),
         ("2g4", "early_2g4", None)]
NOMINAL = [("2g0", "late_2g0", "fall_early_lead"),
           ("2g0", "early_2g0", "fall_early"),
           ("2g0", "rise_early", "fall_late_lead"),
           ("2g0", "rise_late", "fall_late")]
CHECKED = NOMINAL[:1] + [("2g0", "check_early", None)] + NOMINAL[1:]
THRESHOLDS = [f"{sign}_{band}" for band in PERIODS for sign in ("late", "early")]
# flops whose union is each window test, its interval, and whether FB leads CKI. Tests named
# _lead are the windows with lead high.
WINDOWS = {"rise_early": (("nr",), WINDOW_RANGE, True), "rise_late": (("nr",), WINDOW_RANGE, False),
           "fall_early": (("nf", "nfl"), WINDOW_RANGE, True),
           "fall_late": (("nf", "nfl"), EXTENDED_RANGE, False),
           "fall_early_lead": (("nf", "nfe"), EXTENDED_RANGE, True),
           "fall_late_lead": (("nf", "nfe"), WINDOW_RANGE, False)}
# Read time of a falling test after the FB edge, as a share of the period. nfe samples E after the
# other flops, so it is read later, still ahead of the next falling FB edge's sample.
READ_DELAYS = {"nfe": 0.85}
# Whole-period check in the last run: FB well ahead of CLK_IN. The rising window tests check late
# skews of 0.05 to 0.4 of the period in every run.
CHECK_SKEWS = {"check_early": -0.2}
# The band-edge thresholds get two tests, the rest four, to keep the bench within two minutes
RUNS = [BANDS + NOMINAL, BANDS + NOMINAL, NOMINAL, CHECKED]

FLAGS = ("early", "late", "sign_r", "sign_f", "trip2", "near")
# comparator with one gate of load on each flag
COMPARATOR = "xpc ckp ckn fbp fbn cki ckib clr lead early late sign_r sign_f trip2 near vdd 0 phasecomp\n" + "".join(
    f"Nl{pin}n l{pin} {pin} 0 0 nmos_rvt l=20n nfin=1\nNl{pin}p l{pin} {pin} vdd vdd pmos_rvt l=20n nfin=1\n"
    f"Cl{pin} l{pin} 0 {{0.15f*wfac}}\n" for pin in FLAGS)
PROBES = ["v(clk_in)", "v(fb)", "v(fbp)", "v(cki)", "v(xpc.l1)", "v(xpc.e1)", "v(xpc.nr)",
          "v(xpc.nf)", "v(xpc.nfl)", "v(xpc.nfe)", "v(early)", "v(late)", "v(trip2)", "v(near)"]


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


def gate_loads(node, count):
    """Inverter inputs standing in for the stages a node drives"""
    return "".join(f"Nl{node}{index}n l{node}{index} {node} 0 0 nmos_rvt l=20n nfin=1\n"
                   f"Nl{node}{index}p l{node}{index} {node} vdd vdd pmos_rvt l=20n nfin=1\n"
                   f"Cl{node}{index} l{node}{index} 0 {{0.15f*wfac}}\n" for index in range(count))


def settle(corner):
    """Settled dcc and receiver state at 2.0 GHz, and the delays from CLK_IN to CKP and CKI"""
    stop = SETTLE_CYCLES * PERIOD
    text = corner.preamble("phase comparator bench, dcc settling")
    text += "vdd vdd 0 pwl(0 0 50p {vdd})\n" + deck.clock_source("clk_in")
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxdcc ckp cki ckib vdd 0 dcc\n"
    # Load the outputs with the comparator's input gates
    text += gate_loads("ckp", 4) + gate_loads("ckn", 2) + gate_loads("cki", 3) + gate_loads("ckib", 1)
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
    # Power up from zero rather than solve the operating point, which the keepers make slow
    text = corner.preamble("phase comparator bench, state at rest") + "vdd vdd 0 pwl(0 0 20p {vdd})\n"
    text += "vclk clk_in 0 0\nvfb fb 0 0\nvcki cki 0 0\nvckib ckib 0 {vdd}\nvclr clr 0 {vdd}\nvlead lead 0 0\n"
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxinf fb fbp fbn vdd 0 inbuf\n" + COMPARATOR
    text += deck.control(["set filetype=ascii", f"tran 1p {REST_TIME:.4g} uic", "write rest.raw"],
                         noopiter=False)
    deck.simulate(corner, "phasecomp_rest", text)
    nodes = deck.read_ascii_raw(corner.folder / "rest.raw", REST_TIME)
    lines = []
    for name, value in nodes.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith(("xpc.", "xinf.")) or node in ("fbp", "fbn") + FLAGS:
            lines.append(f".ic v({node})={value:.6g}")
    if len(lines) < 50:
        raise BenchError("the comparator's state at rest gave too few nodes")
    return "\n".join(lines) + "\n"


def plan(cycles, values, delays):
    """Edges of one run and the tests they carry

    values maps each search to its signed target in seconds: the FB skew to CLK_IN for a
    threshold, the FB offset to its CKI edge for a window. Each test is (name, flop, FB edge
    direction, programmed FB time, nominal reference time, read time).
    """
    clk_rise, clk_fall, fb_rise, fb_fall, tests = [], [], [], [], []
    start = PHASE
    for band, rise_test, fall_test in cycles:
        period = PERIODS[band]
        clk_rise.append(start)
        clk_fall.append(start + period / 2)
        if rise_test in WINDOWS:
            cki = start + delays["cki_rise"]
            fb_rise.append(cki + values[rise_test] - delays["ckp_rise"])
            tests.append((rise_test, WINDOWS[rise_test][0], 1, fb_rise[-1], cki, fb_rise[-1] + 0.5 * period))
            tests.append((f"{rise_test}_skew", "l1", 1, fb_rise[-1], start, start + 0.6 * period))
        elif rise_test in CHECK_SKEWS:
            fb_rise.append(start + CHECK_SKEWS[rise_test] * period)
            tests.append((rise_test, "e1", 1, fb_rise[-1], start, fb_rise[-1] + 0.6 * period))
        else:
            fb_rise.append(start + values[rise_test])
            flop = "l1" if rise_test.startswith("late") else "e1"
            tests.append((rise_test, flop, 1, fb_rise[-1], start, start + 0.6 * period))

        # The dcc sets CKI's falling edge from CLK_IN's falling edge
        cki = start + delays["cki_fall"] - PERIOD / 2 + period / 2
        if fall_test is None:
            fb_fall.append(fb_rise[-1] + period / 2)
        else:
            fb_fall.append(cki + values[fall_test] - delays["ckp_fall"])
            flops = WINDOWS[fall_test][0]
            reads = tuple(fb_fall[-1] + READ_DELAYS.get(flop, 0.55) * period for flop in flops)
            tests.append((fall_test, flops, -1, fb_fall[-1], cki, reads))
        start += period
    clk_rise.append(start)
    clk_fall.append(start + PERIOD / 2)
    stop = max(start + PERIOD / 2, max(np.max(test[5]) for test in tests) + 20 * PS)
    return clk_rise, clk_fall, fb_rise, fb_fall, tests, stop


def run(corner, index, cycles, values, delays, presets):
    clk_rise, clk_fall, fb_rise, fb_fall, tests, stop = plan(cycles, values, delays)
    text = corner.preamble(f"phase comparator bench, run {index}")
    # The presets from the settling and rest runs let the operating point converge quickly
    text += "vdd vdd 0 {vdd}\n" + pwl("vclk", "clk_in", clk_rise, clk_fall) + pwl("vfb", "fb", fb_rise, fb_fall)
    text += "xinc clk_in ckp ckn vdd 0 inbuf\nxinf fb fbp fbn vdd 0 inbuf\nxdcc ckp cki ckib vdd 0 dcc\n"
    text += "vclr clr 0 pwl(0 {vdd} 20p {vdd} 40p 0)\nrlead lead 0 1k\n" + COMPARATOR + presets
    # Let a flop that resolves on a source breakpoint converge. The shunt draws under 0.1 nA.
    text += ".option rshunt=1e10\n"
    text += deck.control([STEP.format(stop=stop), f"wrdata run{index}.txt " + " ".join(PROBES)])
    deck.simulate(corner, f"phasecomp_run{index}", text)
    data = deck.read_table(corner.folder / f"run{index}.txt", PROBES)
    return evaluate(data, corner.vdd, tests), data


def evaluate(data, vdd, tests):
    """Measured signed offset in ps and result of every test of a run

    A threshold offset is the FB skew to the nearest CLK_IN rising edge, a window offset the FB
    edge after the receiver less the CKI edge. The result is high when any of the test's flops is
    high at the read time.
    """
    t = data["time"]
    found = {}
    edges = {(name, sign): measure.edge_times(t, data[f"v({name})"], vdd, sign)
             for name in ("clk_in", "fb", "fbp", "cki") for sign in (1, -1)}
    cki = np.sort(np.concatenate([edges["cki", 1], edges["cki", -1]]))
    for name, flop, direction, programmed, reference, read in tests:
        flops = (flop,) if isinstance(flop, str) else flop
        reads = np.broadcast_to(np.asarray(read, dtype=float), (len(flops),))
        high = any(state_at(t, data[f"v(xpc.{node})"], at, vdd) for node, at in zip(flops, reads))
        if flops in (("l1",), ("e1",)):
            ref = nearest(edges["clk_in", 1], reference, 20 * PS)
            fb = nearest(edges["fb", 1], programmed, 20 * PS)
        else:
            fb = nearest(edges["fbp", direction], programmed, PERIOD / 4)
            ref = nearest(cki, reference, PERIOD / 8)
        found[name] = ((fb - ref) / PS, high)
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


def bench(corner):
    start = time.time()
    log(f"phasecomp bench at {corner.name}")
    delays, presets = settle(corner)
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
        found, data = run(corner, index, cycles, values, delays, presets)
        for name, (offset, high) in found.items():
            if name in CHECK_SKEWS or name.endswith("_skew"):
                if high:
                    untripped.append(abs(offset))
                    log(f"{name}: a skew of {offset:.1f} ps did not trip")
                continue
            measured = magnitude(name, offset)
            notes = len(searches[name].notes)
            searches[name].update(measured, high)
            if len(searches[name].notes) > notes:
                log(f"{name}: results disagree, {searches[name].notes[-1]}")
            # Steer the next run's edge by what this one missed
            corrections[name] += signs[name] * (targets[name] - measured)
        log("tests: " + ", ".join(f"{name} {offset:.1f} {'in' if high else 'out'}"
                                  for name, (offset, high) in found.items()))
        log(f"run {index + 1} of {len(RUNS)}: " + ", ".join(
            f"{name} {searches[name].inside:.1f}..{searches[name].outside:.1f}" for name in names))

    # Check the sticky outputs against the last run's tests
    flags = sticky_flags(data, corner.vdd)
    tripped = {name for name, (_, high) in found.items() if not high}
    expected = {"early": any(name.startswith(("early", "check")) for name in tripped),
                "late": any(name.startswith("late") or name.endswith("_skew") for name in tripped),
                "near": any(name in WINDOWS and not name.endswith("_lead") and name not in tripped for name in found),
                "trip2": twice_in_a_row(found)}
    missing = [pin for pin in flags if expected[pin] and not flags[pin]]
    log("sticky outputs " + ("not set at the end of the last run: " + ", ".join(missing) if missing
                             else "set as the last run's tests expect"))

    for name, search in searches.items():
        side = search.beyond()
        if side:
            end = search.ends[0 if side == "inside" else 1]
            log(f"{name}: no test fell {side}, so the boundary lies beyond {end:.1f} ps")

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

    # Windows: every offset up to the inside end asserts NEAR
    for name in WINDOWS:
        deck.print_figure(f"near_{name}_ps", searches[name].near_end(), 1)
    deck.print_figure("near_window_ps", min(searches[name].near_end() for name in WINDOWS
                                            if WINDOWS[name][1] is WINDOW_RANGE), 1)
    deck.print_figure("near_extended_ps", min(searches[name].near_end() for name in WINDOWS
                                              if WINDOWS[name][1] is EXTENDED_RANGE), 1)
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
