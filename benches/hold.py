#!/usr/bin/env python3
"""Hold bench"""
import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure  # noqa: E402
from model.deck import PERIOD, BenchError, log  # noqa: E402

CYCLES = 1000
LATENCY_BITS = 7
OFFSET_BITS = 6
SWING_LOW = 0.160
SWING_HIGH = 0.250
BAND = 4
EDGE = "25p"

# Swing window of the band search at 2.0 GHz, so the slowest and fastest slopes of any band
SLOW_SWING = SWING_LOW
FAST_SWING = SWING_HIGH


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


def crossing_shift(t, reference, test, t_event, cycles_before=3, cycles_after=6, period=PERIOD):
    """Worst change, after t_event, of the delay from the reference's mid-level crossing to the test's

    Both waveforms are triangles of the same polarity. Each cycle uses the mid-level of the
    reference in that cycle, so a slow drift common to both cancels.
    """
    t = np.asarray(t, dtype=float)
    delays = []
    starts = np.arange(t_event - cycles_before * period, t_event + cycles_after * period - 1e-15, period)
    for start in starts:
        inside = (t >= start) & (t < start + period)
        if np.count_nonzero(inside) < 10:
            raise ValueError(f"no samples in the cycle from {start}")
        ref = np.asarray(reference, dtype=float)[inside]
        level = (float(np.max(ref)) + float(np.min(ref))) / 2
        a = measure.crossings(t[inside], ref, level, +1)
        b = measure.crossings(t[inside], np.asarray(test, dtype=float)[inside], level, +1)
        if len(a) != 1 or len(b) != 1:
            raise ValueError(f"cycle from {start}: {len(a)} reference and {len(b)} test crossings")
        delays.append(b[0] - a[0])
    delays = np.array(delays)
    before = float(np.mean(delays[:cycles_before]))
    return float(np.max(np.abs(delays[cycles_before:] - before))), delays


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


def leak_rate(t, v, start, stop):
    """Slope of a held level in V/s from a straight-line fit"""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"too few samples between {start} and {stop}")
    return float(np.polyfit(t[inside], v[inside], 1)[0])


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

SETTLE_CYCLES = 40
ARM_AT = 1.2 * PERIOD
LOAD_SKEW = 150e-12
LOAD_STOP = 7.0 * PERIOD


def load_deck(corner, title, arm, loads):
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
    text += logic_source("az", "az", [(0, 0)])
    for bit in range(3):
        text += f"vb{bit} b{bit} 0 {'{vdd}' if (BAND >> bit) & 1 else 0}\n"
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


def load_run(corner):
    """C4's crossing of its mid-level before and after hold 3 freezes, from a settled start"""
    # settle with the holds swapping, on a coarser step
    text = load_deck(corner, "hold bench, settling", arm=False, loads=False)
    text += f"vrst rstint 0 pwl(0 {{vdd}} {2 * PERIOD:.4g} {{vdd}} {2 * PERIOD + 10e-12:.4g} 0)\n"
    stop = SETTLE_CYCLES * PERIOD
    text += deck.control(["set filetype=ascii", f"tran 1p {stop:.4g} {stop - PERIOD:.4g} 5p",
                          "wrdata settle.txt v(c3) v(c4)", "write settle.raw"])
    deck.simulate(corner, "settle", text)
    data = deck.read_table(corner.folder / "settle.txt", ["v(c3)", "v(c4)"])
    presets = snapshot(deck.read_ascii_raw(corner.folder / "settle.raw", stop))

    # freeze hold 3 from the settled state
    text = load_deck(corner, "hold bench, load of a freezing hold", arm=True, loads=True) + "vrst rstint 0 0\n" + presets
    vectors = ["v(c1)", "v(c2)", "v(c3)", "v(c4)", "v(frz_r)", "v(frz_h3)"]
    text += deck.control([f"tran 1p {LOAD_STOP:.4g} 0 2p", "wrdata load.txt " + " ".join(vectors)])
    deck.simulate(corner, "load", text)
    data = deck.read_table(corner.folder / "load.txt", vectors)
    t = data["time"]
    frozen = measure.crossings(t, data["v(frz_r)"], corner.vdd / 2, +1)
    if len(frozen) != 1:
        raise BenchError(f"load: frz_r rose {len(frozen)} times")
    shift, delays = twin_shift(t, data["v(c2)"], data["v(c4)"], frozen[0])
    log("C4 after C2 per cycle (ps): " + " ".join(f"{d * 1e12:.2f}" for d in delays))
    factor, swing = ramp_factor(t, data["v(c4)"], t[0], frozen[0])
    log(f"band {BAND}: C4 swing {swing * 1e3:.1f} mV, mid-level slope {factor:.3f} of a triangle's")
    for node in ("v(c1)", "v(c3)"):
        before = np.ptp(data[node][(t > frozen[0] - PERIOD) & (t < frozen[0])])
        after = np.ptp(data[node][t > LOAD_STOP - PERIOD])
        log(f"{node[2:-1].upper()} swing {before * 1e3:.1f} mV before the freeze, {after * 1e3:.1f} mV at the end")
    return shift, factor, swing


TRIM_FREEZE_FALL = 1.5 * PERIOD + 200e-12
TRIM_FREEZE_RISE = 1.5 * PERIOD - 50e-12
ACQUIRED = 16
# (time, latency code, offset code) written while frozen
WRITES_FALL = [(0, 0, 0), (2.2, 16, 0), (2.7, -16, 0), (3.2, 127, 0), (3.7, -127, 0), (4.2, 0, 0)]
WRITES_RISE = [(0, 0, 0), (2.2, 16, 0), (2.7, -16, 0), (3.2, 0, 16), (3.7, 0, -16), (4.2, 0, 63),
               (4.7, 0, -63)]
TRIM_STOP = 5.2 * PERIOD


def triangle(name, node, swing=0.2, centre=0.0):
    """Integrating node of 64 fF on a triangle from a 200 ohm source, 0.8 mV/ps for 200 mV"""
    low = f"{{vdd/2+{centre - swing / 2:.4g}}}"
    return (f"v{name} {node}_s 0 pulse({low} {{vdd/2+{centre + swing / 2:.4g}}} 100p 249.99p 249.99p 0.01p 500p)\n"
            f"r{name} {node}_s {node} 200\nc{name} {node} 0 {{64f*cfac}}\n")


def trimmed_hold(name, slope, freeze, writes):
    """A hold and its trim on a triangle, frozen once, with codes written at the given periods"""
    steps = [(moment * PERIOD, latency, offset) for moment, latency, offset in writes]
    text = triangle(f"t{name}", f"in{name}")
    text += logic_source(f"f{name}", f"f{name}", [(0, 0), (freeze, 1)])
    text += logic_source(f"s{name}", f"s{name}", [(0, slope)])
    text += code_sources(f"{name}lc", LATENCY_BITS, [(moment, code) for moment, code, _ in steps])
    text += code_sources(f"{name}oc", OFFSET_BITS, [(moment, code) for moment, _, code in steps])
    text += f"xh{name} in{name} out{name} f{name} f{name} {plates(name)} vbn vdd 0 hold\n"
    text += f"xt{name} f{name} s{name} {trim_pins(name + 'lc', name + 'oc')} {plates(name)} vdd 0 hold_trim\n"
    text += f"xd{name} out{name} vcm 0 vdd 0 p{name} q{name} vbn vdd 0 detector\n"
    return text


def write_levels(t, v, writes, stop):
    """Held level at the end of each code interval, keyed by (latency, offset)"""
    ends = [moment * PERIOD for moment, _, _ in writes[1:]] + [stop]
    return {(latency, offset): level_at(t, v, end) for (_, latency, offset), end in zip(writes, ends)}


def trim_run(corner):
    """Trim steps after the freeze and codes written while frozen"""
    text = corner.preamble("hold bench, trim") + "vdd vdd 0 {vdd}\nvcm vcm 0 {vdd/2}\n"
    text += "ibias vdd vbn 5u\nnref vbn vbn 0 0 nmos_rvt l=40n nfin=2\n"
    text += trimmed_hold("a", 1, TRIM_FREEZE_FALL, WRITES_FALL)
    text += trimmed_hold("b", 1, TRIM_FREEZE_FALL, [(0, ACQUIRED, 0)])
    text += trimmed_hold("c", 0, TRIM_FREEZE_RISE, WRITES_RISE)
    vectors = ["v(outa)", "v(outb)", "v(outc)"]
    text += deck.control([f"tran 1p {TRIM_STOP:.4g} 0 2p", "wrdata trim.txt " + " ".join(vectors)])
    deck.simulate(corner, "trim", text)
    data = deck.read_table(corner.folder / "trim.txt", vectors)
    t = data["time"]
    fall = write_levels(t, data["v(outa)"], WRITES_FALL, TRIM_STOP)
    rise = write_levels(t, data["v(outc)"], WRITES_RISE, TRIM_STOP)
    acquired_level = level_at(t, data["v(outb)"], 2.2 * PERIOD)
    return fall, rise, acquired_level


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold bench")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff, ff_cold)")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        corner = deck.Corner(args.corner)
        log(f"corner {corner.name}, vdd {corner.vdd}")
        fall, rise, acquired = {}, {}, 0  # trim_run(corner)
        for key, value in fall.items():
            log(f"fall {key}: {value*1e3:.2f} mV")
        for key, value in rise.items():
            log(f"rise {key}: {value*1e3:.2f} mV")
        log(f"acquired {acquired*1e3:.2f}")
        shift, factor, swing = load_run(corner)
        log(f"shift {shift * 1e12:.2f} ps factor {factor:.3f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"[hold] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    log(f"hold bench {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
