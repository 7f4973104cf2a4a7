#!/usr/bin/env python3
"""Hold bench"""
import argparse
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure  # noqa: E402
from model.deck import PERIOD, BenchError, log  # noqa: E402
from benches import supply  # noqa: E402

CYCLES = 1000
LATENCY_BITS = 7
OFFSET_BITS = 6
PROBE_BAND = 4

# Swing window of the band search at 2.0 GHz, so the slowest and fastest slopes of any band
SLOW_SWING = 0.160
FAST_SWING = 0.250


# ---------------------------------------------------------------- measurements

def ramp_factor(t, v, start, stop, period=PERIOD):
    """Slope at the mid-level over the slope of an ideal triangle of the same swing"""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 20:
        raise ValueError("too few samples for a ramp")
    swing = float(np.ptp(v[inside]))
    if swing <= 0:
        raise ValueError("the ramp does not move")
    level = float(np.min(v[inside])) + swing / 2
    slopes = []
    for direction in (+1, -1):
        for moment in measure.crossings(t[inside], v[inside], level, direction):
            near = (t > moment - 20e-12) & (t < moment + 20e-12)
            if np.count_nonzero(near) >= 3:
                slopes.append(abs(np.polyfit(t[near], v[near], 1)[0]))
    if not slopes:
        raise ValueError("the ramp never crosses its mid-level")
    return float(np.mean(slopes)) / (swing / (period / 2)), swing


def twin_shift(t, reference, test, t_event, period=PERIOD):
    """Worst move, after t_event, of the delay from the reference's crossing to the test's

    Both are triangles of one polarity crossing the reference's mid-level of the cycles before
    t_event. A drift common to both twins cancels.
    """
    t = np.asarray(t, dtype=float)
    reference = np.asarray(reference, dtype=float)
    test = np.asarray(test, dtype=float)
    before = (t < t_event) & (t >= t_event - 2 * period)
    if np.count_nonzero(before) < 20:
        raise ValueError("no cycles before the event")
    level = (float(np.max(reference[before])) + float(np.min(reference[before]))) / 2
    first = measure.crossings(t, reference, level, +1)
    if len(first) == 0:
        raise ValueError("the reference never crosses its mid-level")
    second = measure.crossings(t, test, level, +1)
    if len(first) < 4 or len(first) != len(second):
        raise ValueError(f"{len(first)} reference and {len(second)} test crossings")
    delays = second - first
    if np.any(np.abs(delays) > period / 4):
        raise ValueError("the twins cross more than a quarter period apart")
    early = first < t_event
    late = first > t_event
    if np.count_nonzero(early) < 2 or np.count_nonzero(late) < 2:
        raise ValueError("need two crossings before and after the event")
    return float(np.max(np.abs(delays[late] - np.mean(delays[early])))), delays


def drift_ps(rate, slope, cycles=CYCLES, period=PERIOD):
    """Drift over the given cycles as time at the ramp slope"""
    if not np.isfinite(rate) or not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"bad leakage rate {rate} or slope {slope}")
    return abs(rate) * cycles * period / slope


def level_at(t, v, moment, window=20e-12):
    """Mean of v over a short window ending at moment"""
    t = np.asarray(t, dtype=float)
    inside = (t >= moment - window) & (t <= moment)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples before {moment}")
    return float(np.mean(np.asarray(v, dtype=float)[inside]))


def code_bits(code, bits):
    """Sign and magnitude bits of a trim code, least significant magnitude bit first"""
    if int(code) != code or abs(code) >= 1 << bits:
        raise ValueError(f"code {code} outside +-{(1 << bits) - 1}")
    code = int(code)
    return [1 if code < 0 else 0] + [(abs(code) >> bit) & 1 for bit in range(bits)]


# ---------------------------------------------------------------- deck parts

CORE_PARTS = """xbias vbn vbp vcm vwl vwh vdd 0 bias
xinclk clk_in ckp ckn vdd 0 inbuf
xinfb fb fbp fbn vdd 0 inbuf
xdcc ckp cki ckib vdd 0 dcc
xinta cki ckib b0 b1 b2 rstint vbn vbp vcm c1 c2 vdd 0 integrator
xintb cki ckib b0 b1 b2 rstint vbn vbp vcm c3 c4 vdd 0 integrator
"""
# Plates of a hold with no trim, at their tracking levels
FIXED_PLATES = " ".join(["0"] * LATENCY_BITS + ["vdd"] * LATENCY_BITS + ["0"] * OFFSET_BITS + ["vdd"] * OFFSET_BITS)


def plates(prefix):
    return " ".join([f"{prefix}lu{k}" for k in range(LATENCY_BITS)] + [f"{prefix}ld{k}" for k in range(LATENCY_BITS)]
                    + [f"{prefix}ou{k}" for k in range(OFFSET_BITS)] + [f"{prefix}od{k}" for k in range(OFFSET_BITS)])


def trim_pins(latency, offset):
    """Code pins of one trim in the order of hold_trim"""
    return " ".join([f"{latency}s"] + [f"{latency}{k}" for k in range(LATENCY_BITS)]
                    + [f"{offset}s"] + [f"{offset}{k}" for k in range(OFFSET_BITS)])


def logic_source(name, node, steps, vdd_name="{vdd}"):
    """A logic input from a 50 ohm source, steps given as (time, level 0 or 1)"""
    points = []
    level = steps[0][1]
    points.append(f"0 {vdd_name if level else 0}")
    for moment, new in steps[1:]:
        points.append(f"{moment:.6g} {vdd_name if level else 0}")
        points.append(f"{moment + 25e-12:.6g} {vdd_name if new else 0}")
        level = new
    return f"v{name} {node}_s 0 pwl({' '.join(points)})\nr{name} {node}_s {node} 50\n"


def code_sources(prefix, bits, steps):
    """Sign and magnitude pins of one code, steps given as (time, code)"""
    text = ""
    for index, pin in enumerate(["s"] + list(range(bits))):
        text += logic_source(f"{prefix}{pin}", f"{prefix}{pin}",
                             [(moment, code_bits(code, bits)[index]) for moment, code in steps])
    return text


# ---------------------------------------------------------------- runs

SETTLE_CYCLES = 34
ARM_AT = 1.2 * PERIOD
LOAD_SKEW = 150e-12
LOAD_STOP = 6.0 * PERIOD


def band_bits(band):
    return "".join(f"vb{bit} b{bit} 0 {'{vdd}' if (band >> bit) & 1 else 0}\n" for bit in range(3))


def band_run(corner):
    """Band the band search would pick at 2.0 GHz, from the supply bench's settled probe"""
    band, swing = supply.Sawtooth(corner, probe_only=True).probe()
    log(f"band {PROBE_BAND} swing {swing * 1e3:.1f} mV, band {band} picked")
    return band


def load_deck(corner, title, arm, loads, band):
    """Bias, receivers, corrector, both integrators, the four holds and the freeze block

    The trims only drive plates, which sit at their tracking levels here. The detectors load the
    holds only in the measured run, to keep the settling run short. They load C1 and C3 alike and
    C2 and C4 alike, so their start cancels in the twins.
    """
    text = corner.preamble(title) + "vdd vdd 0 {vdd}\n"
    text += deck.clock_source("clk_in") + deck.clock_source("fb", phase=deck.CLOCK_PHASE + LOAD_SKEW, name="vfb")
    text += CORE_PARTS
    # hold 1 swaps like hold 3 and never freezes, and hold 2 tracks like hold 4, so the two
    # integrators are twins until hold 3 freezes
    text += f"xh1 c1 h1 swap_h1 0 {FIXED_PLATES} vbn vdd 0 hold\n"
    text += f"xh4 c4 h4 frz_h4 frz_h4 {FIXED_PLATES} vbn vdd 0 hold\n"
    text += f"xh3 c3 h3 frz_h3 frz_r {FIXED_PLATES} vbn vdd 0 hold\n"
    text += f"xh2 c2 h2 frz_h4 frz_h4 {FIXED_PLATES} vbn vdd 0 hold\n"
    text += "xfrz arm az fbp fbn cki frz_r frz_f slope_r slope_f active frz_h1 frz_h2 frz_h3 frz_h4 vdd 0 freeze\n"
    text += "xswap 0 0 fbp fbn cki s_r s_f s_sr s_sf s_a s_h1 s_h2 swap_h1 s_h4 vdd 0 freeze\n"
    if loads:
        text += "xdetr h1 h3 slope_r frz_r 0 pr fired_r vbn vdd 0 detector\n"
        text += "xdetf h4 h2 slope_f frz_f 0 pf fired_f vbn vdd 0 detector\n"
    text += logic_source("arm", "arm", [(0, 0), (ARM_AT, 1)] if arm else [(0, 0)])
    text += logic_source("az", "az", [(0, 0)]) + band_bits(band)
    return text


def snapshot(nodes):
    """.ic lines for every node of a run stopped at a whole number of periods"""
    lines = []
    for name, value in nodes.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or node in ("time", "vdd") or name.startswith("i("):
            continue
        lines.append(f".ic v({node})={value:.6g}")
    if len(lines) < 100:
        raise BenchError(f"the settled snapshot holds only {len(lines)} nodes")
    return "\n".join(lines) + "\n"


SETTLE_PARTS = """xbias vbn vbp vcm vwl vwh vdd 0 bias
xinclk clk_in ckp ckn vdd 0 inbuf
xdcc ckp cki ckib vdd 0 dcc
xinta cki ckib b0 b1 b2 rstint vbn vbp vcm c1 c2 vdd 0 integrator
xintb cki ckib b0 b1 b2 rstint vbn vbp vcm c3 c4 vdd 0 integrator
"""
# FB rising edge to the first swap: freeze flop, output stage and the hold's gate delay
SWAP_DELAY = 25e-12


def load_run(corner, band):
    """C4's crossing of its mid-level before and after hold 3 freezes, from a settled start"""
    # settle with the holds tracking, on a coarser step
    text = corner.preamble("hold bench, settling") + "vdd vdd 0 {vdd}\n" + deck.clock_source("clk_in")
    text += SETTLE_PARTS + "".join(f"xh{k} c{k} h{k} 0 0 {FIXED_PLATES} vbn vdd 0 hold\n" for k in (1, 2, 3, 4))
    text += band_bits(band)
    text += f"vrst rstint 0 pwl(0 {{vdd}} {2 * PERIOD:.4g} {{vdd}} {2 * PERIOD + 10e-12:.4g} 0)\n"
    stop = SETTLE_CYCLES * PERIOD
    text += deck.control(["set filetype=ascii", f"tran 1p {stop:.4g} {stop - PERIOD:.4g} 5p",
                          "wrdata settle.txt v(c3)", "write settle.raw"], shunt=True)
    deck.simulate(corner, "settle", text)
    data = deck.read_table(corner.folder / "settle.txt", ["v(c3)"])
    presets = snapshot(deck.read_ascii_raw(corner.folder / "settle.raw", stop))

    # The swapping holds start with the swap flops clear and their twins at C3's voltage of the
    # first swap, which a settled triangle repeats every period.
    first_swap = stop - PERIOD + deck.CLOCK_PHASE + LOAD_SKEW + SWAP_DELAY
    level = float(np.interp(first_swap, data["time"], data["v(c3)"]))
    for hold in ("xh1", "xh3"):
        presets += f".ic v({hold}.twin)={level:.6g} v({hold}.twout)={level:.6g}\n"
    presets += ".ic v(xfrz.h3b)={vdd} v(xswap.h3b)={vdd}\n"

    # freeze hold 3
    text = load_deck(corner, "hold bench, load of a freezing hold", arm=True, loads=True, band=band)
    text += "vrst rstint 0 0\n"
    text += presets
    vectors = ["v(c1)", "v(c2)", "v(c3)", "v(c4)", "v(frz_r)", "v(frz_h3)"]
    # KLU found no operating point for this deck at ff (trouble at fb); the default solver does
    text += deck.control([f"tran 1p {LOAD_STOP:.4g} 0 3p", "wrdata load.txt " + " ".join(vectors)], shunt=True,
                         klu=False)
    deck.simulate(corner, "load", text)
    data = deck.read_table(corner.folder / "load.txt", vectors)
    t = data["time"]
    frozen = measure.crossings(t, data["v(frz_r)"], corner.vdd / 2, +1)
    if len(frozen) != 1:
        raise BenchError(f"load: frz_r rose {len(frozen)} times")
    shift, delays = twin_shift(t, data["v(c2)"], data["v(c4)"], frozen[0])
    log("C4 after C2 per cycle (ps): " + " ".join(f"{d * 1e12:.2f}" for d in delays))
    factor, swing = ramp_factor(t, data["v(c4)"], t[0], frozen[0])
    log(f"band {band}: C4 swing {swing * 1e3:.1f} mV, mid-level slope {factor:.3f} of a triangle's")
    for node in ("v(c1)", "v(c3)"):
        before = np.ptp(data[node][(t > frozen[0] - PERIOD) & (t < frozen[0])])
        after = np.ptp(data[node][t > LOAD_STOP - PERIOD])
        log(f"{node[2:-1].upper()} swing {before * 1e3:.1f} mV before the freeze, {after * 1e3:.1f} mV at the end")
    return shift, factor, swing


STATIC_FREEZE = 1.5 * PERIOD + 200e-12
# (time in periods, latency code, offset code); the first entry is the code at the freeze
# A sign change with a large magnitude first moves the old bank, so large codes change sign
# through zero here, as the calibration does one LSB at a time.
WRITES = [(0, 16, 0), (2.2, 0, 0), (2.5, -16, 0), (2.8, -127, 0), (3.1, 0, 0), (3.4, 127, 0), (3.7, 0, 16),
          (4.0, 0, -16), (4.3, 0, 63), (4.6, 0, -63)]
WRITES_RISE = [(0, 16, 0), (2.2, 0, 0), (2.5, 0, 16)]
STATIC_STOP = 4.9 * PERIOD
# Held level of each drift case against the triangle's mid-level, and its input after the freeze
DRIFT_CASES = {"high": (0.1, None), "low": (-0.1, None), "high_rail": (0.1, 0), "low_rail": (-0.1, 1)}
DRIFT_SWING = 0.25
AZ_ON = 0.3 * PERIOD
AZ_OFF = 4.0 * PERIOD


def triangle(name, node, swing=0.2):
    """Integrating node of 64 fF on a triangle from a 200 ohm source, 0.8 mV/ps for 200 mV"""
    low, high = f"{{vdd/2-{swing / 2:.4g}}}", f"{{vdd/2+{swing / 2:.4g}}}"
    return (f"v{name} {node}_s 0 pulse({low} {high} 100p 249.99p 249.99p 0.01p 500p)\n"
            f"r{name} {node}_s {node} 200\nc{name} {node} 0 {{64f*cfac}}\n")


def ramp_to_rail(name, node, centre, freeze, rail):
    """Integrating node falling at 0.8 mV/ps through vdd/2 + centre at the freeze, then to a rail"""
    start, stop = freeze - 150e-12, freeze + 50e-12
    points = [(0, 0.0), (start - 300e-12, centre + 0.12), (start, centre + 0.12), (stop, centre - 0.04)]
    wave = " ".join(f"{moment:.6g} {{vdd/2+{level:.4g}}}" for moment, level in points)
    wave += f" {stop + 200e-12:.6g} {'{vdd}' if rail else 0}"
    return f"v{name} {node}_s 0 pwl({wave})\nr{name} {node}_s {node} 200\nc{name} {node} 0 {{64f*cfac}}\n"


def trimmed_hold(name, slope, writes):
    """A hold and its trim on a triangle, frozen once, with codes written at the given periods"""
    steps = [(moment * PERIOD, latency, offset) for moment, latency, offset in writes]
    text = triangle(f"t{name}", f"in{name}")
    text += logic_source(f"f{name}", f"f{name}", [(0, 0), (STATIC_FREEZE, 1)])
    text += logic_source(f"s{name}", f"s{name}", [(0, slope)])
    text += code_sources(f"{name}lc", LATENCY_BITS, [(moment, code) for moment, code, _ in steps])
    text += code_sources(f"{name}oc", OFFSET_BITS, [(moment, code) for moment, _, code in steps])
    text += f"xh{name} in{name} out{name} f{name} f{name} {plates(name)} vbn vdd 0 hold\n"
    text += f"xt{name} f{name} s{name} {trim_pins(name + 'lc', name + 'oc')} {plates(name)} vdd 0 hold_trim\n"
    return text


def write_levels(t, v, writes, stop):
    """Held level at the end of each code interval, as ((latency, offset), level) in write order"""
    ends = [moment * PERIOD for moment, _, _ in writes[1:]] + [stop]
    return [((latency, offset), level_at(t, v, end)) for (_, latency, offset), end in zip(writes, ends)]


def freeze_phase(centre, swing=0.2):
    """Time on the falling ramp of the bench triangle where it crosses vdd/2 + centre"""
    fall_start = 100e-12 + 250e-12 + PERIOD
    return fall_start + (swing / 2 - centre) / swing * 250e-12


# The operating point of a deck with several holds and detectors needs more Newton iterations
# than the default 100 before gmin stepping takes over.
OP_OPTION = ".option itl1=1000\n"


def bias_presets(corner):
    """.ic lines for the reference, from its own operating point"""
    text = corner.preamble("hold bench, reference") + "vdd vdd 0 {vdd}\nxbias vbn vbp vcmx vwl vwh vdd 0 bias\n"
    log_text = deck.simulate(corner, "reference", text + deck.control(["op", "print all"]))
    values = dict(re.findall(r"(?m)^(\S+) = (\S+)$", log_text))
    names = ("vbn", "vbp", "vcmx", "vwl", "vwh")
    lines = [f".ic v({name})={float(value):.6g}" for name, value in values.items()
             if "#" not in name and (name.startswith("xbias.") or name in names)]
    if len(lines) < len(names):
        raise BenchError("the reference's operating point gave no node voltages")
    return "\n".join(lines) + "\n"


# The freezes kick the shared vbn by a few mV, and the reference takes several ns (a time
# constant near 1.5 ns) to recover. The detector pair couples that recovery into the held level,
# and a slope taken while it lasts is a settling step extrapolated over 1,000 cycles, not a
# drift. The slope therefore comes from the last 2.5 ns of a 20 ns run, and the run fails if vbn
# still moves over that window.
DRIFT_STOP = 20.0e-9
DRIFT_WINDOW = 2.5e-9
SETTLED_VBN = 20e-6


def period_mean(t, v, start, period=PERIOD):
    """Mean of v over one period from start, which cancels what the triangle couples in"""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= start + period)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"too few samples in the period from {start}")
    return float(np.trapezoid(np.asarray(v, dtype=float)[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def settled(t, v, first, last, tolerance):
    """Change of the period mean of v from first to last, which must stay within tolerance"""
    change = period_mean(t, v, last) - period_mean(t, v, first)
    if not np.isfinite(change) or abs(change) > tolerance:
        raise BenchError(f"still settling: {change * 1e6:+.1f} uV over the window against {tolerance * 1e6:.0f} uV")
    return change


def drift_run(corner):
    """Leakage slope of held levels with the input swinging and at each rail"""
    text = corner.preamble("hold bench, drift") + "vdd vdd 0 {vdd}\nvcm vcm 0 {vdd/2}\n"
    text += "xbias vbn vbp vcmx vwl vwh vdd 0 bias\n" + OP_OPTION + bias_presets(corner)
    for name, (centre, rail) in DRIFT_CASES.items():
        moment = freeze_phase(centre, DRIFT_SWING)
        if rail is None:
            text += triangle(f"d{name}", f"in_{name}", swing=DRIFT_SWING)
        else:
            text += ramp_to_rail(f"d{name}", f"in_{name}", centre, moment, rail)
        text += logic_source(f"fz{name}", f"frz_{name}", [(0, 0), (moment, 1)])
        text += f"xh{name} in_{name} out_{name} frz_{name} frz_{name} {FIXED_PLATES} vbn vdd 0 hold\n"
        text += f"xd{name} out_{name} vcm 0 vdd 0 p_{name} q_{name} vbn vdd 0 detector\n"
    vectors = ([f"v(out_{name})" for name in DRIFT_CASES] + [f"v(frz_{name})" for name in DRIFT_CASES]
               + ["v(vbn)"])
    text += deck.control([f"tran 1p {DRIFT_STOP:.4g} 0 3p", "wrdata drift.txt " + " ".join(vectors)])
    deck.simulate(corner, "drift", text)
    data = deck.read_table(corner.folder / "drift.txt", vectors)
    t = data["time"]

    # reference recovered from the freezes
    last = DRIFT_STOP - PERIOD - 1e-12
    first = last - DRIFT_WINDOW
    change = settled(t, data["v(vbn)"], first, last, SETTLED_VBN)
    log(f"drift window: vbn moves {change * 1e6:+.2f} uV")
    rates = {}
    for name in DRIFT_CASES:
        frozen = measure.crossings(t, data[f"v(frz_{name})"], corner.vdd / 2, +1)
        if len(frozen) != 1:
            raise BenchError(f"drift case {name} froze {len(frozen)} times")
        rates[name] = (period_mean(t, data[f"v(out_{name})"], last)
                       - period_mean(t, data[f"v(out_{name})"], first)) / (last - first)
    return rates


def static_run(corner):
    """Trim steps and frozen writes, and the auto-zero of the freeze block"""
    text = corner.preamble("hold bench, trim and auto-zero") + "vdd vdd 0 {vdd}\nvcm vcm 0 {vdd/2}\n"
    # The operating point of six holds, two trims and the freeze block does not always converge
    # (the shorted dummies leave internal nodes singular), so this run starts from zero with the
    # reference preset, and every node settles before the first freeze.
    text += "xbias vbn vbp vcmx vwl vwh vdd 0 bias\n" + bias_presets(corner)

    # trims
    text += trimmed_hold("a", 1, WRITES) + trimmed_hold("c", 0, WRITES_RISE)

    # auto-zero: all four holds on one triangle
    text += deck.clock_source("clk_in") + deck.clock_source("fb", phase=deck.CLOCK_PHASE + LOAD_SKEW, name="vfb")
    text += "xinclk clk_in ckp ckn vdd 0 inbuf\nxinfb fb fbp fbn vdd 0 inbuf\n"
    text += triangle("taz", "in_az")
    text += logic_source("arm", "arm", [(0, 0)]) + logic_source("az", "az", [(0, 0), (AZ_ON, 1), (AZ_OFF, 0)])
    text += "xfrz arm az fbp fbn ckp frz_r frz_f slope_r slope_f active frz_h1 frz_h2 frz_h3 frz_h4 vdd 0 freeze\n"
    for k, frz, buf in ((1, "frz_h1", "frz_h1"), (2, "frz_h2", "frz_f"), (3, "frz_h3", "frz_r"), (4, "frz_h4", "frz_h4")):
        text += f"xaz{k} in_az az{k} {frz} {buf} {FIXED_PLATES} vbn vdd 0 hold\n"

    vectors = (["v(outa)", "v(outc)", "v(frz_h1)", "v(frz_h2)", "v(frz_h3)", "v(frz_h4)", "v(frz_r)", "v(frz_f)", "v(active)",
                  "v(az1)", "v(az2)", "v(az3)", "v(az4)"])
    text += deck.control([f"tran 1p {STATIC_STOP:.4g} 0 4p uic", "wrdata static.txt " + " ".join(vectors)])
    deck.simulate(corner, "static", text)
    data = deck.read_table(corner.folder / "static.txt", vectors)
    t = data["time"]
    result = {"fall": write_levels(t, data["v(outa)"], WRITES, STATIC_STOP),
              "rise": write_levels(t, data["v(outc)"], WRITES_RISE, WRITES[3][0] * PERIOD)}

    # auto-zero edges
    edges = {}
    for node in ("frz_h1", "frz_h2", "frz_h3", "frz_h4", "frz_r", "frz_f", "active"):
        edges[node] = (measure.crossings(t, data[f"v({node})"], corner.vdd / 2, +1),
                       measure.crossings(t, data[f"v({node})"], corner.vdd / 2, -1))
    result["az"] = edges
    result["az_levels"] = {k: level_at(t, data[f"v(az{k})"], AZ_OFF) for k in (1, 2, 3, 4)}
    return result


# Latency the trim must cover at 2.0 GHz: residual before trim and the falling edge's (1 - 2D)T
# at 45 % duty, with the margin of the code ranges
LATENCY_NEED = 1.5 * (40e-12 + 0.1 * PERIOD)


def write_checks(levels, slope, lsb):
    """Observed over expected level change of each write, in LSB

    A latency code moves the level up after a falling ramp (slope 1) and down after a rising one.
    """
    ratios = []
    for (before, first), (after, second) in zip(levels[:-1], levels[1:]):
        sign = 1 if slope else -1
        expected = sign * (after[0] - before[0]) + (after[1] - before[1])
        if expected == 0:
            raise ValueError(f"write from {before} to {after} moves nothing")
        ratios.append((second - first) / lsb / expected)
    return ratios


def first_level(levels, code):
    return next(level for key, level in levels if key == code)


def figures(corner, shift, factor, result, rates):
    slow = factor * SLOW_SWING / (PERIOD / 2)
    fast = factor * FAST_SWING / (PERIOD / 2)
    fall, rise = result["fall"], result["rise"]
    level = {code: first_level(fall, code) for code in ((16, 0), (-16, 0), (0, 0), (127, 0), (-127, 0),
                                                         (0, 16), (0, -16), (0, 63), (0, -63))}
    lsb_latency = (level[(16, 0)] - level[(-16, 0)]) / 32
    lsb_offset = (level[(0, 16)] - level[(0, -16)]) / 32
    if lsb_latency <= 0 or lsb_offset <= 0:
        raise BenchError(f"trim steps have the wrong sign: {lsb_latency}, {lsb_offset}")
    log(f"slopes at 2.0 GHz over the band search window: {slow * 1e-9:.3f} to {fast * 1e-9:.3f} mV/ps")
    log(f"LSB latency {lsb_latency * 1e3:.3f} mV, offset {lsb_offset * 1e3:.3f} mV")
    ratios = write_checks(fall, 1, lsb_latency) + write_checks(rise, 0, lsb_latency)
    log("writes, observed over expected: " + " ".join(f"{r:.3f}" for r in ratios))
    latency_range = min(level[(127, 0)] - level[(0, 0)], level[(0, 0)] - level[(-127, 0)])
    offset_range = min(level[(0, 63)] - level[(0, 0)], level[(0, 0)] - level[(0, -63)])
    log(f"latency range {latency_range * 1e3:.1f} mV, {latency_range / fast * 1e12:.1f} ps at the steepest "
        f"slope against {LATENCY_NEED * 1e12:.0f} ps needed")
    drifts = {name: drift_ps(rate, slow) for name, rate in rates.items()}
    log("drift over 1,000 cycles (ps): " + ", ".join(f"{name} {value * 1e12:.2f}" for name, value in drifts.items()))
    az = result["az"]
    rises = {node: edges[0] for node, edges in az.items()}
    for node in ("frz_h1", "frz_h3", "frz_r", "frz_f"):
        if len(rises[node]) == 0:
            raise BenchError(f"auto-zero: {node} never rose")
    if len(rises["active"]):
        raise BenchError("auto-zero: active opened")
    h1, h4 = rises["frz_h1"][0], az["frz_h4"][0][0]
    h3 = rises["frz_h3"][rises["frz_h3"] > h1 - PERIOD / 4][0]
    h2 = az["frz_h2"][0][az["frz_h2"][0] > h4 - PERIOD / 4][0]
    if len(az["frz_h1"][1]) == 0 or len(az["frz_h4"][1]) == 0 or az["frz_h1"][1][-1] < AZ_OFF:
        raise BenchError("auto-zero: the running holds did not track again")
    skew = max(abs(h1 - h3), abs(h4 - h2))
    levels = result["az_levels"]
    log(f"auto-zero: held differences {abs(levels[1] - levels[3]) * 1e3:.2f} mV (R), "
        f"{abs(levels[4] - levels[2]) * 1e3:.2f} mV (F)")
    deck.print_figure("drift_ps", max(drifts.values()) * 1e12)
    deck.print_figure("c4_shift_ps", shift * 1e12)
    deck.print_figure("trim_step_ps", max(lsb_latency, lsb_offset) / slow * 1e12)
    deck.print_figure("latency_range_ps", latency_range / fast * 1e12)
    deck.print_figure("offset_range_mv", offset_range * 1e3)
    print(f"frozen_write_ok = {int(all(0.8 <= ratio <= 1.2 for ratio in ratios))}", flush=True)
    deck.print_figure("az_skew_ps", skew * 1e12)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold bench")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff, ff_cold)")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        corner = deck.Corner(args.corner)
        log(f"corner {corner.name}, vdd {corner.vdd}")
        rates = drift_run(corner)
        result = static_run(corner)
        shift, factor, _ = load_run(corner, band_run(corner))
        figures(corner, shift, factor, result, rates)
    except (BenchError, ValueError, OSError) as error:
        print(f"[hold] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    log(f"hold bench {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
