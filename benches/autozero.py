#!/usr/bin/env python3
"""Offset auto-zero bench"""
import argparse
import math
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure, mismatch, run  # noqa: E402
from model.deck import PERIOD, BenchError, Session, log  # noqa: E402
from benches import supply  # noqa: E402

DETECTORS = ("r", "f")
CODE_LIMIT = 2 ** run.OFFSET_BITS - 1
# In the auto-zero both SLOPE bits read 1, so each detector fires when its running input rises
# through its held one, which a falling offset code does
FIRING_STEP = -1
# One step a cycle: the plates move within 10 ps and the detector answers within 40 ps, so a
# step that crosses has set FIRED well before the cycle ends.
WAIT_CYCLES = 1
MOVE_LIMIT = 2 * CODE_LIMIT
CLEAR_TIME = 100e-12
# The logic writes this code before AZ, so that the held levels land below the running ones and
# the walk starts where FIRED is clear: codes up to +17 were found without offsets, and a 3 sigma
# pair adds about 7. FIRED read at the freeze cannot tell the side: releasing the detector onto
# static inputs 4.7 mV on the quiet side set it at tt. From +32 the ff run stopped with "timestep
# too small" as the 32 LSB plate moved at the freeze.
START_CODE = 28
# The first FB rising edge a quarter period after a CKI rising edge, less the receiver's and
# the freeze block's delay, so that every hold freezes mid-ramp
FREEZE_DELAY = 25e-12
# Static levels are the mean over the end of each wait, which takes out what the running
# triangles couple into the held nodes
SETTLED_WINDOW = 150e-12
SLOPE_SPAN = 10e-12
# 5 ps lost ngspice's time step at ff and ff_cold
MAX_STEP = 2.5e-12
# The frozen running holds droop by several mV over the first few ns after the freeze, so the walk
# starts a few cycles later
SETTLE_CYCLES = 4
# The holds swap for this many pairs of periods before AZ, which rises just after the FB edge at
# which a swap opened hold 3: the case in which the freeze has to wait a period. The held
# differences still moved by several mV between freezes at 0.8, 1.3 and 4.3 ns at tt, because the
# presets come from the integrators with plain loads.
SWAP_PAIRS = 3
SIGMAS = 3.0
FIRED_LOW, FIRED_HIGH = 0.2, 0.8

VECTORS = (["v(fb)", "v(xcore.cki)", "v(fired_r)", "v(fired_f)", "v(xcore.frz_r)", "v(xcore.frz_f)",
            "v(xcore.frz_h1)", "v(xcore.frz_h2)", "v(xcore.frz_h3)", "v(xcore.frz_h4)",
            "v(xcore.slope_r)", "v(xcore.slope_f)"]
           + [f"v(xcore.h{k})" for k in range(1, 5)] + ["v(xcore.xdetr.o3)", "v(xcore.xdetf.o3)"])
# running input, held input and freeze signal of each detector
INPUTS = {"r": ("v(xcore.h1)", "v(xcore.h3)", "v(xcore.frz_r)"), "f": ("v(xcore.h4)", "v(xcore.h2)", "v(xcore.frz_f)")}


# ---------------------------------------------------------------- walk

def fired_bit(level, vdd):
    """FIRED read as the logic reads it; a level between the thresholds is no reading"""
    if not np.isfinite(level) or FIRED_LOW * vdd < level < FIRED_HIGH * vdd:
        raise BenchError(f"FIRED reads {level:.3f} V, neither set nor clear")
    return level >= FIRED_HIGH * vdd


def next_code(record, vdd):
    """Code of the walk's next step, or None once FIRED has flipped

    The walk starts from a clear flag and steps the way that fires until FIRED sets.
    """
    if not record:
        raise BenchError("no reading before the walk")
    if fired_bit(record[0][1], vdd):
        raise BenchError("FIRED is set before the walk's first step")
    if found_index(record, vdd) is not None:
        return None
    code = record[-1][0] + FIRING_STEP
    if abs(code) > CODE_LIMIT:
        raise BenchError(f"the walk left the code range at {code}")
    return code


def found_index(record, vdd):
    """Index of the step where FIRED flipped, or None while it has not

    A record holds (code, FIRED level, ...) after the clear and after every step.
    """
    bits = [fired_bit(entry[1], vdd) for entry in record]
    codes = [entry[0] for entry in record]
    if bits and bits[0]:
        raise BenchError("FIRED is set before the walk's first step")
    for index in range(1, len(record)):
        if abs(codes[index] - codes[index - 1]) != 1:
            raise BenchError(f"step {index} moves the code from {codes[index - 1]} to {codes[index]}")
        if bits[index]:
            if codes[index] != codes[index - 1] + FIRING_STEP:
                raise BenchError(f"FIRED set on a step to code {codes[index]} that cannot fire")
            return index
    return None


def trip_residual(before, after, threshold):
    """Offset left at the code found, from the static levels on either side of the flip

    before and after are (input difference, detector output) at the last code that did not fire
    and at the code found. The trip is where the output reaches the pulse generator's threshold,
    taken on the line between the two, and the residual is the found code's difference from it.
    """
    (d_before, o_before), (d_after, o_after) = before, after
    values = np.array([d_before, o_before, d_after, o_after, threshold], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"no static levels for the residual: {before}, {after}")
    if o_after == o_before:
        raise BenchError("the detector output did not move over the flip")
    trip = d_before + (threshold - o_before) * (d_after - d_before) / (o_after - o_before)
    return d_after - trip


def residual_ps(residual_v, slope):
    """Offset left as time at the running triangle's slope (V/s)"""
    if not np.isfinite(slope) or slope <= 0:
        raise BenchError(f"no triangle slope: {slope}")
    return residual_v / slope


def ramp_slope(t, v, level, frozen, period=PERIOD, span=SLOPE_SPAN):
    """Slope magnitude of the running input where it crosses level on the ramp opposite the freeze

    A detector fires on the ramp opposite the one held, so the crossing sits there. The ramp at
    the freeze is read over the span before it; the crossing is the last one of the other
    direction in the period before the freeze.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 10 or frozen - period < t[0]:
        raise BenchError("the record does not hold the period before the freeze")
    held_rising = np.interp(frozen, t, v) > np.interp(frozen - 2 * span, t, v)
    found = measure.crossings(t, v, level, -1 if held_rising else +1)
    found = found[(found > frozen - period) & (found < frozen)]
    if found.size == 0:
        raise BenchError(f"the running input never crosses {level * 1e3:.1f} mV in the period before the freeze")
    crossing = found[-1]
    inside = (t >= crossing - span) & (t <= crossing + span)
    if np.count_nonzero(inside) < 3:
        raise BenchError("too few points to fit the slope at the crossing")
    return abs(float(np.polyfit(t[inside], v[inside], 1)[0]))


def code_lsb(record):
    """Held level moved by one code, median over the walk's steps

    The held input, not the difference, since the frozen running input still droops a little.
    """
    steps = [abs((b[4] - a[4]) / (b[0] - a[0])) for a, b in zip(record[:-1], record[1:]) if b[0] != a[0]]
    if not steps:
        raise BenchError("the walk took no step")
    return float(np.median(steps))


# ---------------------------------------------------------------- deck

def pair_fins():
    """Fin count of the detector's input pair"""
    match = re.search(r"(?m)^Npp\s.*\bnfin=(\d+)", (ROOT / "spice" / "detector.sp").read_text())
    if not match:
        raise BenchError("no input pair Npp in the detector")
    return int(match.group(1))


def pair_sigma():
    """Threshold difference of the input pair, one standard deviation"""
    return math.sqrt(2) * mismatch.sigma(pair_fins())


def offset_copy(text, suffix, volts):
    """The detector as detector_suffix, its pair's threshold apart by volts, half on each device"""
    copy = mismatch.copy_cell(text, "detector", suffix)
    if not volts:
        return copy
    lines = []
    for line in copy.splitlines():
        for device, share in (("Npp", volts / 2), ("Npn", -volts / 2)):
            if line.startswith(device + " "):
                code, _, comment = line.partition(" $")
                line = f"{code} delvtrand={share:.6e}" + (f" ${comment}" if comment else "")
        lines.append(line)
    if sum("delvtrand" in line for line in lines) != 2:
        raise BenchError("the detector's input pair was not found for its offset")
    return "\n".join(lines) + "\n"


# Blocks that play no part in the auto-zero, left out for the run time: the core's operating point
# took 124 s with them and 9 s without at tt. Each pin that one of them touches carries, in its
# place, gate loads of the fins that touch it.
LEFT_OUT = {"xpc": "phasecomp", "xob": "outbuf", "xdiv": "div4", "xcd": "clkdet"}
# their outputs, left undriven but for TRIP2, which the correction stage reads and which rests low
LEFT_OUT_OUTPUTS = ("early", "late", "sign_r", "sign_f", "trip2", "near", "clkout", "ckl", "lost")


def subcircuits(text):
    """Ports and device lines of every subcircuit, by name"""
    cells, stack = {}, []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            stack.append(fields[1].lower())
            cells[stack[-1]] = (fields[2:], [])
        elif fields[0].lower().startswith(".ends"):
            stack.pop()
        elif stack and fields[0][0] in "NnXx":
            cells[stack[-1]][1].append(fields)
    return cells


def pin_fins(cells, cell):
    """NMOS and PMOS fins whose drain, gate or source touch each port of a cell"""
    ports, devices = cells[cell]
    fins = {port: [0, 0] for port in ports}
    for fields in devices:
        positional = [field for field in fields if "=" not in field]
        if fields[0][0] in "Nn":
            count = int(next(field for field in fields if field.startswith("nfin=")).split("=")[1])
            kind = 1 if positional[5].startswith("p") else 0
            for node in set(positional[1:4]):
                if node in fins:
                    fins[node][kind] += count
        else:
            child = positional[-1].lower()
            inner = pin_fins(cells, child)
            for node, port in zip(positional[1:-1], cells[child][0]):
                if node in fins:
                    fins[node][0] += inner[port][0]
                    fins[node][1] += inner[port][1]
    return fins


def stand_in_loads(text, cells):
    """Gate loads in place of the left-out blocks, on the core's nets that they touch"""
    loads = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in LEFT_OUT:
            cell = LEFT_OUT[fields[0]]
            for net, port in zip(fields[1:-1], cells[cell][0]):
                if net in ("vdd", "vss") or net in LEFT_OUT_OUTPUTS:
                    continue
                nmos, pmos = pin_fins(cells, cell)[port]
                if nmos:
                    loads.append(f"Nld{fields[0]}_{net}_n vss {net} vss vss nmos_lvt l=20n nfin={nmos}")
                if pmos:
                    loads.append(f"Nld{fields[0]}_{net}_p vdd {net} vdd vdd pmos_lvt l=20n nfin={pmos}")
    return loads


def core_copy(corner):
    """The core's front part, with detectors R and F on their own cells"""
    text = (ROOT / "spice" / "domsaw_core.sp").read_text()
    cells = subcircuits(corner.netlist.read_text())
    loads = stand_in_loads(text, cells)
    text = "\n".join(line for line in text.splitlines() if line.split()[:1] not in ([name] for name in LEFT_OUT))
    text = text.replace(".ends domsaw_core", "* gate loads of the left-out blocks\n" + "\n".join(loads)
                        + "\nRtrip2 trip2 vss {1k*rfac}\n.ends domsaw_core")
    for suffix in DETECTORS:
        pattern = re.compile(rf"(?m)^(xdet{suffix} .*) detector$")
        if not pattern.search(text):
            raise BenchError(f"no xdet{suffix} in the core")
        text = pattern.sub(rf"\1 detector_{suffix}", text)
    path = corner.folder / "autozero_core.sp"
    path.write_text(text)
    return path


def cells_with_offsets(corner, offsets):
    text = mismatch.read_netlist(corner.netlist)
    text += "".join(offset_copy(text, suffix, volts) for suffix, volts in zip(DETECTORS, offsets))
    path = corner.folder / "autozero_cells.spice"
    path.write_text(text)
    return path


def tracking_freeze(lines):
    """Freeze presets with holds 2 and 3 tracking, so that their swaps start from a known phase"""
    dropped = ("v(xcore.xfrz.h3b)", "v(xcore.xfrz.h2b)", "v(xcore.frz_h3)", "v(xcore.frz_h2)")
    kept = [line for line in lines.splitlines() if not line.startswith(tuple(f".ic {name}" for name in dropped))]
    kept += [".ic v(xcore.xfrz.h3b)={vdd} v(xcore.xfrz.h2b)={vdd} v(xcore.frz_h3)=0 v(xcore.frz_h2)=0"]
    return "\n".join(kept) + "\n"


def pulse_threshold(corner):
    """Input level at which the pulse generator's first inverter switches"""
    text = corner.preamble("pulse generator threshold") + "vdd vdd 0 {vdd}\nvin in 0 0\n"
    text += "xpg in p vdd 0 pulsegen\nNload 0 p 0 0 nmos_lvt l=20n nfin=2\n"
    text += deck.control([f"dc vin 0 {corner.vdd:.4g} 0.5m", "wrdata threshold.txt v(xpg.inb)"])
    deck.simulate(corner, "autozero_threshold", text)
    data = deck.read_table(corner.folder / "threshold.txt", ["v(xpg.inb)"])
    level = data["time"]
    found = measure.crossings(level, data["v(xpg.inb)"] - level, 0.0, -1)
    if found.size != 1:
        raise BenchError(f"the pulse generator's inverter switches {found.size} times")
    return float(found[0])


def settled_twins(corner, band, presets, fb_rise):
    """Presets with the twins of holds 3 and 2 at their nodes' levels at the swaps, as settled swaps leave them"""
    lines = [line for line in presets.splitlines()
             if not line.startswith(tuple(f".ic v(xcore.xh{k}.{node})" for k in (2, 3) for node in ("twin", "twout")))]
    for hold, node, edge in ((3, "v(c3)", fb_rise), (2, "v(c2)", fb_rise + PERIOD / 2)):
        at = run.PRESET_STOP - PERIOD + (edge + FREEZE_DELAY) % PERIOD
        level = deck.read_ascii_raw(corner.folder / f"integrator{band}.raw", at).get(node)
        if level is None:
            raise BenchError(f"the integrator run gave no {node}")
        lines.append(f".ic v(xcore.xh{hold}.twin)={level:.6g} v(xcore.xh{hold}.twout)={level:.6g}")
    return "\n".join(lines) + "\n"


def first_fb_rise(time_axis, c1):
    """First FB rising edge at the pin, a quarter period after a CKI rising edge less the freeze delay

    C1 peaks where CKI rises.
    """
    last = time_axis > time_axis[-1] - PERIOD
    cki_rise = float(time_axis[last][np.argmax(c1[last])]) % PERIOD
    return (cki_rise + PERIOD / 4 - FREEZE_DELAY) % PERIOD + 0.2 * PERIOD


# ---------------------------------------------------------------- run

def static_levels(data, stop, vdd):
    """FIRED, input difference, detector output and held input of each detector at the end of a wait"""
    inside = (data["time"] > stop - SETTLED_WINDOW) & (data["time"] <= stop)
    if np.count_nonzero(inside) < 5:
        raise BenchError(f"too few points before {stop * 1e9:.2f} ns")
    levels = {}
    for suffix in DETECTORS:
        running, held, _ = INPUTS[suffix]
        fired = float(data[f"v(fired_{suffix})"][inside][-1])
        difference = float(np.mean(data[running][inside] - data[held][inside]))
        output = float(np.mean(data[f"v(xcore.xdet{suffix}.o3)"][inside]))
        levels[suffix] = (fired, difference, output, float(np.mean(data[held][inside])))
    return levels


def set_code(pins, suffix, code):
    prefix = "or" if suffix == "r" else "of"
    sign, bits = run.code_bits(code, run.OFFSET_BITS)
    pins.set(**{f"{prefix}s": sign}, **{f"{prefix}{bit}": bits[bit] for bit in range(run.OFFSET_BITS)})


def autozero(corner, offsets=None):
    """Offset codes that the logic's auto-zero finds, with the offset left and the code's LSB

    offsets are the threshold differences (V) of the input pairs of detectors R and F, Npp's
    DELVTRAND less Npn's. The core runs from the servos' operating point, AZ rises a few periods
    later, and each offset code is then stepped one LSB a cycle until FIRED flips.
    """
    start = time.time()
    offsets = tuple(offsets) if offsets is not None else (0.0, 0.0)
    if len(offsets) != 2:
        raise BenchError(f"give one offset for each of R and F, got {offsets}")
    vdd = corner.vdd

    # band and settled integrators, as the loop bench picks them
    band, _ = supply.Sawtooth(corner, probe_only=True).probe()
    swing, _, nodes = run.integrator_run(corner, band)
    record = deck.read_table(corner.folder / "integrator.txt", ["v(c1)", "v(c2)", "v(vcm)"])
    fb_rise = first_fb_rise(record["time"], record["v(c1)"])
    log(f"band {band}, swing {swing * 1e3:.1f} mV; first FB rise at {fb_rise * 1e12:.0f} ps")
    presets = (run.presets(nodes) + tracking_freeze(run.freeze_presets(corner)) + run.correction_presets(corner)
               + run.detector_presets(corner, nodes))
    presets = settled_twins(corner, band, presets, fb_rise)
    az_at = fb_rise + SWAP_PAIRS * 2 * PERIOD + PERIOD / 10
    threshold = pulse_threshold(corner)

    # the core with its pairs offset, FB from a 50 ohm source, the logic's pins at rest
    cells = cells_with_offsets(corner, offsets)
    text = (f"* offset auto-zero\n.include {corner.header}\n.param wfac={corner.wfac:g}\n.include {cells}\n"
            f".include {core_copy(corner)}\n")
    text += run.SUPPLY + deck.clock_source("clk_in")
    text += (f"vfb fb_src 0 pulse(0 {{vdd}} {fb_rise - deck.EDGE / 2:.6g} {deck.EDGE:.3g} {deck.EDGE:.3g} "
             f"{PERIOD / 2 - deck.EDGE:.6g} {PERIOD:.6g})\nrvfb fb_src fb 50\n")
    text += run.core_instance()
    levels = {"tripen": 1, "clrflags": 1, **run.band_levels(band)}
    for prefix in ("or", "of"):
        sign, bits = run.code_bits(START_CODE, run.OFFSET_BITS)
        levels.update({f"{prefix}s": sign, **{f"{prefix}{bit}": bits[bit] for bit in range(run.OFFSET_BITS)}})
    # Gear integration, as the trapezoidal rule lost its time step on fb at ff_cold within 70 ps
    text += run.control_sources(levels, vdd) + presets + deck.option_line(shunt=True, options=("method=gear",)) + ".end\n"
    freeze_f = az_at + 2.4 * PERIOD
    walk_from = freeze_f + SETTLE_CYCLES * PERIOD
    stop = walk_from + (MOVE_LIMIT + 2) * WAIT_CYCLES * PERIOD + 2 * CLEAR_TIME
    session = Session(corner, "autozero", text, VECTORS, stop, MAX_STEP)
    try:
        result = walk(corner, session, levels, az_at, walk_from, threshold)
    finally:
        session.close()
    result.update(band=band, offsets=offsets, seconds=time.time() - start)
    return result


def walk(corner, session, levels, az_at, walk_from, threshold):
    vdd = corner.vdd
    pins = run.Pins(session, vdd, levels)

    # running holds' mean over the last periods before AZ
    session.run_until(az_at)
    data = session.data()
    moved = []
    for running in ("v(xcore.h1)", "v(xcore.h4)"):
        means = measure.cycle_means(data["time"], data[running], PERIOD, az_at - 2 * PERIOD, 2)
        moved.append(float(abs(means[1] - means[0])))
    log(f"before AZ the running holds' means moved {moved[0] * 1e3:.2f} mV (1) and {moved[1] * 1e3:.2f} mV (4) "
        f"in a period")

    # AZ up and the flags released while the detectors are still held, then both freezes
    pins.set(az=1, clrflags=0)
    session.run_until(walk_from)
    data = session.data()
    frozen = {}
    for suffix in DETECTORS:
        signal = INPUTS[suffix][2]
        rises = measure.crossings(data["time"], data[signal], vdd / 2, +1)
        if rises.size != 1:
            raise BenchError(f"FRZ_{suffix.upper()} rose {rises.size} times after AZ")
        frozen[suffix] = float(rises[0])
        slope = float(data[f"v(xcore.slope_{suffix})"][-1])
        if slope < vdd / 2:
            raise BenchError(f"SLOPE_{suffix.upper()} reads {slope:.3f} V where the auto-zero sets it")
    holds = {}
    for suffix, hold in (("r", "h1"), ("r", "h3"), ("f", "h4"), ("f", "h2")):
        rises = measure.crossings(data["time"], data[f"v(xcore.frz_{hold})"], vdd / 2, +1)
        if rises.size == 0 or abs(rises[-1] - frozen[suffix]) > PERIOD / 10:
            raise BenchError(f"hold {hold[1]} did not freeze with FRZ_{suffix.upper()}")
        holds[hold] = float(rises[-1])
    skew = max(abs(holds["h1"] - holds["h3"]), abs(holds["h4"] - holds["h2"]))
    log(f"frozen at {frozen['r'] * 1e9:.3f} ns (R) and {frozen['f'] * 1e9:.3f} ns (F), the two holds of a "
        f"detector {skew * 1e12:.2f} ps apart at most")
    static = static_levels(data, session.time, vdd)
    for suffix in DETECTORS:
        fired, difference, output, _ = static[suffix]
        log(f"{suffix.upper()} after the freeze at code {START_CODE}: FIRED {int(fired_bit(fired, vdd))}, "
            f"difference {difference * 1e3:+.2f} mV, output {output:.3f} V")

    # running slope where the crossing sits
    slopes = {}
    for suffix in DETECTORS:
        running, _, _ = INPUTS[suffix]
        level = float(np.interp(frozen[suffix] + PERIOD / 2, data["time"], data[running]))
        slopes[suffix] = ramp_slope(data["time"], data[running], level, frozen[suffix])

    # clear the flags, then one step a cycle until each flag has flipped
    pins.set(clrflags=1)
    session.run_until(session.time + CLEAR_TIME)
    pins.set(clrflags=0)
    session.run_until(session.time + CLEAR_TIME)
    static = static_levels(session.data(), session.time, vdd)
    records = {suffix: [(START_CODE, *static[suffix])] for suffix in DETECTORS}
    for _ in range(MOVE_LIMIT):
        wanted = {suffix: next_code(records[suffix], vdd) for suffix in DETECTORS}
        if all(code is None for code in wanted.values()):
            break
        for suffix, code in wanted.items():
            if code is not None:
                set_code(pins, suffix, code)
        session.run_until(session.time + WAIT_CYCLES * PERIOD)
        static = static_levels(session.data(), session.time, vdd)
        for suffix, code in wanted.items():
            if code is not None:
                records[suffix].append((code, *static[suffix]))
        log("step " + ", ".join(f"{suffix.upper()} code {records[suffix][-1][0]:+d} FIRED "
                                f"{int(fired_bit(records[suffix][-1][1], vdd))} "
                                f"{records[suffix][-1][2] * 1e3:+.2f} mV" for suffix in DETECTORS))
    else:
        raise BenchError(f"no flip within {MOVE_LIMIT} steps")

    # codes, offsets left and LSB
    result = {"threshold": threshold, "records": records, "freeze_skew": skew, "midlevel_step": max(moved)}
    for suffix in DETECTORS:
        record = records[suffix]
        index = found_index(record, vdd)
        left = trip_residual(record[index - 1][2:4], record[index][2:4], threshold)
        result[suffix] = {"code": record[index][0], "residual_v": left, "slope": slopes[suffix],
                          "residual_s": residual_ps(left, slopes[suffix]), "lsb_v": code_lsb(record),
                          "steps": len(record) - 1}
    return result


def print_result(result, tag=""):
    for suffix in DETECTORS:
        found = result[suffix]
        log(f"{suffix.upper()}{tag}: code {found['code']:+d} after {found['steps']} steps, slope "
            f"{found['slope'] * 1e-9:.3f} mV/ps, LSB {found['lsb_v'] * 1e3:.3f} mV, offset left "
            f"{found['residual_v'] * 1e3:+.2f} mV, {found['residual_s'] * 1e12:+.2f} ps")
    for suffix in DETECTORS:
        print(f"offset_code_{suffix}{tag} = {result[suffix]['code']}", flush=True)

    # offsets left as magnitudes, since a signed figure could pass a limit by its sign
    for suffix in DETECTORS:
        deck.print_figure(f"residual_{suffix}{tag}_mv", abs(result[suffix]["residual_v"]) * 1e3)
    for suffix in DETECTORS:
        deck.print_figure(f"residual_{suffix}{tag}_ps", abs(result[suffix]["residual_s"]) * 1e12)
    deck.print_figure(f"offset_lsb{tag}_mv", np.mean([result[suffix]["lsb_v"] for suffix in DETECTORS]) * 1e3, 3)
    for suffix, volts in zip(DETECTORS, result["offsets"]):
        deck.print_figure(f"applied_offset_{suffix}{tag}_mv", volts * 1e3)
    deck.print_figure(f"freeze_skew{tag}_ps", result["freeze_skew"] * 1e12)
    deck.print_figure(f"midlevel_step{tag}_mv", result["midlevel_step"] * 1e3)
    deck.print_figure(f"autozero{tag}_s", result["seconds"], 0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset auto-zero bench")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ss_cold, ff, ff_cold)")
    parser.add_argument("--plain-only", action="store_true", help="only the run without offsets")
    args = parser.parse_args(argv)
    try:
        corner = deck.Corner(args.corner)
        log(f"corner {corner.name}, vdd {corner.vdd}, wfac {corner.wfac:g}")

        # detector pairs offset by 3 sigma, R one way and F the other
        if not args.plain_only:
            sigma = pair_sigma()
            offsets = (SIGMAS * sigma, -SIGMAS * sigma)
            log(f"{pair_fins()}-fin pair: sigma {sigma * 1e3:.3f} mV of threshold difference")
            print_result(autozero(corner, offsets))

        # no offsets
        print_result(autozero(corner), "_plain")
    except (BenchError, ValueError, OSError) as error:
        print(f"[autozero] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
