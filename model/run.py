#!/usr/bin/env python3
"""domsaw bench runner"""
import argparse
import math
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure  # noqa: E402
from benches import integrator as integrator_bench, supply  # noqa: E402
from model.deck import (PERIOD, BenchError, Corner, Session, log, simulate, control, option_line,  # noqa: E402
                        kit_cell, read_table, clock_source, read_ascii_raw)

TREE_CELL = "INVx2_ASAP7_75t_R"

INITIAL_SKEW = 150e-12
RELOCK_WINDOW = 40e-12
ALIGN_WINDOW = 15e-12
ROOT_LOAD = "15f"
# The sequence of the loop run, in one ngspice run that stops where the logic would act.
# Bypass with the feedback held low, for the direct latency that sizes the tree. CLKOUT starts
# about 3 ns after the deck's start, so the run goes on a cycle at a time until it has toggled
# through LATENCY_CYCLES cycles, for at most START_CYCLES more cycles.
FIRST_LOOK = 6 * PERIOD
START_CYCLES = 10
# Bypass with the feedback through the tree and one offset step, for the step's size
STEP_LOOK = 4 * PERIOD
# Escape check: at each step count the flags stay cleared until the feedback edges of the new
# position are through the tree, then NEAR samples them for ESCAPE_LOOK
ESCAPE_FLUSH = 2 * PERIOD
ESCAPE_LOOK = 3 * PERIOD
# Relative to ARM: flags cleared until the tree has flushed, the untrimmed skew, the walk's start
CLEAR_AFTER_ARM = 4.0e-9
BEFORE_WALK_FROM = 2.5e-9
WALK_AFTER_ARM = 4.0e-9
# The latency walk reads SIGN once a cycle, 0.92 of a period after CLK_IN rises, when SIGN_R and
# SIGN_F hold the decisions of that cycle's edges. A new code reaches SIGN through the next crossing,
# the output path and the tree within two reads, so the careful pass reads WALK_SETTLE cycles after
# each step, and the fast pass, which reads every cycle and so sees a reversal up to two codes late,
# backs off WALK_BACK codes.
WALK_READ = 0.92
WALK_SETTLE = 3
WALK_BACK = 3
WALK_LIMIT = 127
WALK_CYCLES = 2 * WALK_LIMIT
# The relock with the codes in hand, as the plan's relock: register bypass, disarm with the codes
# written, 20 cycles for the holds to settle onto their nodes, the CLK_IN legs back, then ARM
BYPASS_BEFORE_DISARM = 2 * PERIOD
RETRACK = 20 * PERIOD
LEGS_BACK = 4 * PERIOD
LOCK_AFTER_ARM = 12.0e-9
# The run then goes on, two cycles at a time, until the skew counts as settled, for at most this many
MORE_CYCLES = 16
# The skew is the worst edge of the last 8 cycles, once the mean moved under 1 ps over them and
# they span under 2 ps
SKEW_CYCLES = 8
SETTLED_DRIFT = 1e-12
SETTLED_SPAN = 2e-12
# A 2.5 ps step keeps 200 points a cycle; 2 ps moved edges by 0.5 ps against 1 ps, the same on every edge
MAX_STEP = 2.5e-12


def tree(stages, load, root, leaf, supply, prefix="tree"):
    lines = [f"c{prefix}root {root} 0 {ROOT_LOAD}"]
    previous = root
    for stage in range(stages):
        node = leaf if stage == stages - 1 else f"{prefix}{stage + 1}"
        lines.append(f"x{prefix}{stage} 0 {supply} {previous} {node} {TREE_CELL}")
        lines.append(f"c{prefix}{stage} {node} 0 {load * 1e15:.4g}f")
        previous = node
    return "\n".join(lines) + "\n"


def tap_tree(stages, load, root, leaf, supply, prefix="tree"):
    """Tree with a tap after every second stage, each tap tied to the leaf through 1 Tohm

    The run ties the leaf to ground through 10 ohm until it has sized the tree, then moves the 10 ohm
    to the chosen tap.
    """
    taps = [f"rtap{stage} {prefix}{stage} {leaf} 1e12" for stage in range(2, stages + 1, 2)]
    chain = tree(stages, load, root, f"{prefix}{stages}", supply, prefix)
    return chain + "\n".join(taps + [f"rtapgnd {leaf} 0 10"]) + "\n"


LIGHT_LOAD = 1e-15
HEAVY_LOAD = 5e-15
PROBE_STAGES = 10


def tree_stage_delays(corner, cell_path):
    """Delay of one tree stage at a light and a heavy load, at this corner"""
    text = corner.preamble("tree stages") + f".include {cell_path}\n"
    text += "vdd vdd 0 {vdd}\n" + clock_source("root_in")
    text += "xdrv 0 vdd root_in root_b INVx2_ASAP7_75t_R\nxdrv2 0 vdd root_b root INVx2_ASAP7_75t_R\n"
    for name, load in (("light", LIGHT_LOAD), ("heavy", HEAVY_LOAD)):
        text += tree(PROBE_STAGES, load, "root", f"{name}{PROBE_STAGES}", "vdd", prefix=name)
    vectors = [f"v({name}{stage})" for name in ("light", "heavy") for stage in (2, PROBE_STAGES)]
    text += control(["tran 1p 2n", "wrdata tree.txt " + " ".join(vectors)])
    simulate(corner, "tree", text)
    data = read_table(corner.folder / "tree.txt", vectors)
    delays = []
    for name in ("light", "heavy"):
        first = measure.edge_times(data["time"], data[f"v({name}2)"], corner.vdd, +1)
        last = measure.edge_times(data["time"], data[f"v({name}{PROBE_STAGES})"], corner.vdd, +1)
        # a slow corner's eight heavy stages can exceed half a period, so take the delay modulo the period
        delays.append(float(np.median((measure.skew_per_edge(first, last, PERIOD)) % PERIOD)) / (PROBE_STAGES - 2))
    return delays


def tree_for(delay, light, heavy):
    """Even stage count and load per stage that give the wanted tree delay"""
    if not 0 < light < heavy:
        raise BenchError(f"tree stage delays out of order: {light}, {heavy}")
    stages = max(2, 2 * math.ceil(delay / heavy / 2))
    per_stage = delay / stages
    if per_stage < light:
        raise BenchError(f"a tree of {delay * 1e12:.1f} ps is shorter than two light stages")
    load = LIGHT_LOAD + (HEAVY_LOAD - LIGHT_LOAD) * (per_stage - light) / (heavy - light)
    return stages, load


# The operating point of the whole core converges only with the sawtooth, servo, bias and
# corrector nodes preset, so the loop deck carries the presets
SUPPLY = "vdd vdd 0 {vdd}\n"
ESCAPE_WINDOW = 40e-12
OFFSET_STEPS = 4
LATENCY_CYCLES = 3


def steps_needed(skew, step, cki_lag, freeze_lag=0.0):
    """Fewest offset steps that move both holds' openings clear of the switching edges

    A hold opens freeze_lag after its feedback edge reaches the pin, so the opening, not the edge,
    must keep the window's distance from the triangle's turn at the CKI edge.
    """
    for steps in range(OFFSET_STEPS + 1):
        if not escape_needed(skew + steps * step + freeze_lag, cki_lag):
            return steps
    raise BenchError(f"no offset step count clears a skew of {skew * 1e12:.1f} ps with {step * 1e12:.1f} ps steps")


def escape_needed(skew, cki_lag):
    """Whether a feedback edge at this skew lies within the window of a switching edge"""
    for edge in (skew, skew + PERIOD / 2):
        for switching in (cki_lag, cki_lag + PERIOD / 2):
            distance = (edge - switching + PERIOD / 2) % PERIOD - PERIOD / 2
            if abs(distance) < ESCAPE_WINDOW:
                return True
    return False


def escape_order(start=0):
    """Step counts that the escape check reads NEAR at, from the count in use

    Steps go in one at a time up to four; past four the check wraps to none, taking them out one at
    a time, and reads again below the count it started from.
    """
    if not 0 <= start <= OFFSET_STEPS:
        raise BenchError(f"no step count {start}")
    return list(range(start, OFFSET_STEPS + 1)) + list(range(start - 1, -1, -1))


def flag_set(data, vector, vdd, at_time):
    """Level of a sticky flag at a time, as the logic samples it

    The run's time comes from ngspice's print to 7 digits, so it can lie a little past the last
    sample; the last sample at or before it counts if it is within a tenth of a period.
    """
    index = int(np.searchsorted(data["time"], at_time + 1e-13, side="right")) - 1
    if index < 0 or at_time - data["time"][index] > PERIOD / 10:
        raise BenchError(f"{vector} has no sample at {at_time * 1e9:.3f} ns")
    return bool(data[vector][index] > vdd / 2)


def escape_check(run, pins, vdd, flush):
    """Offset steps added one at a time until NEAR stays low in bypass, as the logic's escape check

    Returns the step count and the counts that NEAR blocked.
    """
    blocked = []
    for steps in escape_order(0):
        pins.set(clrflags=1, **step_levels(steps))
        run.run_until(run.time + flush)
        pins.set(clrflags=0)
        run.run_until(run.time + ESCAPE_LOOK)
        near = flag_set(run.data(), "v(near)", vdd, run.time)
        log(f"escape check: {steps} offset steps, NEAR {int(near)}")
        if not near:
            pins.set(clrflags=1)
            return steps, blocked
        blocked.append(steps)
    raise BenchError(f"NEAR set at every step count {blocked}")


# The triangles' mid-levels, whose change per cycle tells whether a start is settled
MIDLEVEL_NODES = ["v(xcore.c1)", "v(xcore.c2)", "v(xcore.c3)", "v(xcore.c4)"]


def midlevel_step(data, at_time, nodes=MIDLEVEL_NODES, cycles=1):
    """Largest change of a triangle's mid-level from one cycle to the next over the last cycles before at_time"""
    if not nodes:
        raise BenchError("no integrating node to check for drift")
    at_time = min(at_time, data["time"][-1])
    steps = []
    for node in nodes:
        means = measure.cycle_means(data["time"], data[node], PERIOD, at_time - (cycles + 1) * PERIOD, cycles + 1)
        steps.append(float(np.max(np.abs(np.diff(means)))))
    return max(steps)


FREEZE_ARM = 1.2e-9
FREEZE_STOP = 2.5e-9


def freeze_lag(corner):
    """Delay from a feedback edge at the pin to the freeze it causes, rising and falling

    The freeze block runs from power-up with ARM rising after 1.2 ns, fed by the receiver from a
    50 ohm clock, and loaded by the holds, trims and detectors that it drives in the core.
    """
    text = corner.preamble("freeze latency") + SUPPLY
    text += clock_source("fb") + clock_source("cki", phase=deck.CLOCK_PHASE + PERIOD / 4, name="vcki")
    text += f"varm arm_src 0 pwl(0 0 {FREEZE_ARM:.4g} 0 {FREEZE_ARM + 20e-12:.4g} {{vdd}})\nrarm arm_src arm 2k\n"
    text += "xinfb fb fbp fbn vdd 0 inbuf\nvaz az 0 0\n"
    text += "xfrz arm az fbp fbn cki frz_r frz_f slope_r slope_f active frz_h1 frz_h2 frz_h3 frz_h4 vdd 0 freeze\n"
    text += "".join(f"c{node} {node} 0 4f\n" for node in ("frz_r", "frz_f", "frz_h1", "frz_h2", "frz_h3", "frz_h4"))
    text += control([f"tran 1p {FREEZE_STOP:.4g} 0 2p uic", "wrdata freeze.txt v(fb) v(frz_r) v(frz_f)"],
                    noopiter=False)
    simulate(corner, "freeze_lag", text)
    data = read_table(corner.folder / "freeze.txt", ["v(fb)", "v(frz_r)", "v(frz_f)"])
    lags = []
    for vector, sign in (("v(frz_r)", +1), ("v(frz_f)", -1)):
        frozen = measure.crossings(data["time"], data[vector], corner.vdd / 2, +1)
        frozen = frozen[frozen > FREEZE_ARM]
        edges_before = measure.edge_times(data["time"], data["v(fb)"], corner.vdd, sign)
        if len(frozen) == 0 or not np.any(edges_before < frozen[0]):
            raise BenchError(f"{vector} never freezes after ARM in the latency run")
        lags.append(float(frozen[0] - edges_before[edges_before < frozen[0]][-1]))
    if not all(0 < lag < PERIOD / 4 for lag in lags):
        raise BenchError(f"freeze latency out of range: {lags}")
    return max(lags)


def latency(data, vector, vdd, stop, cycles=LATENCY_CYCLES):
    """Delay of a rising edge after CLK_IN's, modulo the period, median of the last cycles before stop"""
    ref = measure.edge_times(data["time"], data["v(clk_in)"], vdd, +1)
    edges = measure.edge_times(data["time"], data[vector], vdd, +1)
    chosen = edges[(edges > stop - cycles * PERIOD) & (edges <= stop)]
    if len(chosen) < 2 or len(ref) < 1:
        raise BenchError(f"{vector} has no edges in the {cycles} cycles before {stop * 1e9:.2f} ns")
    return float(np.median((chosen - ref[0]) % PERIOD))


CORE_PINS = ("clk_in fb clkout ckl arm az byp tripen offs0 offs1 offs2 offs3 b0 b1 b2 rstint clrflags "
             "trs tr0 tr1 tr2 tr3 tr4 tr5 tr6 tfs tf0 tf1 tf2 tf3 tf4 tf5 tf6 "
             "ors or0 or1 or2 or3 or4 or5 ofs of0 of1 of2 of3 of4 of5 "
             "early late sign_r sign_f trip2 near fired_r fired_f fired_hi fired_lo lost d1 d2 d3 active stop")


def core_file(corner):
    """The analog top, copied once into the run folder so that every deck of a run sees one netlist"""
    copy = corner.folder / "domsaw_core.sp"
    if not copy.exists():
        copy.write_text((ROOT / "spice" / "domsaw_core.sp").read_text())
    return copy


def core_instance():
    return f"xcore {CORE_PINS} vdd 0 domsaw_core\n"


LATENCY_BITS = 7
OFFSET_BITS = 6


def code_bits(code, bits=LATENCY_BITS):
    """Sign and magnitude bits of a signed code, clipped to its range"""
    magnitude = min(abs(int(code)), 2 ** bits - 1)
    return (1 if code < 0 else 0), [(magnitude >> bit) & 1 for bit in range(bits)]


# Control pins as the logic will drive them, each through 2 kohm into 2 fF so that a new value
# arrives as an edge of about 10 ps
CONTROL_PINS = (["arm", "az", "byp", "tripen", "rstint", "clrflags", "b0", "b1", "b2"]
                + [f"offs{step}" for step in range(OFFSET_STEPS)]
                + ["trs"] + [f"tr{bit}" for bit in range(LATENCY_BITS)]
                + ["tfs"] + [f"tf{bit}" for bit in range(LATENCY_BITS)]
                + ["ors"] + [f"or{bit}" for bit in range(OFFSET_BITS)]
                + ["ofs"] + [f"of{bit}" for bit in range(OFFSET_BITS)])


def control_sources(levels, vdd):
    """Sources on the control pins at the levels given (1 or 0), every other pin low"""
    unknown = set(levels) - set(CONTROL_PINS)
    if unknown:
        raise BenchError(f"no control pin {sorted(unknown)}")
    lines = []
    for pin in CONTROL_PINS:
        lines += [f"vc_{pin} {pin}_drv 0 {vdd * levels.get(pin, 0):.6g}", f"rc_{pin} {pin}_drv {pin} 2k",
                  f"cc_{pin} {pin} 0 2f"]
    return "\n".join(lines) + "\n"


def band_levels(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(3)}


def step_levels(steps):
    return {f"offs{step}": int(step < steps) for step in range(OFFSET_STEPS)}


def code_levels(codes, prefixes=("tr", "tf"), bits=LATENCY_BITS):
    """Code pins of both edges, the latency codes unless told otherwise"""
    levels = {}
    for prefix, code in zip(prefixes, codes):
        sign, magnitude = code_bits(code, bits)
        levels[f"{prefix}s"] = sign
        levels.update({f"{prefix}{bit}": magnitude[bit] for bit in range(bits)})
    return levels


def offset_levels(codes):
    return code_levels(codes, ("or", "of"), OFFSET_BITS)


class EdgeWalk:
    """One latency code stepped one LSB at a time until its SIGN reverses

    SIGN high (feedback late) walks the code down, low walks it up. The fast pass steps one LSB a
    cycle and reads SIGN every cycle, so it reads a reversal a few codes late; it then backs off
    WALK_BACK codes, and the careful pass steps one LSB every WALK_SETTLE cycles until SIGN
    reverses again. The walk ends at the first code that reads reversed once its step has reached
    FB, which is where domsaw_ctrl's walk ends.
    """

    def __init__(self, name, first_sign, limit=WALK_LIMIT):
        self.name = name
        self.first = bool(first_sign)
        self.direction = -1 if self.first else 1
        self.limit = limit
        self.code = 0
        self.careful = False
        self.stepped = False
        self.done = False
        self.wait = 0
        self.step(1)

    def read(self, sign):
        """Take one cycle's SIGN, and return whether the code changed"""
        if self.done:
            return False
        self.wait -= 1
        if self.wait > 0:
            return False
        reversed_now = bool(sign) != self.first
        if not self.careful:
            if not reversed_now:
                return self.step(1)
            self.careful = True
            return self.back()
        if not reversed_now:
            self.stepped = True
            return self.step(WALK_SETTLE)
        if not self.stepped:
            return self.back()
        self.done = True
        return False

    def step(self, wait):
        code = self.code + self.direction
        if abs(code) > self.limit:
            raise BenchError(f"the {self.name} latency walk left the code range at {code}")
        self.code, self.wait = code, wait
        return True

    def back(self):
        """Back off WALK_BACK codes, never past code 0, where SIGN read its first value"""
        if self.code == 0:
            raise BenchError(f"{self.name} SIGN reversed at code 0, where it read {int(self.first)}")
        code = self.code - WALK_BACK * self.direction
        if code * self.direction < 0:
            code = 0
        self.code, self.wait, self.stepped = code, WALK_SETTLE, False
        return True


# A tracking hold's plates sit at their tracking levels: up plates low, down plates high
RUNNING_PLATES = " ".join(["0"] * 7 + ["vdd"] * 7 + ["0"] * 6 + ["vdd"] * 6)
INTEGRATOR_PARTS = ("xbias vbn vbp vcm vwl vwh vdd 0 bias\n"
                    "xinclk clk_in ckp ckn vdd 0 inbuf\n"
                    "xdcc ckp cki ckib vdd 0 dcc\n"
                    "xinta cki ckib b0 b1 b2 rstint vbn vbp vcm c1 c2 vdd 0 integrator\n"
                    "xintb cki ckib b0 b1 b2 rstint vbn vbp vcm c3 c4 vdd 0 integrator\n"
                    + "".join(f"xh{k} c{k} h{k} 0 0 {RUNNING_PLATES} vbn vdd 0 hold\n" for k in range(1, 5)))
PRESET_STOP = 24 * PERIOD


def integrator_run(corner, band):
    """Swing of C1 and the settled node voltages at one band

    The run starts from the corrector's settled state and the servos' operating point, because
    from a reset the servos take 35 to 50 cycles to recover at tt and ss_cold.
    """
    receiver, _ = integrator_bench.dcc_presets(corner, 0.5)
    servo = supply.servo_presets(corner, band)
    chosen = {key: value for key, value in servo.items()
              if key.startswith(("xinta.", "xintb.", "xbias.", "xh")) or key in supply.BIAS_NETS + supply.SAWTOOTH_NETS}
    deck_text = corner.preamble(f"integrator band {band}") + "vdd vdd 0 {vdd}\n" + clock_source("clk_in")
    deck_text += INTEGRATOR_PARTS + "vrst rstint 0 0\n" + receiver + supply.preset_lines(chosen)
    for bit in range(3):
        deck_text += f"vb{bit} b{bit} 0 {'{vdd}' if (band >> bit) & 1 else 0}\n"
    deck_text += control(["set filetype=ascii", f"tran 1p {PRESET_STOP:.4g} {PRESET_STOP - 4 * PERIOD:.4g} 1.9p",
                          "wrdata integrator.txt v(c1) v(c2) v(vcm)", f"write integrator{band}.raw"], shunt=True)
    simulate(corner, f"integrator{band}", deck_text)
    data = read_table(corner.folder / "integrator.txt", ["v(c1)", "v(c2)", "v(vcm)"])
    last = data["time"] > PRESET_STOP - 4 * PERIOD
    swing = float(np.ptp(data["v(c1)"][last]))
    middle = float(np.mean(data["v(c1)"][last]) - np.mean(data["v(vcm)"][last]))
    nodes = read_ascii_raw(corner.folder / f"integrator{band}.raw", PRESET_STOP)
    return swing, middle, nodes


PHASECOMP_PINS = ("early", "late", "sign_r", "sign_f", "trip2", "near")


REST_STOP = 300e-12


def rest_presets(corner, name, sources, instance, prefix, outputs=(), inner=()):
    """.ic lines for one block inside the core, from its own rest state

    The rest state is the end of a short power-up run with the inputs static, because some blocks
    have no operating point of their own at the cold corner. outputs are core pins, inner the
    block's outputs that stay inside the core.
    """
    text = corner.preamble(f"{name} at rest") + "vdd vdd 0 {vdd}\n" + sources + instance
    text += control(["set filetype=ascii", f"tran 1p {REST_STOP:.4g} 0 2p uic", f"write {name}_rest.raw"],
                    noopiter=False)
    simulate(corner, f"{name}_rest", text)
    values = read_ascii_raw(corner.folder / f"{name}_rest.raw", REST_STOP)
    nodes = {key[2:-1] if key.startswith("v(") else key: value for key, value in values.items()}
    lines = [f".ic v(xcore.{node})={value:.6g}" for node, value in nodes.items()
             if node.startswith(prefix + ".") and "#" not in node]
    lines += [f".ic v({node})={nodes[node]:.6g}" for node in outputs if node in nodes]
    lines += [f".ic v(xcore.{node})={nodes[node]:.6g}" for node in inner if node in nodes]
    if len(lines) < 10:
        raise BenchError(f"the {name}'s rest run gave no node voltages")
    return "\n".join(lines) + "\n"


def phasecomp_presets(corner):
    """Phase comparator with CLK_IN high and FB low"""
    sources = ("vckp ckp 0 {vdd}\nvckn ckn 0 0\nvfbp fbp 0 0\nvfbn fbn 0 {vdd}\nvclr clr 0 {vdd}\n"
               "vcki cki 0 0\nvckib ckib 0 {vdd}\nvpr pr 0 0\nvpf pf 0 0\nvarm arm 0 0\n")
    instance = ("xpc ckp ckn fbp fbn cki ckib pr pf arm clr early late sign_r sign_f trip2 near vdd 0 "
                "phasecomp\n")
    return rest_presets(corner, "phasecomp", sources, instance, "xpc", PHASECOMP_PINS)


def outbuf_presets(corner, steps):
    """Output buffer with its input high and the offset steps in"""
    sources = "xbias vbn vbp vcm vwl vwh vdd 0 bias\nvin clkmux 0 {vdd}\n" + "".join(
        f"voffs{step} offs{step} 0 {'{vdd}' if step < steps else 0}\n" for step in range(OFFSET_STEPS))
    instance = ("xob clkmux " + " ".join(f"offs{step}" for step in range(OFFSET_STEPS)) +
                " clkout vbn vbp vdd 0 outbuf\ncclkout clkout 0 " + ROOT_LOAD + "\n")
    return rest_presets(corner, "outbuf", sources, instance, "xob", ("clkout",))


def freeze_presets(corner):
    """Freeze block with ARM low, FB low and CKI high"""
    sources = "varm arm 0 0\nvaz az 0 0\nvfbp fbp 0 0\nvfbn fbn 0 {vdd}\nvcki cki 0 {vdd}\n"
    instance = "xfrz arm az fbp fbn cki frz_r frz_f slope_r slope_f active frz_h1 frz_h2 frz_h3 frz_h4 vdd 0 freeze\n"
    # the whole core found no operating point at ff (trouble at frz_r) with the outputs left free
    inner = ("frz_r", "frz_f", "slope_r", "slope_f", "frz_h1", "frz_h2", "frz_h3", "frz_h4")
    return rest_presets(corner, "freeze", sources, instance, "xfrz", ("active",), inner)


def correction_presets(corner):
    """Correction stage with ARM low, CLK_IN high and the running triangles at mid-level"""
    sources = ("xbias vbn vbp vcm vwl vwh vdd 0 bias\nvckp ckp 0 {vdd}\nvckn ckn 0 0\nvcki cki 0 0\n"
               "vh1 h1 0 {vdd/2}\nvh4 h4 0 {vdd/2}\nvout out 0 0\nvpr pr 0 0\nvpf pf 0 0\nvact active 0 0\n"
               "vfrzf frz_f 0 0\nvarm arm 0 0\nvbyp byp 0 0\nvtripen tripen 0 {vdd}\nvtrip trip2 0 0\n")
    instance = ("xcor ckp ckn cki h1 h4 vbn out pr pf active frz_f arm byp tripen trip2 clkmux d1 d2 d3 stop "
                "vdd 0 correction\n")
    return rest_presets(corner, "correction", sources, instance, "xcor", ("d1", "d2", "d3", "stop"))


def detector_presets(corner, nodes):
    """.ic lines for the four detectors, from rest runs with their inputs at the preset levels

    The run starts with the flags cleared and the holds tracking, so each detector's inputs sit at
    the levels of the integrator run. With the 48-fin detector the whole core found no operating
    point at ff (trouble at the bistable fired_r) with the detectors left to gmin stepping.
    """
    def level(node):
        value = nodes.get(f"v({node})", nodes.get(node))
        if value is None:
            raise BenchError(f"the integrator run gave no {node}")
        return f"{value:.6g}"

    cases = {"xdetr": ("h1", "h3", "0", "0", "fired_r"), "xdetf": ("h4", "h2", "0", "0", "fired_f"),
             "xmonhi": ("h1", "vwh", "{vdd}", "{vdd}", "fired_hi"), "xmonlo": ("h4", "vwl", "0", "{vdd}", "fired_lo")}
    lines = ""
    for instance, (plus, minus, sel, enable, fired) in cases.items():
        sources = (f"xbias vbn vbp vcm vwl vwh vdd 0 bias\nvplus plus 0 {level(plus)}\n"
                   f"vminus minus 0 {level(minus)}\n"
                   f"vsel sel 0 {sel}\nven en 0 {enable}\nvclr clr 0 {{vdd}}\n")
        text = f"{instance} plus minus sel en clr pulse fired vbn vdd 0 detector\n"
        lines += rest_presets(corner, instance, sources, text, instance) + f".ic v({fired})=0\n"
    return lines


def presets(nodes):
    """.ic lines for the sawtooth, servo and clock nodes of the loop"""
    lines = []
    for name, value in nodes.items():
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^#(]+)", name)
        if not match or name == "time" or "#" in name:
            continue
        node = match.group(1)
        if node.startswith(("xinta.", "xintb.", "xdcc.", "xbias.", "xinclk.", "xh")) or node in (
                "c1", "c2", "c3", "c4", "h1", "h2", "h3", "h4", "vbn", "vbp", "vcm", "vwl", "vwh",
                "cki", "ckib", "ckp", "ckn"):
            lines.append(f".ic v(xcore.{node})={value:.6g}")
    if not lines:
        raise BenchError("no integrator node to preset")
    return "\n".join(lines) + "\n"


LOOP_VECTORS = ["v(clk_in)", "v(fb)", "v(clkout)", "i(vdd)", "v(trip2)", "v(active)", "v(d1)", "v(d2)",
                "v(sign_r)", "v(sign_f)",
                "v(xcore.frz_r)", "v(xcore.frz_f)", "v(xcore.c1)", "v(xcore.c2)", "v(xcore.c3)", "v(xcore.c4)", "v(xcore.h1)",
                "v(xcore.h3)", "v(xcore.out)", "v(fired_lo)", "v(fired_hi)", "v(near)"]


RUN_VECTORS = LOOP_VECTORS + ["v(xcore.cki)"]


def edges(data, vdd):
    return {direction: measure.edge_times(data["time"], data[vector], vdd, sign)
            for vector, tag in (("v(clk_in)", "ref"), ("v(fb)", "fb"))
            for direction, sign in ((f"{tag}_rise", +1), (f"{tag}_fall", -1))}


def mean_skew(found, start, stop):
    """Mean skew of rising and of falling feedback edges in a time window"""
    result = []
    for direction in ("rise", "fall"):
        fb_edges = found[f"fb_{direction}"]
        chosen = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
        if len(chosen) < 2:
            raise BenchError(f"too few feedback {direction} edges between {start} and {stop}")
        result.append(float(np.mean(measure.skew_per_edge(found[f"ref_{direction}"], chosen, PERIOD))))
    return result


def freeze_time(data, vdd, arm):
    frozen = measure.crossings(data["time"], data["v(xcore.frz_r)"], vdd / 2, +1)
    frozen = frozen[frozen > arm]
    if len(frozen) == 0:
        raise BenchError(f"the rising hold never froze after ARM at {arm * 1e9:.2f} ns")
    return float(frozen[0])


def lock_figures(corner, data, arm, runt_from):
    """Figures of the trimmed acquisition armed at arm, with locked = 0 where any of them shows no lock

    The skew window is the last 2 * SKEW_CYCLES + 1 cycles; the narrowest CLKOUT pulse is taken from
    runt_from on, so that it covers both acquisitions, the code steps and the disarm between them.
    """
    window_start = data["time"][-1] - (2 * SKEW_CYCLES + 1) * PERIOD
    found = edges(data, corner.vdd)
    figures = {}
    t_freeze = freeze_time(data, corner.vdd, arm)
    run_cycles = int((data["time"][-1] - t_freeze) / PERIOD)

    # Mid-level change in the cycle before the freeze
    step_at_freeze = midlevel_step(data, t_freeze)
    figures["midlevel_step_mv"] = step_at_freeze * 1e3

    # Skew of the last cycles once settled
    worst, drift, span = [], [], []
    for direction in ("rise", "fall"):
        fb_edges = found[f"fb_{direction}"]
        chosen = fb_edges[fb_edges >= window_start]
        edge_worst, edge_drift, edge_span = measure.settled_skew(found[f"ref_{direction}"], chosen, PERIOD,
                                                                 SKEW_CYCLES)
        worst.append(edge_worst)
        drift.append(edge_drift)
        span.append(edge_span)
    figures["skew_ps"] = measure.worst_abs(worst)[0] * 1e12
    figures["skew_rise_ps"] = worst[0] * 1e12
    figures["skew_fall_ps"] = worst[1] * 1e12
    figures["skew_drift_ps"] = measure.worst_abs(drift)[0] * 1e12
    figures["skew_span_ps"] = max(span) * 1e12

    # Alignment from the freezing edge; a run that never aligns prints the run length plus one
    aligned = True
    counts = []
    for direction in ("rise", "fall"):
        try:
            counts.append(measure.align_cycles(found[f"ref_{direction}"], found[f"fb_{direction}"], PERIOD,
                                               t_freeze, ALIGN_WINDOW))
        except ValueError as error:
            log(f"alignment of {direction} edges: {error}")
            aligned = False
            counts.append(run_cycles + 1)
    figures["align_cycles"] = max(counts)

    # Trips, duty, pulses and power over the last cycles
    after_clear = data["time"] > arm + CLEAR_AFTER_ARM + 100e-12
    tripped = bool(np.any(data["v(trip2)"][after_clear] > corner.vdd / 2))
    stop = data["time"][-1]
    figures["duty_error_pct"] = abs(100 * (
        measure.duty(data["time"], data["v(fb)"], corner.vdd, window_start, stop)
        - measure.duty(data["time"], data["v(clk_in)"], corner.vdd, window_start, stop)))
    figures["min_pulse_pct"] = 100 * measure.min_pulse_fraction(data["time"], data["v(clkout)"], corner.vdd,
                                                                PERIOD, runt_from, stop)
    figures["power_mw"] = measure.average_power(data["time"], data["i(vdd)"], corner.vdd, window_start, stop) * 1e3
    figures["trip2_after_lock"] = int(tripped)
    settled = is_settled(figures["skew_drift_ps"] * 1e-12, figures["skew_span_ps"] * 1e-12)
    figures["locked"] = int(aligned and settled and not tripped and figures["skew_ps"] <= RELOCK_WINDOW * 1e12)
    if not settled:
        log(f"not settled: over the last {SKEW_CYCLES} cycles the mean skew moved {figures['skew_drift_ps']:.2f} ps "
            f"and the skew spans {figures['skew_span_ps']:.2f} ps")
    return figures


def is_settled(drift, span):
    """Whether a skew record counts as settled: its mean still and its last cycles narrow"""
    if not (np.isfinite(drift) and np.isfinite(span)) or span < 0:
        raise BenchError(f"no settling figures: drift {drift}, span {span}")
    return abs(drift) < SETTLED_DRIFT and span < SETTLED_SPAN


FIGURE_ORDER = ["locked", "align_cycles", "skew_ps", "skew_drift_ps", "skew_span_ps", "skew_untrimmed_ps", "skew_rise_ps",
                "skew_fall_ps", "power_mw", "duty_error_pct", "min_pulse_pct", "midlevel_step_mv",
                "bypass_midlevel_step_mv", "band", "swing_mv", "tree_stages", "tree_load_ff", "initial_skew_ps",
                "offset_steps", "offset_step_ps", "freeze_lag_ps", "near_blocked", "offset_code_r", "offset_code_f",
                "autozero_residual_r_ps", "autozero_residual_f_ps", "settle_cycles", "trim_rise_code",
                "trim_fall_code", "walk_cycles", "trim_step_rise_ps", "trim_step_fall_ps", "trip2_after_lock"]


def print_figures(figures):
    for name in FIGURE_ORDER:
        if name in figures:
            value = figures[name]
            text = f"{value}" if isinstance(value, int) else f"{value:.2f}"
            print(f"{name} = {text}", flush=True)


def loop_bench(corner, tree_delay=None):
    start = time.time()
    log(f"corner {corner.name}, vdd {corner.vdd}, wfac {corner.wfac:g}")
    figures = {}
    (corner.folder / "domsaw_core.sp").unlink(missing_ok=True)
    try:
        acquire(corner, figures, tree_delay)
    except (BenchError, ValueError):
        figures["locked"] = 0
        print_figures(figures)
        raise
    finally:
        log(f"loop bench {time.time() - start:.0f} s")


def loop_deck(corner, band, tree_cell, stages, load, preset_lines, offsets):
    """The core, its tree and the control sources, ready for the run to drive"""
    text = corner.preamble("domsaw loop") + f".include {core_file(corner)}\n.include {tree_cell}\n"
    text += SUPPLY + "vddtree vddtree 0 {vdd}\n" + clock_source("clk_in")
    text += core_instance() + tap_tree(stages, load, "clkout", "fb", "vddtree")
    text += control_sources({"tripen": 1, "clrflags": 1, **band_levels(band), **offset_levels(offsets)}, corner.vdd)
    return text + preset_lines + option_line(shunt=True) + ".end\n"


class Pins:
    """The control pins' present levels, changed through the run's sources"""

    def __init__(self, session, vdd, levels):
        self.session, self.vdd, self.levels = session, vdd, dict(levels)

    def set(self, **changes):
        for pin, level in changes.items():
            if pin not in CONTROL_PINS:
                raise BenchError(f"no control pin {pin}")
            if self.levels.get(pin, 0) != level:
                self.session.alter(f"vc_{pin}", self.vdd * level)
                self.levels[pin] = level


def clkout_running(data, vdd, now):
    """Time of the first of LATENCY_CYCLES + 1 CLKOUT rising edges a period apart that end the record"""
    rising = measure.edge_times(data["time"], data["v(clkout)"], vdd, +1)
    if len(rising) < LATENCY_CYCLES + 1 or now - rising[-1] > PERIOD:
        return None
    last = rising[-(LATENCY_CYCLES + 1):]
    if np.max(np.abs(np.diff(last) - PERIOD)) > PERIOD / 10:
        return None
    return float(last[0])


def whole_periods(at_time):
    """The next whole period, where the deck's clock has the phase of its start"""
    return math.ceil(at_time / PERIOD - 1e-6) * PERIOD


def acquire(corner, figures, tree_delay=None):
    from benches import autozero

    # offset codes from the auto-zero, as the logic finds them before the first ARM
    zero = autozero.autozero(corner)
    offsets = (zero["r"]["code"], zero["f"]["code"])
    log(f"auto-zero: offset codes {offsets[0]:+d} and {offsets[1]:+d} in {zero['seconds']:.0f} s")
    figures.update(offset_code_r=offsets[0], offset_code_f=offsets[1],
                   autozero_residual_r_ps=abs(zero["r"]["residual_s"]) * 1e12,
                   autozero_residual_f_ps=abs(zero["f"]["residual_s"]) * 1e12)

    # pick the band from the swing, as every block bench does
    band, swing4 = supply.Sawtooth(corner, probe_only=True).probe()
    swing, _, nodes = integrator_run(corner, band)
    log(f"band 4 swing {swing4 * 1e3:.1f} mV; band {band} swing {swing * 1e3:.1f} mV")
    figures.update(band=band, swing_mv=swing * 1e3)

    # The whole core finds its operating point only with the sawtooth, bias, corrector and phase
    # comparator nodes pinned
    preset_lines = (presets(nodes) + phasecomp_presets(corner) + outbuf_presets(corner, 0)
                    + freeze_presets(corner) + correction_presets(corner) + detector_presets(corner, nodes))
    tree_cell = kit_cell(corner, TREE_CELL)
    light, heavy = tree_stage_delays(corner, tree_cell)
    lag = freeze_lag(corner)
    log(f"a hold freezes {lag * 1e12:.1f} ps after its feedback edge")
    longest = tree_delay if tree_delay else PERIOD + 2 * light
    most_stages, _ = tree_for(longest, light, heavy)

    escape = (OFFSET_STEPS + 1) * (ESCAPE_FLUSH + longest + ESCAPE_LOOK)
    stop = (FIRST_LOOK + START_CYCLES * PERIOD + STEP_LOOK + escape + 2 * PERIOD
            + WALK_AFTER_ARM + (WALK_CYCLES + 2) * PERIOD + BYPASS_BEFORE_DISARM + RETRACK + LEGS_BACK
            + 2 * PERIOD + LOCK_AFTER_ARM + MORE_CYCLES * PERIOD)
    text = loop_deck(corner, band, tree_cell, most_stages, HEAVY_LOAD, preset_lines, offsets)
    run = Session(corner, "loop", text, RUN_VECTORS, stop, MAX_STEP)
    try:
        sequence(corner, figures, run, tree_delay, light, heavy, most_stages, lag)
    finally:
        run.close()


def sequence(corner, figures, run, tree_delay, light, heavy, most_stages, lag):
    """Bypass, escape check, untrimmed acquisition and calibration, then the trimmed acquisition"""
    vdd = corner.vdd
    pins = Pins(run, vdd, {"tripen": 1, "clrflags": 1})

    # direct latency in bypass with the feedback held low, which sizes the tree
    run.run_until(FIRST_LOOK)
    data = run.data()
    for _ in range(START_CYCLES):
        if clkout_running(data, vdd, run.time):
            break
        run.run_until(run.time + PERIOD)
        data = run.data()
    running = clkout_running(data, vdd, run.time)
    if running is None:
        raise BenchError(f"CLKOUT does not toggle every cycle in bypass by {run.time * 1e9:.2f} ns")
    log(f"CLKOUT toggling every cycle from {running * 1e9:.2f} ns")
    direct = latency(data, "v(clkout)", vdd, run.time)
    cki_lag = latency(data, "v(xcore.cki)", vdd, run.time)
    if tree_delay:
        wanted = tree_delay
    else:
        wanted = (INITIAL_SKEW - direct) % PERIOD
        if wanted < 2 * light:
            wanted += PERIOD
    stages, load = tree_for(wanted, light, heavy)
    if stages > most_stages:
        raise BenchError(f"a tree of {stages} stages is longer than the deck's {most_stages}")
    for stage in range(stages):
        run.alter(f"ctree{stage}", load)
    run.alter("rtapgnd", 1e12)
    run.alter(f"rtap{stages}", 10)
    log(f"bypass latency {direct * 1e12:.1f} ps; tree of {stages} stages at {load * 1e15:.2f} fF for "
        f"{wanted * 1e12:.1f} ps; CKI lags CLK_IN by {cki_lag * 1e12:.1f} ps")
    figures.update(tree_stages=stages, tree_load_ff=load * 1e15)

    # one offset step, with the feedback toggling through the tree as in the loop
    pins.set(offs0=1)
    run.run_until(run.time + STEP_LOOK)
    data = run.data()
    step = (latency(data, "v(clkout)", vdd, run.time) - direct) % PERIOD
    initial = (latency(data, "v(fb)", vdd, run.time) - step) % PERIOD

    # escape check on NEAR, as the logic will make it, beside the plan's arithmetic; the
    # triangles settle in bypass meanwhile
    log(f"offset step {step * 1e12:.1f} ps; initial skew {initial * 1e12:.1f} ps; the arithmetic with a "
        f"{ESCAPE_WINDOW * 1e12:.0f} ps window asks for {steps_needed(initial, step, cki_lag, lag)} offset steps")
    steps, blocked = escape_check(run, pins, vdd, ESCAPE_FLUSH + wanted)
    settled_step = midlevel_step(run.data(), run.time)
    log(f"bypass: mid-level step {settled_step * 1e3:.3f} mV a cycle at {run.time * 1e9:.2f} ns")
    figures.update(bypass_midlevel_step_mv=settled_step * 1e3, initial_skew_ps=initial * 1e12,
                   offset_steps=steps, offset_step_ps=step * 1e12, freeze_lag_ps=lag * 1e12,
                   near_blocked=len(blocked))

    # untrimmed acquisition with TRIP2 masked, then the latency walk on SIGN
    arm = whole_periods(run.time)
    run.run_until(arm)
    pins.set(arm=1, tripen=0)
    run.run_until(arm + CLEAR_AFTER_ARM)
    pins.set(clrflags=0)
    before = mean_skew(edges(run.data(), vdd), arm + BEFORE_WALK_FROM, arm + WALK_AFTER_ARM)
    untrimmed, _ = measure.worst_abs(before)
    codes, reads = latency_walk(run, pins, vdd, arm + WALK_AFTER_ARM)
    log(f"untrimmed skew rise {before[0] * 1e12:.1f} ps, fall {before[1] * 1e12:.1f} ps; the walk on SIGN "
        f"ends at codes {codes} after {reads} cycles")
    figures.update(skew_untrimmed_ps=untrimmed * 1e12, trim_rise_code=codes[0], trim_fall_code=codes[1],
                   walk_cycles=reads)

    # relock with the codes: register bypass, disarm, the holds track again, the CLK_IN legs, ARM
    pins.set(byp=1)
    run.run_until(run.time + BYPASS_BEFORE_DISARM)
    pins.set(arm=0, clrflags=1, tripen=1)
    pins.set(**code_levels(codes))
    run.run_until(run.time + RETRACK)
    pins.set(byp=0)
    relock = whole_periods(run.time + LEGS_BACK)
    run.run_until(relock)
    pins.set(arm=1)
    run.run_until(relock + CLEAR_AFTER_ARM)
    pins.set(clrflags=0)
    run.run_until(relock + LOCK_AFTER_ARM)
    found = lock_figures(corner, run.data(), relock, arm - PERIOD)
    more = 0
    while not is_settled(found["skew_drift_ps"] * 1e-12, found["skew_span_ps"] * 1e-12) and more < MORE_CYCLES:
        more += 2
        run.run_until(relock + LOCK_AFTER_ARM + more * PERIOD)
        found = lock_figures(corner, run.data(), relock, arm - PERIOD)
    figures.update(found, settle_cycles=more)
    for name, skew, settled, code in (("rise", before[0], found["skew_rise_ps"], codes[0]),
                                      ("fall", before[1], found["skew_fall_ps"], codes[1])):
        if code:
            figures[f"trim_step_{name}_ps"] = abs((settled * 1e-12 - skew) / code) * 1e12
    print_figures(figures)


def walk_read_time(after):
    """First time after a given one at WALK_READ of a period past a rising CLK_IN edge"""
    edge = deck.EDGE / 2 - deck.CLOCK_PHASE + WALK_READ * PERIOD
    return math.ceil((after - edge) / PERIOD + 1e-6) * PERIOD + edge


def latency_walk(run, pins, vdd, start):
    """Both latency codes walked on SIGN_R and SIGN_F from zero, as domsaw_ctrl walks them

    Returns the codes where each edge's SIGN reversed and the cycles the walk took.
    """
    at = walk_read_time(start)
    run.run_until(at)
    walks = [EdgeWalk("rising", run.level("v(sign_r)") > vdd / 2),
             EdgeWalk("falling", run.level("v(sign_f)") > vdd / 2)]
    log(f"walk: SIGN_R {int(walks[0].first)}, SIGN_F {int(walks[1].first)} at {at * 1e9:.2f} ns")
    pins.set(**code_levels([walk.code for walk in walks]))
    cycles = 0
    while not all(walk.done for walk in walks):
        if cycles >= WALK_CYCLES:
            raise BenchError(f"the latency walk did not end within {WALK_CYCLES} cycles")
        at += PERIOD
        cycles += 1
        run.run_until(at)
        signs = (run.level("v(sign_r)") > vdd / 2, run.level("v(sign_f)") > vdd / 2)
        if any([walk.read(sign) for walk, sign in zip(walks, signs)]):
            pins.set(**code_levels([walk.code for walk in walks]))
    for walk in walks:
        log(f"walk: {walk.name} code {walk.code}")
    return tuple(walk.code for walk in walks), cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description="domsaw benches")
    parser.add_argument("bench", choices=["model", "loop"])
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ss_cold, ff, ff_cold)")
    parser.add_argument("--tree-ps", type=float, help="tree delay in ps in place of the 150 ps initial skew")
    args = parser.parse_args(argv)
    try:
        corner = Corner(args.corner)
        if args.bench == "model":
            from model.bench import model_bench
            model_bench(corner)
        elif args.bench == "loop":
            loop_bench(corner, args.tree_ps * 1e-12 if args.tree_ps else None)
    except (BenchError, ValueError, OSError) as error:
        print(f"[run] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
