#!/usr/bin/env python3
"""Detector and path timing fit"""
import argparse
import math
import pathlib
import re
import sys
import time

import numpy as np
from scipy import integrate

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure, mismatch  # noqa: E402
from benches import correction as correction_bench  # noqa: E402
from model.deck import PERIOD, BenchError, log  # noqa: E402

PS = 1e-12
ROOT_LOAD = "15f"
# An integrating node carries about 64 fF and a hold output about 24 fF, so the bench ramps and
# held levels see those through the 50 ohm of their sources
NODE_CAP = "64f"
HELD_CAP = "24f"
# gate of one detector input where a run leaves the detector out, half the supply bench's 1 fF for two
DETECTOR_GATE = "0.5f"
# the next stage in the trim behind its first inverter on frz and slope, five fins of gate
TRIM_STAGE = "0.5f"
# the first offset step's 22 fins of gate, behind outbuf's input buffer where the replica run ends
STEP_GATE = "2f"
STEP = 2.5e-12
# Trapezoidal integration lost the time step at ff and ff_cold as the freeze moved the holds, as
# in the auto-zero bench. Gear's rule at 2.5 ps still lost it in the freeze run at ff_cold, which
# runs at 1 ps, so a run that loses its step is made once more at 1 ps.
GEAR = ("method=gear",)
FINE_STEP = 1e-12
LIMIT = 150 * PS

# Replica run: register bypass for the direct leg, then the CLK_IN legs
BYPASS_FALL = 1.5e-9
# From the settled sawtooth's presets, with the correction stage attached, the mid-levels still move 2
# to 4 mV a cycle until about 6 ns. Mirror errors read in that drift added 0.5 % to the leaf duty at ff.
REPLICA_STOP = 9.9e-9
MEASURED_CYCLES = 3
SETTLED_MIDLEVEL = 0.5e-3
# A sawtooth that is still moving gets the run again at four times the length
REPLICA_LENGTHS = (1, 4)
OUTBUF_STOP = 1.6e-9
OFFSET_STEPS = 4

# Freeze run: ARM is sampled on the FB falling edge at 0.51 ns
ARM_AT = 0.3e-9
FREEZE_STOP = 1.5e-9
CKI_RISE = 200 * PS
FB_AFTER_CKI = 60 * PS
HELD_TO = 150 * PS

# Noise: from the jitter band's lower edge to far past the detector's bandwidth
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e4, 1e12, 20
MIRROR_PHASES = np.arange(40, 220, 10) * PS

# trim plates at their tracking levels, up plates low and down plates high
RUNNING_PLATES = " ".join(["0"] * 7 + ["vdd"] * 7 + ["0"] * 6 + ["vdd"] * 6)


# ---------------------------------------------------------------- measurements

def pair_fins(netlist_text, cell="detector"):
    """Fin counts of the devices whose gates are the cell's two first pins"""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(\S+)\s+(\S+)\b.*?^\.ends", netlist_text)
    if not match:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    plus, minus = match.group(1).lower(), match.group(2).lower()
    fins = {plus: [], minus: []}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("N"):
            continue
        gate = fields[2].lower()
        if gate in fins:
            count = re.search(r"(?i)\bnfin=(\d+)", line)
            if not count:
                raise BenchError(f"{cell}: {fields[0]} has no fin count")
            fins[gate].append(int(count.group(1)))
    if any(len(found) != 1 for found in fins.values()):
        raise BenchError(f"{cell}: expected one device on each input, found {fins}")
    return fins[plus][0], fins[minus][0]


def pair_offset_sigma(fins):
    """One sigma of a pair's input offset, both devices' threshold offsets combined"""
    return math.sqrt(sum(mismatch.sigma(count) ** 2 for count in fins))


def noise_figures(frequency, output_density, input_density, spots=(1e6, 1e8)):
    """Input-referred rms, noise bandwidth and input spot densities from a .noise sweep

    The output noise is integrated over the whole sweep and referred to the input by the gain at
    the sweep's lowest frequency, so noise past the detector's bandwidth is not counted twice.
    """
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if frequency.size < 10 or frequency.shape != output_density.shape or frequency.shape != input_density.shape:
        raise BenchError("the noise sweep is too short or its vectors differ in length")
    if np.any(np.diff(frequency) <= 0) or np.any(output_density <= 0) or np.any(input_density <= 0):
        raise BenchError("the noise sweep has a bad frequency axis or a density that is not positive")
    gain = output_density / input_density
    output_power = integrate.trapezoid(output_density ** 2, frequency)
    bandwidth = integrate.trapezoid(gain ** 2, frequency) / gain[0] ** 2
    rms = math.sqrt(output_power) / gain[0]
    densities = [float(np.exp(np.interp(np.log(spot), np.log(frequency), np.log(input_density)))) for spot in spots]
    if gain[0] < 1:
        raise BenchError(f"the detector has a gain of {gain[0]:.2f} at the crossing, so it is not at balance")
    return rms, bandwidth, densities


def crossing_delays(crossing_times, pulse_times, limit=LIMIT):
    """Median delay from each crossing to the first pulse within limit after it"""
    return correction_bench.latency(np.asarray(crossing_times, dtype=float), np.asarray(pulse_times, dtype=float),
                                    limit)


def settled_value(series, period=PERIOD):
    """End value of a per-cycle series that converges geometrically, or its last value

    The replica legs' samples start from the rest run's levels and close in by about half the
    remaining error each cycle, so the last three cycles give the settled value by Aitken's rule.
    Delays are taken modulo the period, so the series is unwrapped first.
    """
    values = np.asarray(series, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise BenchError(f"a settling series needs three finite values, got {values}")
    values = np.unwrap(values, period=period)
    first, second = np.diff(values[-3:])
    settled = values[-1]
    if first * second > 0 and abs(second) < abs(first):
        settled -= second ** 2 / (second - first)
    return float(settled % period)


def edge_delays(reference, edges, period=PERIOD):
    """Delay of each edge from the last reference edge before it, modulo the period"""
    reference = np.asarray(reference, dtype=float)
    return np.array([(edge - reference[reference < edge][-1]) % period
                     for edge in np.asarray(edges, dtype=float) if np.any(reference < edge)])


def edge_delay(reference, edges, period=PERIOD):
    """Median delay from the last reference edge before each edge, modulo the period"""
    reference = np.asarray(reference, dtype=float)
    values = []
    for edge in np.asarray(edges, dtype=float):
        earlier = reference[reference < edge]
        if earlier.size:
            values.append((edge - earlier[-1]) % period)
    if not values:
        raise BenchError("no edge follows a reference edge")
    return float(np.median(values))


def tracking_lag(t, reference, delayed, level, start, stop):
    """Median delay of delayed behind reference at their crossings of level, both directions"""
    window = (t >= start) & (t <= stop)
    lags = []
    for direction in (1, -1):
        first = measure.crossings(t[window], reference[window], level, direction)
        second = measure.crossings(t[window], delayed[window], level, direction)
        for when in second:
            earlier = first[(first <= when) & (first > when - PERIOD / 4)]
            if earlier.size:
                lags.append(when - earlier[-1])
    if len(lags) < 2:
        raise BenchError("too few crossings to measure a tracking lag")
    return float(np.median(lags))


def sample_instant(t, ramp, held, edge, span=120 * PS):
    """Time near a freezing edge where the ramp stood at the held level"""
    window = (t >= edge - span / 2) & (t <= edge + span)
    found = np.concatenate([measure.crossings(t[window], ramp[window], held, direction) for direction in (1, -1)])
    if found.size != 1:
        raise BenchError(f"the ramp passes the held level {found.size} times near the freeze")
    return float(found[0])


def mirror_errors(t, held_node, running_node, starts, turns, phases, ramp_sign):
    """Return time of the running node through a sampled level, against the mirror about the next turn

    Each sample is taken from held_node at phase after a start edge, on the ramp of ramp_sign; the
    running node comes back through that level after the next turn, and the error is that time minus
    the sample's mirror image about the turn, so a symmetric triangle reads zero.
    """
    starts = np.asarray(starts, dtype=float)
    turns = np.asarray(turns, dtype=float)
    result = {}
    for phase in phases:
        errors = []
        for edge in starts:
            sample = edge + phase
            following = turns[turns > edge]
            if following.size == 0:
                continue
            turn = following[0]
            if sample >= turn or 2 * turn - sample + PERIOD / 4 > t[-1]:
                continue
            level = float(np.interp(sample, t, held_node))
            window = (t > turn) & (t < turn + PERIOD / 2)
            back = measure.crossings(t[window], running_node[window], level, -ramp_sign)
            if back.size:
                errors.append(back[0] - (2 * turn - sample))
        if not errors:
            raise BenchError(f"no return through the sampled level at {phase / PS:.0f} ps")
        result[float(phase)] = float(np.median(errors))
    return result


def residual(cki_turn, detector_delay, crossing_latency, replica_latency, freeze_lag, extra=0.0, period=PERIOD):
    """Untrimmed skew of an acquisition, folded to the nearest edge

    cki_turn is the delay from the CLK_IN edge to the CKI edge at which the triangle turns between
    the held level and its crossing, so a symmetric triangle mirrors the sample about it.
    """
    value = 2 * cki_turn + detector_delay + crossing_latency - replica_latency - freeze_lag + extra
    return (value + period / 2) % period - period / 2


# ---------------------------------------------------------------- decks

def simulate_stepped(corner, name, text, stop):
    """Run a deck at STEP, and once more at FINE_STEP where ngspice loses its time step"""
    transient = f"tran 1p {stop:.4g} 0 {STEP:g}"
    start = time.time()
    try:
        return deck.simulate(corner, name, text)
    except BenchError as error:
        if "timestep too small" not in str(error).lower() or transient not in text:
            raise
        log(f"{name}: time step lost at {STEP / PS:.1f} ps after {time.time() - start:.0f} s, "
            f"run again at {FINE_STEP / PS:.1f} ps")
        return deck.simulate(corner, f"{name}_fine", text.replace(transient, f"tran 1p {stop:.4g} 0 {FINE_STEP:g}"))


def wire_loads(nets):
    return "".join(f"cw_{net} {net} 0 {{0.15f*wfac}}\n" for net in nets)


def triangle(name, node, first_peak, swing, middle, stop, invert=False, cap=NODE_CAP):
    """Triangle through 50 ohm into a node's capacitance, peaking at first_peak + k * period"""
    times = np.arange(first_peak - PERIOD, stop + PERIOD, PERIOD / 2)
    levels = [middle + (swing / 2 if (k % 2 == 0) != invert else -swing / 2) for k in range(len(times))]
    start = float(np.interp(0.0, times, levels))
    points = [(0.0, start)] + [(when, level) for when, level in zip(times, levels) if when > 0]
    text = " ".join(f"{when:.6g} {level:.5g}" for when, level in points)
    return f"v{name} {node}_src 0 pwl({text})\nr{name} {node}_src {node} 50\nc{name} {node} 0 {cap}\n"


def source_phase(rising):
    """Phase of deck.clock_source whose rising edges pass mid-supply at rising + k * period"""
    return (deck.EDGE / 2 - rising) % PERIOD


def strip_core(lines):
    """Preset lines of a block inside the core, for the same instance at the top of a bench"""
    return lines.replace("v(xcore.", "v(")


def probe(corner):
    """Band and swing as the band search finds them, from the sawtooth at the probe band"""
    from benches import supply

    sawtooth = supply.Sawtooth(corner, probe_only=True)
    data, _ = sawtooth.settle("probe", supply.PROBE_BAND, supply.PROBE_CYCLES, supply.PROBE_STEP)
    last = data["time"] >= (supply.PROBE_CYCLES - 1) * PERIOD
    swing_at_probe = float(np.ptp(data["v(c1)"][last]))
    band, swing = deck.pick_band(swing_at_probe, supply.PROBE_BAND)
    middle = float(np.mean(data["v(c1)"][last]))
    return sawtooth, band, swing, middle


REPLICA_VECTORS = ["v(clk_in)", "v(cki)", "v(c1)", "v(c2)", "v(c3)", "v(c4)", "v(h1)", "v(h4)",
                   "v(xcor.rset)", "v(xcor.rclr)", "v(xcor.leg0)", "v(clkmux)", "v(xcor.hr)", "v(xcor.hf)"]


def settled_sawtooth(corner, sawtooth, band):
    """Node voltages of the receivers, reference, integrators and holds, settled at the band

    From the servos' operating point the mid-levels ring by up to 100 mV for more than eight cycles
    at ss, so the later runs start from the end of the supply bench's coarse settling run.
    """
    from benches import supply

    _, settled = sawtooth.settle("settle", band, supply.SETTLE_CYCLES)
    kept = tuple(f"v({net}" for net in ("xinclk.", "xdcc.", "xbias.", "xinta.", "xintb.", "xh"))
    nets = [f"v({net})" for net in supply.RECEIVER_NETS + supply.BIAS_NETS + supply.SAWTOOTH_NETS]
    presets = {key: value for key, value in settled.items() if key.startswith(kept) or key in nets}
    if len(presets) < 50:
        raise BenchError(f"the settling run gave only {len(presets)} node voltages")
    return presets


def replica_run(corner, sawtooth, band, presets, stop=REPLICA_STOP):
    """The sawtooth, its holds and the correction stage with ARM low, the mux loaded by outbuf's input buffer

    BYP is high for the direct leg until BYPASS_FALL, then the mux takes the CLK_IN legs.
    """
    from benches import supply
    from model import run as loop

    text = corner.preamble(f"replica legs, band {band}") + "vdd vdd 0 {vdd}\n" + sawtooth.clock()
    text += supply.RECEIVER_PARTS + supply.BIAS_PART
    text += ("xinta cki ckib b0 b1 b2 rstint vbn vbp vcm c1 c2 vdd 0 integrator\n"
             "xintb cki ckib b0 b1 b2 rstint vbn vbp vcm c3 c4 vdd 0 integrator\n")
    text += f"xh1 c1 h1 0 0 {RUNNING_PLATES} vbn vdd 0 hold\nxh4 c4 h4 0 0 {RUNNING_PLATES} vbn vdd 0 hold\n"
    text += f"xh3 c3 h3 0 0 {RUNNING_PLATES} vbn vdd 0 hold\nxh2 c2 h2 0 0 {RUNNING_PLATES} vbn vdd 0 hold\n"
    # the detectors' input gates, with OUT held low as ARM keeps it
    text += "".join(f"cin{index}_{node} {node} 0 {DETECTOR_GATE}\n"
                    for index, node in enumerate(("h1", "h1", "h2", "h3", "h4", "h4")))
    text += ("vout out 0 0\nvpr pr 0 0\nvpf pf 0 0\n"
             "xcor ckp ckn cki h1 h4 vbn out pr pf active frz_f arm byp tripen trip2 clkmux d1 d2 d3 stop vdd 0 "
             "correction\n"
             "Nobn clkmux_b clkmux 0 0 nmos_lvt l=20n nfin=2\nNobp clkmux_b clkmux vdd vdd pmos_lvt l=20n nfin=2\n"
             "Nob2n clkmux_bb clkmux_b 0 0 nmos_lvt l=20n nfin=6\nNob2p clkmux_bb clkmux_b vdd vdd pmos_lvt l=20n nfin=6\n"
             f"cob clkmux_bb 0 {STEP_GATE}\n")
    text += supply.band_pins(band) + "vrst rstint 0 0\nvtripen tripen 0 {vdd}\n"
    text += "vtrip trip2 0 0\nvarm arm 0 0\nvactive active 0 0\nvfrz frz_f 0 0\n"
    text += (f"vbyp byp_drv 0 pwl(0 {{vdd}} {BYPASS_FALL:.4g} {{vdd}} {BYPASS_FALL + 20 * PS:.4g} 0)\n"
             "rbyp byp_drv byp 2k\ncbyp byp 0 2f\n")
    text += wire_loads(supply.RECEIVER_NETS + supply.BIAS_NETS + supply.SAWTOOTH_NETS
                       + ["clkmux", "clkmux_b", "clkmux_bb", "d1", "d2", "d3", "stop"])
    text += supply.preset_lines(presets) + strip_core(loop.correction_presets(corner))
    text += deck.control([f"tran 1p {stop:.4g} 0 {STEP:g}", "wrdata replica.txt " + " ".join(REPLICA_VECTORS)],
                         shunt=True, options=GEAR)
    simulate_stepped(corner, "fit_timing_replica", text, stop)
    return deck.read_table(corner.folder / "replica.txt", REPLICA_VECTORS)


class StillSettling(BenchError):
    """The sawtooth's mid-levels still move at the end of a run"""


def settled_replica(corner, sawtooth, band, presets):
    """Replica run long enough for the sawtooth to settle, and its length"""
    from model import run as loop

    def attempt(length):
        stop = REPLICA_STOP * length
        data = replica_run(corner, sawtooth, band, presets, stop)
        drift = loop.midlevel_step(data, stop, nodes=["v(c1)", "v(c2)", "v(c3)", "v(c4)"], cycles=MEASURED_CYCLES - 1)
        if drift > SETTLED_MIDLEVEL:
            raise StillSettling(f"the mid-levels still move {drift * 1e3:.2f} mV a cycle at the end of the replica run")
        log(f"replica run: mid-levels move {drift * 1e3:.2f} mV a cycle at its end")
        return data, stop

    return deck.until_settled(attempt, REPLICA_LENGTHS, StillSettling)


def replica_figures(corner, data, stop=REPLICA_STOP):
    vdd = corner.vdd
    t = data["time"]
    found = {}

    def edges(vector, sign, start=0.0, stop=None):
        times = measure.edge_times(t, data[vector], vdd, sign)
        return times[(times > start) & (times <= (t[-1] if stop is None else stop))]

    # direct leg from the second cycle until BYP falls
    for name, sign in (("rise", 1), ("fall", -1)):
        reference = edges("v(clk_in)", sign)
        direct = edges("v(clkmux)", sign, PERIOD, BYPASS_FALL)
        if direct.size == 0:
            raise BenchError("the mux does not follow the direct leg in register bypass")
        found[f"direct_{name}"] = edge_delay(reference, direct)

    # CLK_IN legs over the last cycles, each CLKOUT edge after the leg that makes it
    legs_from = stop - MEASURED_CYCLES * PERIOD
    leg0 = edges("v(xcor.leg0)", 1, legs_from - PERIOD)
    for name, sign, pulse in (("rise", 1, "v(xcor.rset)"), ("fall", -1, "v(xcor.rclr)")):
        reference = edges("v(clk_in)", sign)
        output = edges("v(clkmux)", sign, legs_from)
        if output.size < MEASURED_CYCLES - 1:
            raise BenchError(f"CLKOUT has no {name} edges on the CLK_IN legs")
        found[f"replica_{name}"] = settled_value(edge_delays(reference, output))
        found[f"crossing_{name}"] = edge_delay(edges(pulse, 1, legs_from - PERIOD), output)
    leg_to_out = edge_delay(leg0, edges("v(clkmux)", 1, legs_from))
    if leg_to_out > PERIOD / 2:
        raise BenchError(f"CLKOUT does not follow the replica leg ({leg_to_out / PS:.0f} ps behind it)")

    # CKI edges and the triangles
    clk = edges("v(clk_in)", 1)
    cki_rise = edges("v(cki)", 1)
    cki_fall = edges("v(cki)", -1)
    late = cki_rise[cki_rise > legs_from]
    found["cki_lag"] = edge_delay(clk, late)
    found["cki_fall_lag"] = edge_delay(clk, cki_fall[cki_fall > legs_from])
    clk_fall = edges("v(clk_in)", -1)
    found["cki_rise_after_fall"] = edge_delay(clk_fall, late)
    window = (legs_from - PERIOD, t[-1])
    for running, node in (("v(c1)", "v(h1)"), ("v(c4)", "v(h4)")):
        level = float(np.mean(data[running][t > window[0]]))
        found[f"lag_{node[2:4]}"] = tracking_lag(t, data[running], data[node], level, *window)
    start = t > legs_from - 3 * PERIOD
    found["mirror_r"] = mirror_errors(t[start], data["v(c3)"][start], data["v(c1)"][start],
                                      cki_rise[cki_rise > legs_from - 3 * PERIOD], cki_fall, MIRROR_PHASES, -1)
    found["mirror_f"] = mirror_errors(t[start], data["v(c2)"][start], data["v(c4)"][start],
                                      cki_fall[cki_fall > legs_from - 3 * PERIOD], cki_rise, MIRROR_PHASES, -1)
    found["slope"] = 2 * float(np.ptp(data["v(c1)"][t > legs_from])) / PERIOD
    return found


def outbuf_start(corner, vbn, vbp):
    """Outbuf's rest presets with its local reference lines and select flops where offs low leaves them

    From the rest run alone each step holds its direct path off until pulses have passed the steps
    ahead of it, and CLKOUT stays low for about 3 ns.
    """
    from model import run as loop

    settled = {"taken": "0", "last": "0", "direct": "{vdd}", "xtake.m": "0", "xtake.mb": "{vdd}",
               "xtake.s": "{vdd}", "xlast.m": "0", "xlast.mb": "{vdd}", "xlast.s": "{vdd}"}
    chosen = {f"xob.xstep{step}.{node}": value for step in range(OFFSET_STEPS) for node, value in settled.items()}
    chosen.update({"xob.vbn_local": f"{vbn:.6g}", "xob.vbp_local": f"{vbp:.6g}", "xob.local_n_mid": "{vdd}",
                   "xob.local_p_mid": "{vdd}"})
    rest = []
    for line in strip_core(loop.outbuf_presets(corner, 0)).splitlines():
        match = re.match(r"\.ic v\(([^)]+)\)", line)
        if match and match.group(1) not in chosen:
            rest.append(line)
    return "\n".join(rest + [f".ic v({node})={value}" for node, value in chosen.items()]) + "\n"


def outbuf_run(corner, presets):
    """Outbuf with no offset step into the root's load, its input driven like the mux output

    The reference starts from its settled voltages, since at ss_cold and ff_cold the operating point
    found no solution at vbn without them.
    """
    from benches import supply

    text = corner.preamble("outbuf latency") + "vdd vdd 0 {vdd}\nxbias vbn vbp vcm vwl vwh vdd 0 bias\n"
    text += deck.clock_source("clk_in") + "xin clk_in ckp ckn vdd 0 inbuf\n"
    # the mux's NAND4 pulls up through one 4-fin device and down through a stack of four 8-fin ones
    text += "Nmxn clkmux ckn 0 0 nmos_lvt l=20n nfin=2\nNmxp clkmux ckn vdd vdd pmos_lvt l=20n nfin=4\n"
    text += f"xob clkmux 0 0 0 0 clkout vbn vbp vdd 0 outbuf\ncclkout clkout 0 {ROOT_LOAD}\n"
    text += wire_loads(["vbn", "vbp", "vcm", "vwl", "vwh", "ckp", "ckn", "clkmux"])
    bias = {key: value for key, value in presets.items()
            if key.startswith("v(xbias.") or key[2:-1] in supply.BIAS_NETS}
    text += supply.preset_lines(bias) + outbuf_start(corner, bias["v(vbn)"], bias["v(vbp)"])
    vectors = ["v(clkmux)", "v(clkout)"]
    text += deck.control([f"tran 1p {OUTBUF_STOP:.4g} 0 {STEP:g}", "wrdata outbuf.txt " + " ".join(vectors)], shunt=True)
    deck.simulate(corner, "fit_timing_outbuf", text)
    data = deck.read_table(corner.folder / "outbuf.txt", vectors)
    t = data["time"]
    found = {}
    for name, sign in (("rise", 1), ("fall", -1)):
        inputs = measure.edge_times(t, data["v(clkmux)"], corner.vdd, sign)
        outputs = measure.edge_times(t, data["v(clkout)"], corner.vdd, sign)
        outputs = outputs[outputs > OUTBUF_STOP - MEASURED_CYCLES * PERIOD]
        if outputs.size < MEASURED_CYCLES - 1:
            raise BenchError("CLKOUT does not follow its input through outbuf")
        found[name] = edge_delay(inputs, outputs)
    return found


FREEZE_VECTORS = ["v(fb)", "v(frz_r)", "v(frz_f)", "v(slope_r)", "v(slope_f)", "v(cki)", "v(xdetr.o3)", "v(c3)", "v(c2)", "v(h1)", "v(h2)", "v(h3)", "v(h4)", "v(frz_h3)", "v(frz_h2)",
                  "v(pr)", "v(pf)", "v(rampx)", "v(heldx)", "v(pulsex0)", "v(pulsex1)"]


def freeze_run(corner, swing, middle):
    """Freeze block, the four holds with their trims at code zero and both detectors, on bench triangles

    The held holds freeze on falling ramps, as in the loop at every corner, and two more detectors
    on a free ramp against a held level give the delay for both crossing directions.
    """
    from model import run as loop

    peak = CKI_RISE
    text = corner.preamble("freeze and crossing") + "vdd vdd 0 {vdd}\n"
    text += deck.clock_source("fb", phase=source_phase(CKI_RISE + FB_AFTER_CKI))
    text += deck.clock_source("cki", phase=source_phase(CKI_RISE), name="vcki")
    text += f"varm arm_src 0 pwl(0 0 {ARM_AT:.4g} 0 {ARM_AT + 20 * PS:.4g} {{vdd}})\nrarm arm_src arm 2k\ncarm arm 0 2f\n"
    text += "xinfb fb fbp fbn vdd 0 inbuf\nvaz az 0 0\nvclr clr 0 {vdd}\n"
    text += "xbias vbn vbp vcm vwl vwh vdd 0 bias\n"
    text += "xfrz arm az fbp fbn cki frz_r frz_f slope_r slope_f active frz_h1 frz_h2 frz_h3 frz_h4 vdd 0 freeze\n"
    for name, invert in (("c1", False), ("c3", False), ("c2", True), ("c4", True)):
        text += triangle(name, name, peak, swing, middle, FREEZE_STOP, invert)
    text += f"xh1 c1 h1 frz_h1 frz_h1 {RUNNING_PLATES} vbn vdd 0 hold\n"
    text += f"xh4 c4 h4 frz_h4 frz_h4 {RUNNING_PLATES} vbn vdd 0 hold\n"
    # The trims sit at code zero, which moves no plate at the freeze, so each stands as its
    # plates' tracking levels and the gates that it hangs on frz and slope.
    for hold, edge in (("3", "r"), ("2", "f")):
        text += f"xh{hold} c{hold} h{hold} frz_h{hold} frz_{edge} {RUNNING_PLATES} vbn vdd 0 hold\n"
        for net in (f"frz_{edge}", f"slope_{edge}"):
            text += (f"Ntn_{net} tl_{net} {net} 0 0 nmos_lvt l=20n nfin=1\n"
                     f"Ntp_{net} tl_{net} {net} vdd vdd pmos_lvt l=20n nfin={2 if net.startswith('frz') else 1}\n"
                     f"ctl_{net} tl_{net} 0 {TRIM_STAGE}\n")
    text += ("xdetr h1 h3 slope_r frz_r clr pr fired_r vbn vdd 0 detector\n"
             "xdetf h4 h2 slope_f frz_f clr pf fired_f vbn vdd 0 detector\n"
             f"cmon1 h1 0 {DETECTOR_GATE}\ncmon4 h4 0 {DETECTOR_GATE}\n"
             "xsr pr pf out outb vdd 0 srflop\n")
    text += "Nlpr 0 pr 0 0 nmos_lvt l=20n nfin=2\nNlpf 0 pf 0 0 nmos_lvt l=20n nfin=2\n"
    text += "Nlon out vdd ysel 0 nmos_lvt l=20n nfin=2\nNlop out 0 ysel vdd pmos_lvt l=20n nfin=2\ncysel ysel 0 1f\n"
    # free ramp against a held level, one detector for each direction
    text += triangle("rampx", "rampx", peak, swing, middle, FREEZE_STOP, cap=HELD_CAP)
    text += f"vheldx heldx_src 0 {middle:.5g}\nrheldx heldx_src heldx 50\ncheldx heldx 0 {HELD_CAP}\n"
    for select, level in ((0, "0"), (1, "{vdd}")):
        text += (f"xdx{select} rampx heldx selx{select} vdd clr pulsex{select} firedx{select} vbn vdd 0 detector\n"
                 f"vselx{select} selx{select} 0 {level}\nNlx{select} 0 pulsex{select} 0 0 nmos_lvt l=20n nfin=2\n")
    text += wire_loads(["fb", "fbp", "fbn", "cki", "vbn", "vbp", "vcm", "vwl", "vwh", "frz_r", "frz_f", "slope_r",
                        "slope_f", "active", "frz_h1", "frz_h2", "frz_h3", "frz_h4", "h1", "h2", "h3", "h4", "pr",
                        "pf", "out", "outb", "fired_r", "fired_f", "pulse_hi", "pulse_lo", "fired_hi", "fired_lo",
                        "pulsex0", "pulsex1", "firedx0", "firedx1", "tl_frz_r", "tl_slope_r", "tl_frz_f",
                        "tl_slope_f"])
    text += strip_core(loop.freeze_presets(corner))
    text += deck.control([f"tran 1p {FREEZE_STOP:.4g} 0 {STEP:g}", "wrdata freeze.txt " + " ".join(FREEZE_VECTORS)],
                         shunt=True, options=GEAR)
    simulate_stepped(corner, "fit_timing_freeze", text, FREEZE_STOP)
    return deck.read_table(corner.folder / "freeze.txt", FREEZE_VECTORS)


def freeze_figures(corner, data):
    vdd = corner.vdd
    t = data["time"]
    found = {}
    for hold, control, sign, edge, pulse, running in (("h3", "v(frz_h3)", 1, "r", "v(pr)", "v(h1)"),
                                                      ("h2", "v(frz_h2)", -1, "f", "v(pf)", "v(h4)")):
        fb = measure.edge_times(t, data["v(fb)"], vdd, sign)
        # a hold already isolated at the freezing edge stays so, holding its sample of the edge before
        frozen = measure.crossings(t, data[f"v(frz_{edge})"], vdd / 2, 1)
        opened = measure.crossings(t, data[control], vdd / 2, 1)
        if frozen.size == 0 or opened.size == 0:
            raise BenchError(f"{hold} never freezes after ARM")
        freeze = float(opened[-1])
        stays = t > freeze
        if np.any(data[control][stays] < vdd / 2):
            raise BenchError(f"{hold} opens again after its freeze")
        fb_edge = float(fb[fb < freeze][-1])
        found[f"edge_lag_{edge}"] = freeze - fb_edge
        # The held level moves by several mV between the freeze and the crossing (droop, then the pair's
        # kick as the running input comes near), so the sample is read at the level of the crossing.
        later = t > freeze + HELD_TO
        crossings = measure.crossings(t[later], data[running][later] - data[f"v({hold})"][later], 0.0, 1)
        if crossings.size == 0:
            raise BenchError(f"the running input never crosses {hold} after its freeze")
        held = float(np.interp(crossings[0], t, data[f"v({hold})"]))
        found[f"sample_{edge}"] = sample_instant(t, data[f"v(c{hold[1]})"], held, freeze) - fb_edge
        found[f"held_{edge}"] = held
        found[f"insitu_{edge}"] = crossing_delays(crossings, measure.edge_times(t, data[pulse], vdd, 1))

    # free detectors, one crossing direction each
    free = t > 0.5 * PERIOD
    difference = data["v(rampx)"][free] - data["v(heldx)"][free]
    for select in (0, 1):
        pulses = measure.edge_times(t, data[f"v(pulsex{select})"], vdd, 1)
        delays = {}
        for direction in (1, -1):
            try:
                delays[direction] = crossing_delays(measure.crossings(t[free], difference, 0.0, direction), pulses,
                                                    PERIOD / 4)
            except BenchError:
                pass
        if len(delays) != 1:
            raise BenchError(f"free detector with SEL {select} fires on {len(delays)} crossing directions")
        direction, value = delays.popitem()
        found["delay_rise" if direction > 0 else "delay_fall"] = value
    if "delay_rise" not in found or "delay_fall" not in found:
        raise BenchError("both free detectors fire on the same crossing direction")
    return found


def noise_run(corner, level):
    """Detector at balance, both inputs at the crossing level, loaded by srflop and a gate"""
    text = corner.preamble("detector noise") + "vdd vdd 0 {vdd}\nxbias vbn vbp vcm vwl vwh vdd 0 bias\n"
    text += f"vminus minus 0 {level:.5g}\nvplus plus minus dc 0 ac 1\n"
    text += "xdet plus minus sel en clr pulse fired vbn vdd 0 detector\nvsel sel 0 {vdd}\nven en 0 {vdd}\nvclr clr 0 {vdd}\n"
    text += "xsr pulse 0 out outb vdd 0 srflop\nNlp 0 pulse 0 0 nmos_lvt l=20n nfin=2\n"
    text += wire_loads(["vbn", "vbp", "vcm", "vwl", "vwh", "plus", "minus", "pulse", "fired", "out", "outb"])
    lines = [f"noise v(xdet.o3) vplus dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}", "setplot noise1",
             "wrdata noise.txt onoise_spectrum inoise_spectrum"]
    # KLU breaks .noise. The 10 Gohm shunt gives the reference its operating point at ss_cold and adds
    # under a femtoampere per root hertz of noise to any node.
    deck.simulate(corner, "fit_timing_noise", text + deck.control(lines, shunt=True, klu=False))
    data = deck.read_table(corner.folder / "noise.txt", ["onoise_spectrum", "inoise_spectrum"])
    return noise_figures(data["time"], data["onoise_spectrum"], data["inoise_spectrum"])


# ---------------------------------------------------------------- fit

def fit_timing(corner):
    """Detector noise, offset, delay and the path latencies at one corner"""
    if isinstance(corner, str):
        corner = deck.Corner(corner)
    start = time.time()

    # read the input pair from the netlist
    fins = pair_fins(corner.netlist.read_text())
    sigma = pair_offset_sigma(fins)
    log(f"detector input pair {fins[0]} and {fins[1]} fins: offset sigma {sigma * 1e3:.2f} mV")

    # pick the band as the band search does
    sawtooth, band, swing, middle = probe(corner)
    slope = 2 * swing / PERIOD
    log(f"band {band}, swing {swing * 1e3:.1f} mV, slope {slope * 1e-9:.2f} mV/ps, mid-level {middle * 1e3:.1f} mV")

    # noise at balance
    noise_v, bandwidth, densities = noise_run(corner, middle)
    log(f"detector noise {noise_v * 1e3:.3f} mV rms over {bandwidth / 1e9:.1f} GHz")

    # freeze, holds and detectors on bench ramps
    frozen = freeze_figures(corner, freeze_run(corner, swing, middle))
    log(f"FB to hold opening {frozen['edge_lag_r'] / PS:.1f} and {frozen['edge_lag_f'] / PS:.1f} ps; "
        f"sampled {frozen['sample_r'] / PS:.1f} and {frozen['sample_f'] / PS:.1f} ps after FB")
    log(f"detector {frozen['delay_rise'] / PS:.1f} ps rising and {frozen['delay_fall'] / PS:.1f} ps falling; "
        f"in place {frozen['insitu_r'] / PS:.1f} ps (R) and {frozen['insitu_f'] / PS:.1f} ps (F)")

    # replica and direct legs on the running sawtooth
    settled = settled_sawtooth(corner, sawtooth, band)
    legs = replica_figures(corner, *settled_replica(corner, sawtooth, band, settled))
    log(f"to the mux output: replica {legs['replica_rise'] / PS:.1f} ps, direct {legs['direct_rise'] / PS:.1f} ps, "
        f"crossing {legs['crossing_rise'] / PS:.1f} ps; CKI {legs['cki_lag'] / PS:.1f} ps after CLK_IN")
    log(f"running holds lag their nodes by {legs['lag_h1'] / PS:.1f} ps (1) and {legs['lag_h4'] / PS:.1f} ps (4)")

    # outbuf into the root's load
    buffer = outbuf_run(corner, settled)
    log(f"outbuf {buffer['rise'] / PS:.1f} ps rising, {buffer['fall'] / PS:.1f} ps falling")

    freeze_lag = (frozen["sample_r"] + frozen["sample_f"]) / 2
    detector_delay = (frozen["delay_rise"] + frozen["delay_fall"]) / 2
    notes = {
        "detector_density_1mhz": densities[0], "detector_density_100mhz": densities[1],
        "detector_noise_bandwidth": bandwidth, "detector_pair_fins": fins[0],
        "detector_delay_rise": frozen["delay_rise"], "detector_delay_fall": frozen["delay_fall"],
        "detector_delay_r_in_place": frozen["insitu_r"], "detector_delay_f_in_place": frozen["insitu_f"],
        "freeze_edge_lag_r": frozen["edge_lag_r"], "freeze_edge_lag_f": frozen["edge_lag_f"],
        "sample_lag_r": frozen["sample_r"], "sample_lag_f": frozen["sample_f"],
        "cki_lag": legs["cki_lag"], "cki_fall_lag": legs["cki_fall_lag"],
        "cki_rise_after_fall": legs["cki_rise_after_fall"],
        "crossing_latency_fall": legs["crossing_fall"] + buffer["fall"],
        "replica_latency_fall": legs["replica_fall"] + buffer["fall"],
        "direct_latency_fall": legs["direct_fall"] + buffer["fall"], "outbuf_rise": buffer["rise"],
        "outbuf_fall": buffer["fall"],
        "running_hold_lag_1": legs["lag_h1"], "running_hold_lag_4": legs["lag_h4"],
        "mirror_error_r": legs["mirror_r"], "mirror_error_f": legs["mirror_f"],
        "working_band": band, "working_slope": slope,
    }
    result = {"detector_noise_v": noise_v, "detector_offset_sigma": sigma, "detector_delay": detector_delay,
              "freeze_lag": freeze_lag, "crossing_latency": legs["crossing_rise"] + buffer["rise"],
              "replica_latency": legs["replica_rise"] + buffer["rise"],
              "direct_latency": legs["direct_rise"] + buffer["rise"], "notes": notes}
    log(f"fit_timing {corner.name}: {time.time() - start:.0f} s")
    return result


def predicted_residuals(fitted, fb_phase):
    """Untrimmed skew of both edges for an FB rising edge fb_phase after CLK_IN, held on falling ramps

    The plain figure is the symmetric triangle's. The full one adds the running hold's lag behind its
    node, the triangle's own mirror error at the sample's phase, and takes each edge's own latencies.
    """
    notes = fitted["notes"]
    plain = residual(notes["cki_lag"], fitted["detector_delay"], fitted["crossing_latency"],
                     fitted["replica_latency"], fitted["freeze_lag"])
    full = {}
    for edge, turn, sample, delay, crossing, replica, lag, mirror, after in (
            ("rise", notes["cki_fall_lag"], notes["sample_lag_r"], notes["detector_delay_rise"],
             fitted["crossing_latency"], fitted["replica_latency"], notes["running_hold_lag_1"],
             notes["mirror_error_r"], notes["cki_lag"]),
            ("fall", notes["cki_rise_after_fall"], notes["sample_lag_f"], notes["detector_delay_rise"],
             notes["crossing_latency_fall"], notes["replica_latency_fall"], notes["running_hold_lag_4"],
             notes["mirror_error_f"], notes["cki_fall_lag"] - PERIOD / 2)):
        phase = (fb_phase + sample - after) % PERIOD
        phases = np.array(sorted(mirror))
        error = float(np.interp(phase, phases, [mirror[key] for key in phases]))
        full[edge] = residual(turn, delay, crossing, replica, sample, lag + error)
    return plain, full


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector and path timing fit")
    parser.add_argument("--corner", help="tt, ss, ss_cold, ff, ff_cold or process:temp:vdd:rfac, outside signoff")
    parser.add_argument("--fb-ps", type=float, default=200.0,
                        help="FB rising edge after CLK_IN at the freeze, in ps, for the predicted residual")
    args = parser.parse_args(argv)
    try:
        fitted = fit_timing(deck.Corner(args.corner))
        plain, full = predicted_residuals(fitted, args.fb_ps * PS)
    except (BenchError, ValueError, OSError) as error:
        print(f"[fit_timing] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    units = {"detector_noise_v": (1e3, "mV"), "detector_offset_sigma": (1e3, "mV")}
    for name, value in fitted.items():
        if name != "notes":
            scale, unit = units.get(name, (1e12, "ps"))
            print(f"{name} = {value * scale:.3f} {unit}", flush=True)
    for name, value in fitted["notes"].items():
        if isinstance(value, dict):
            print(f"{name} = " + " ".join(f"{phase / PS:.0f}:{error / PS:+.1f}" for phase, error in value.items())
                  + " ps", flush=True)
        else:
            print(f"{name} = {value:.6g}", flush=True)
    print(f"residual_plain = {plain / PS:.2f} ps", flush=True)
    print(f"residual_rise = {full['rise'] / PS:.2f} ps", flush=True)
    print(f"residual_fall = {full['fall'] / PS:.2f} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
