#!/usr/bin/env python3
"""Supply ripple bench"""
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

RIPPLE_AMPLITUDE = 10e-3
RIPPLE_FREQUENCY = 50e6
RIPPLE_PERIOD = 1 / RIPPLE_FREQUENCY
PROBE_BAND = 4

# 2.5 ps is 200 points a cycle, the least that jitter needs
STEP = 2.5e-12
RECEIVER_STOP = 16 * PERIOD
# From the servos' operating point the mid-levels move by up to 15 mV for about 8 cycles, so the
# band probe reads its swing after 12
PROBE_CYCLES = 12
# 10 ps steps cut each peak of the triangle by up to 5 ps of its slope, 8 % of the swing
PROBE_STEP = 2e-12
# The servos ring for about 20 cycles at ss, and settling needs only 50 points a cycle.
SETTLE_CYCLES = 20
SETTLE_STEP = 10e-12
# CKI rises a quarter period after the start of every cycle
FREEZE_R = PERIOD / 4 + 150e-12
# The receivers, servos and held levels build their response to the ripple over its first period,
# so the figure is read over the whole second one.
WINDOW = (RIPPLE_PERIOD, 2 * RIPPLE_PERIOD)
BIAS_PERIODS = 6

RECEIVER_PARTS = """xinclk clk_in ckp ckn vdd 0 inbuf
xdcc ckp cki ckib vdd 0 dcc
"""
BIAS_PART = "xbias vbn vbp vcm vwl vwh vdd 0 bias\n"
SAWTOOTH_PARTS = """xinta cki ckib b0 b1 b2 rstint vbn vbp vcm c1 c2 vdd 0 integrator
xintb cki ckib b0 b1 b2 rstint vbn vbp vcm c3 c4 vdd 0 integrator
xh1 c1 h1 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vbn vdd 0 hold
xh4 c4 h4 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vbn vdd 0 hold
xh3 c3 h3 frz_r frz_r 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vbn vdd 0 hold
xh2 c2 h2 frz_f frz_f 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vbn vdd 0 hold
"""
OUTPUT_PARTS = """xdetr h1 h3 slope_r en_r clr pr fired_r vbn vdd 0 detector
xdetf h4 h2 slope_f en_f clr pf fired_f vbn vdd 0 detector
xsr pr pf out outb vdd 0 srflop
"""
# next stages as in the correction stage: a 2-fin gate on each pulse and a pass gate on OUT
OUTPUT_LOADS = """Nlpr 0 pr 0 0 nmos_lvt l=20n nfin=2
Nlpf 0 pf 0 0 nmos_lvt l=20n nfin=2
Nlon out vdd ysel 0 nmos_lvt l=20n nfin=2
Nlop out 0 ysel vdd pmos_lvt l=20n nfin=2
Cysel ysel 0 1f
"""
# gate load of the two detectors on each hold output, while the detectors are left out
DETECTOR_INPUT = "1f"
RECEIVER_NETS = ["ckp", "ckn", "cki", "ckib"]
BIAS_NETS = ["vbn", "vbp", "vcm", "vwl", "vwh"]
SAWTOOTH_NETS = ["c1", "c2", "c3", "c4", "h1", "h2", "h3", "h4"]
OUTPUT_NETS = ["pr", "pf", "out", "outb", "fired_r", "fired_f", "ysel"]

# C1 and C3 fall while CKI is high and C2 rises, and the freeze block latches CKI at the rising
# freeze and its inverse at the falling one. Both freezes come 150 ps after a CKI edge.
SLOPES = (1, 1)


def wire_loads(nets):
    return "".join(f"cw_{net} {net} 0 {{0.15f*wfac}}\n" for net in nets)


def band_pins(band):
    return "".join(f"vb{bit} b{bit} 0 {'{vdd}' if (band >> bit) & 1 else 0}\n" for bit in range(3))


def freeze_pins(frozen):
    lines = ["vclr clr 0 0"]
    for name, level in zip(("r", "f"), SLOPES):
        lines.append(f"vfrz_{name} frz_{name} 0 {'{vdd}' if frozen else 0}")
        lines.append(f"vslope_{name} slope_{name} 0 {'{vdd}' if level else 0}")
        if frozen:
            # The detectors wake 20 ps after the start, since no operating point is found with them free.
            lines.append(f"ven_{name} en_{name} 0 pwl(0 0 20p 0 40p {{vdd}})")
    return "\n".join(lines) + "\n"


def supply_source(ripple=False):
    if not ripple:
        return "vdd vdd 0 {vdd}\n"
    # start at the rising zero crossing, so that no step reaches the servos
    return f"vdd vdd 0 sin({{vdd}} {RIPPLE_AMPLITUDE:g} {RIPPLE_FREQUENCY:g} 0 0 0)\n"


def node_values(text):
    """Node voltages from the print all of an operating point"""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", text)}


def preset_lines(values):
    lines = []
    for name, value in values.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or node == "time" or node.startswith(("i(", "@")):
            continue
        lines.append(f".ic v({node})={value:.6g}")
    return "\n".join(lines) + "\n"


def transient(stop, start=0.0, step=STEP):
    return f"tran 1p {stop:.6g} {start:.6g} {step:g}"


def receiver_run(corner):
    """Clock phase that puts a CKI rise a quarter period after the start, and the settled receivers"""
    text = corner.preamble("receiver and duty-cycle corrector") + supply_source() + deck.clock_source("clk_in")
    text += RECEIVER_PARTS + wire_loads(RECEIVER_NETS)
    # 4 fF: the gates of the four steering pairs on each clock
    text += "ccki cki 0 4f\ncckib ckib 0 4f\n"
    start = RECEIVER_STOP - 2 * PERIOD
    text += deck.control(["set filetype=ascii", transient(RECEIVER_STOP, start, SETTLE_STEP / 2),
                          "wrdata receiver.txt v(cki)", "write receiver.raw"])
    deck.simulate(corner, "supply_receiver", text)
    data = deck.read_table(corner.folder / "receiver.txt", ["v(cki)"])
    rising = measure.edge_times(data["time"], data["v(cki)"], corner.vdd, +1)
    if rising.size < 1:
        raise BenchError("CKI does not toggle")

    # start the later decks a quarter period before a CKI rise, where every triangle is at mid-level
    snapshot = rising[0] - PERIOD / 4
    if snapshot < start:
        snapshot += PERIOD
    values = deck.read_ascii_raw(corner.folder / "receiver.raw", snapshot)
    phase = (deck.CLOCK_PHASE + snapshot) % PERIOD
    return phase, values


def servo_presets(corner, band):
    """Servo and bias operating point with both steering halves on at once

    With CKI and CKIB at mid-supply every capacitor takes half the source and half the sink current,
    the average that it takes when switched, so the servos settle where they hold the mid-levels.
    """
    text = corner.preamble("servo operating point") + supply_source()
    text += "vcki cki 0 {vdd/2}\nvckib ckib 0 {vdd/2}\n"
    text += BIAS_PART + SAWTOOTH_PARTS + wire_loads(BIAS_NETS + SAWTOOTH_NETS) + band_pins(band)
    text += "vrst rstint 0 0\nvfrz_r frz_r 0 0\nvfrz_f frz_f 0 0\n"
    # the 10 Gohm shunt of the whole-core decks gives this operating point at ff_cold
    values = node_values(deck.simulate(corner, "supply_servo", text + deck.control(["op", "print all"], shunt=True)))
    if len([name for name in values if name.startswith("xinta.")]) < 20:
        raise BenchError("the servo operating point gave no integrator nodes")
    return values


def bias_ripple_offsets(corner):
    """Change of every bias node, at the rising zero crossing of settled ripple, from its clean level

    The 1 pF on vcm takes several ripple periods to settle, so the ripple run starts it here.
    """
    text = corner.preamble("bias under ripple") + supply_source(True) + BIAS_PART + wire_loads(BIAS_NETS)
    stop = BIAS_PERIODS * RIPPLE_PERIOD
    lines = ["op", "print all", "set filetype=ascii", transient(stop, stop - 1e-9, 20e-12), "write bias.raw"]
    clean = node_values(deck.simulate(corner, "supply_bias", text + deck.control(lines)))
    rippled = deck.read_ascii_raw(corner.folder / "bias.raw", stop)
    offsets = {}
    for name, value in rippled.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node in clean and not node.startswith(("i(", "@")) and node not in ("vdd", "time"):
            offsets[node] = value - clean[node]
    if "vcm" not in offsets:
        raise BenchError("the bias run gave no vcm")
    return offsets


class Sawtooth:
    """Bench decks at one corner, started near the working point with both held levels frozen"""

    def __init__(self, corner, probe_only=False):
        self.corner = corner
        self.phase, receiver = receiver_run(corner)
        self.receiver_presets = preset_lines(receiver)
        if probe_only:
            return

        # probe the swing without the detectors and choose the band as the logic does
        self.band, swing = self.probe()
        log(f"band {PROBE_BAND} swing {swing * 1e3:.1f} mV, band {self.band} chosen")

        # settle at that band and take the held levels 150 ps into the ramps after each CKI edge
        data, values = self.settle("settle", self.band, SETTLE_CYCLES)
        self.data = data
        stop = SETTLE_CYCLES * PERIOD
        last = data["time"] >= stop - PERIOD
        self.swing = float(np.ptp(data["v(c1)"][last]))
        means = [np.mean(data["v(c1)"][(data["time"] >= stop - k * PERIOD) & (data["time"] < stop - (k - 1) * PERIOD)])
                 for k in (2, 1)]
        held = {node: float(np.interp(at % PERIOD + stop - PERIOD, data["time"], data[f"v({node})"]))
                for node, at in (("c3", FREEZE_R), ("c2", FREEZE_R + PERIOD / 2))}
        log(f"band {self.band} swing {self.swing * 1e3:.1f} mV, mid-level {means[1] * 1e3:.1f} mV moving "
            f"{(means[1] - means[0]) * 1e3:+.2f} mV a cycle; held levels {held['c3'] * 1e3:.1f} mV (rising) "
            f"and {held['c2'] * 1e3:.1f} mV (falling)")
        self.presets = {key: value for key, value in values.items()
                        if not key.startswith(("v(xh3.", "v(xh2.", "v(h3)", "v(h2)", "v(cin"))}
        self.presets.update({"h3": held["c3"], "h2": held["c2"]})

    def probe(self):
        """Band that the band search picks, from the swing at the probe band, and that swing"""
        data, _ = self.settle("probe", PROBE_BAND, PROBE_CYCLES, PROBE_STEP)
        swing = float(np.ptp(data["v(c1)"][data["time"] >= (PROBE_CYCLES - 1) * PERIOD]))
        band, _ = deck.pick_band(swing, PROBE_BAND)
        return band, swing

    def settle(self, name, band, cycles, step=SETTLE_STEP):
        """Sawtooth alone with tracking holds, from the servo operating point"""
        servo = servo_presets(self.corner, band)
        chosen = {key: value for key, value in servo.items()
                  if key.startswith(("xinta.", "xintb.", "xbias.", "xh")) or key in BIAS_NETS + SAWTOOTH_NETS}
        text = self.corner.preamble(f"sawtooth {name}, band {band}") + supply_source() + self.clock()
        text += RECEIVER_PARTS + BIAS_PART + SAWTOOTH_PARTS + band_pins(band) + "vrst rstint 0 0\n"
        text += wire_loads(RECEIVER_NETS + BIAS_NETS + SAWTOOTH_NETS) + freeze_pins(False)
        text += "".join(f"cin_{net} {net} 0 {DETECTOR_INPUT}\n" for net in ("h1", "h2", "h3", "h4"))
        text += self.receiver_presets + preset_lines(chosen)
        stop = cycles * PERIOD
        vectors = ["v(clk_in)", "v(cki)", "v(c1)", "v(c2)", "v(c3)", "v(c4)"]
        text += deck.control(["set filetype=ascii", transient(stop, 0, step),
                              f"wrdata {name}.txt " + " ".join(vectors), f"write {name}.raw"])
        deck.simulate(self.corner, f"supply_{name}", text)
        data = deck.read_table(self.corner.folder / f"{name}.txt", vectors)
        rising = measure.edge_times(data["time"], data["v(cki)"], self.corner.vdd, +1)
        offset = float(np.median((rising - PERIOD / 4 + PERIOD / 2) % PERIOD - PERIOD / 2))
        if abs(offset) > 40e-12:
            raise BenchError(f"CKI rises {offset * 1e12:.1f} ps off its aim")
        return data, deck.read_ascii_raw(self.corner.folder / f"{name}.raw", stop)

    def clock(self):
        return deck.clock_source("clk_in", phase=self.phase)

    def run(self, name, stop, ripple=False, bias_offsets=None):
        """Whole bench with both holds frozen from the start"""
        values = dict(self.presets)
        for node, offset in (bias_offsets or {}).items():
            if node in values:
                values[node] += offset
        text = self.corner.preamble(f"supply bench, {name}") + supply_source(ripple) + self.clock()
        text += RECEIVER_PARTS + BIAS_PART + SAWTOOTH_PARTS + OUTPUT_PARTS + OUTPUT_LOADS
        text += wire_loads(RECEIVER_NETS + BIAS_NETS + SAWTOOTH_NETS + OUTPUT_NETS)
        text += band_pins(self.band) + "vrst rstint 0 0\n" + freeze_pins(True)
        text += self.receiver_presets + preset_lines(values)
        # The detectors' bistable flags leave ff_cold no operating point without the 10 Gohm shunt of the
        # whole-core decks, which draws 70 pA from a held node, 0.04 mV over the run.
        text += deck.control([transient(stop), f"wrdata {name}.txt " + " ".join(VECTORS)], shunt=True)
        deck.simulate(self.corner, f"supply_{name}", text)
        return deck.read_table(self.corner.folder / f"{name}.txt", VECTORS)


VECTORS = ["v(cki)", "v(c1)", "v(out)", "v(pr)", "v(pf)", "v(h1)", "v(h2)", "v(h3)", "v(h4)"]
STAGES = ("cki_rise", "cki_fall", "cross_r", "cross_f", "pulse_r", "pulse_f", "out_rise", "out_fall")


def edge_sets(data, vdd):
    """OUT edges and the stages before them, each as a rising or falling set"""
    def crossing(running, held):
        return measure.crossings(data["time"], data[running] - data[held], 0.0, +1)
    return {"cki_rise": measure.edge_times(data["time"], data["v(cki)"], vdd, +1),
            "cki_fall": measure.edge_times(data["time"], data["v(cki)"], vdd, -1),
            "cross_r": crossing("v(h1)", "v(h3)"),
            "cross_f": crossing("v(h4)", "v(h2)"),
            "pulse_r": measure.edge_times(data["time"], data["v(pr)"], vdd, +1),
            "pulse_f": measure.edge_times(data["time"], data["v(pf)"], vdd, +1),
            "out_rise": measure.edge_times(data["time"], data["v(out)"], vdd, +1),
            "out_fall": measure.edge_times(data["time"], data["v(out)"], vdd, -1)}


def matched_deviation(clean, rippled, start, stop):
    """Deviation of each rippled edge inside the interval from the clean edge nearest to it"""
    clean = np.asarray(clean, dtype=float)
    rippled = np.asarray(rippled, dtype=float)
    chosen = rippled[(rippled >= start) & (rippled <= stop)]
    expected = round((stop - start) / PERIOD)
    if chosen.size < expected - 1 or chosen.size > expected + 1:
        raise BenchError(f"{chosen.size} edges between {start} and {stop}, expected {expected}")
    if clean.size < 2:
        raise BenchError("the clean run has no edges to compare with")
    index = np.clip(np.searchsorted(clean, chosen), 1, clean.size - 1)
    nearest = np.where(chosen - clean[index - 1] <= clean[index] - chosen, index - 1, index)
    deviation = chosen - clean[nearest]
    if np.any(np.abs(deviation) > PERIOD / 4):
        raise BenchError("a rippled edge has no clean edge within a quarter period")
    if np.unique(nearest).size != nearest.size:
        raise BenchError("two rippled edges match one clean edge")
    return deviation


def worst_edge(figures):
    """Worse of the rising and falling OUT edges"""
    return max(figures["out_rise"], figures["out_fall"])


def jitter_pp(deviation):
    """Peak-to-peak of the deviations over a whole ripple period"""
    deviation = np.asarray(deviation, dtype=float)
    if deviation.size < 2 or not np.all(np.isfinite(deviation)):
        raise BenchError("no deviation to judge")
    return float(np.ptp(deviation))


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply ripple bench")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff, ff_cold, or a crossing)")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        corner = deck.Corner(args.corner)
        log(f"corner {corner.name}, vdd {corner.vdd}, wfac {corner.wfac:g}")
        sawtooth = Sawtooth(corner)

        # clean and rippled runs from the same presets, over two ripple periods
        stop = WINDOW[1] + PERIOD / 10
        clean = edge_sets(sawtooth.run("clean", stop), corner.vdd)
        offsets = bias_ripple_offsets(corner)
        log(f"vcm at the ripple's zero crossing {offsets['vcm'] * 1e3:+.2f} mV from its clean level")
        rippled = edge_sets(sawtooth.run("rippled", stop, True, offsets), corner.vdd)
        figures = {label: jitter_pp(matched_deviation(clean[label], rippled[label], *WINDOW)) for label in STAGES}

        deck.print_figure("jitter_pp_ps", worst_edge(figures) * 1e12)
        for label in STAGES:
            deck.print_figure(f"{label}_pp_ps", figures[label] * 1e12)
        print(f"band = {sawtooth.band}")
        deck.print_figure("swing_mv", sawtooth.swing * 1e3, 1)
    except (BenchError, ValueError, OSError) as error:
        print(f"[supply] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    log(f"supply bench {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
