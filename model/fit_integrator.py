#!/usr/bin/env python3
"""Integrator, servo, hold and trim fit"""
import argparse
import contextlib
import pathlib
import re
import resource
import sys
import time

import numpy as np
from scipy import integrate

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure  # noqa: E402
from model.deck import PERIOD, BenchError, log  # noqa: E402
from model.params import BANDS  # noqa: E402
from benches import hold as hold_bench, integrator as integrator_bench, supply  # noqa: E402
from model import run as loop_bench  # noqa: E402

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
SHAPE_SAMPLES = 256
DUTIES = (0.45, 0.50, 0.55)

# receivers
# From its operating point the corrector brings CKI within 0.1 % of 50 % in about 20 periods at tt
# and 26 at ss_cold, and at ss its duty still moved by 2e-4 a period at 36. The last periods' drift
# bounds the resolution of the duty errors.
RECEIVER_PERIODS = 44
RECEIVER_WINDOW = 6
DUTY_SETTLED = 5e-4
# A corrector that settles slowly gets the run again at twice and four times the length
RECEIVER_LENGTHS = (1, 2, 4)

# band sweep
# Four bands are measured and the departure from band_gain is interpolated between them, since the
# widest triangles clip at the fast corners. The swings of a sweep are read 5 periods after the
# servos' operating point, where the mid-levels still sit up to 13 mV off and the swing reads up to
# 2 % high (tt), so they are scaled to the settled swing of the working band.
SWEEP_GROUPS = ((0, 4), (2, 7))
SWEEP_PERIODS = 5
SWING_PERIODS = 2

# step run: the kicked integrator against its unkicked twin, so the start from the servos'
# operating point cancels and the kick need not wait for it. Measured against its own settled
# level, as the integrator bench does, the overshoot reads about 9 points lower at tt, since the
# response has a slow tail that is still 0.2 mV off 17 periods after the kick.
KICK_PERIOD = 3
OBSERVE_PERIODS = 12
SHAPE_PERIODS = 2
KICK_CAP = integrator_bench.KICK_CAP
STEP_VECTORS = ["v(clk_in)", "v(cki)", "v(c1)", "v(c3)", "v(vcm)"]
FIT_RESIDUAL = 0.1

# static integrator: nodes tied to the mid-level through a resistor far below their impedance up to 1 GHz
TIE = 10.0
NOISE_SWEEP = (1e3, 1e10)
WHITE_BAND = (1e6, 1e9)
SPECTRUM_THINNING = 5
CAP_BAND = (1e8, 1e9)
PEAK_BAND = (3e8, 1e10)
CAP_FLATNESS = 0.05

# holds
HOLD_SWEEP = (1e3, 1e13)
HOLD_TIE = "1g"
TAIL_SHARE = 0.01
LEAK_TRANSIENT = "tran 1p 2p 0 1p"
KTC_RANGE = (0.5, 2.0)

# trims: (time in periods, latency code, offset code), signs changed through zero as the calibration does
TRIM_CODE = 16
TRIM_WRITES = [(0, TRIM_CODE, 0), (2.2, 0, 0), (2.5, -TRIM_CODE, 0), (2.8, 0, 0), (3.1, 0, TRIM_CODE),
               (3.4, 0, 0), (3.7, 0, -TRIM_CODE)]
TRIM_STOP = 4.0 * PERIOD
LSB_SPREAD = 0.3

CPU_LEDGER = []


@contextlib.contextmanager
def ngspice_time(name):
    """Log the ngspice CPU time of the runs inside the block and keep it in the ledger"""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = usage.ru_utime + usage.ru_stime
    yield
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime - start
    CPU_LEDGER.append((name, seconds))
    log(f"{name}: {seconds:.1f} s of ngspice CPU")


# ---------------------------------------------------------------- measurements

def clock_lag(t, clock_in, clock, vdd):
    """Mean delay from each rising input edge to the next rising clock edge"""
    inputs = measure.edge_times(t, clock_in, vdd, +1)
    outputs = measure.edge_times(t, clock, vdd, +1)
    lags = []
    for edge in inputs:
        later = outputs[outputs > edge]
        if later.size:
            lags.append(later[0] - edge)
    if len(lags) < 2:
        raise BenchError("too few clock edges for a lag")
    lags = np.array(lags)
    if np.ptp(lags) > 1e-12:
        raise BenchError(f"the lag moves by {np.ptp(lags) * 1e12:.2f} ps over the window")
    return float(np.mean(lags))


class DutyMoving(BenchError):
    """CKI's duty differs between the halves of its window"""


def duty_error(t, clock, vdd, start, stop):
    """Duty minus one half over whole periods, which must not move between the window's halves"""
    middle = (start + stop) / 2
    first = measure.duty(t, clock, vdd, start, middle)
    second = measure.duty(t, clock, vdd, middle, stop)
    if abs(second - first) > DUTY_SETTLED:
        raise DutyMoving(f"duty still moving: {first:.4f} then {second:.4f}")
    return float(measure.duty(t, clock, vdd, start, stop) - 0.5)


def triangle_swing(t, v, peaks_at, troughs_at, reach):
    """Swing of a triangle from its extremes near the given times, free of a linear drift

    Each extreme is taken within reach of its time. Rises and falls are counted in equal numbers,
    so a steady drift of the mid-level cancels.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    marks = sorted([(moment, +1) for moment in peaks_at] + [(moment, -1) for moment in troughs_at])
    marks = [(moment, kind) for moment, kind in marks if moment - reach >= t[0] and moment + reach <= t[-1]]
    extremes = []
    for moment, kind in marks:
        near = np.flatnonzero((t >= moment - reach) & (t <= moment + reach))
        if near.size < 3:
            raise BenchError(f"too few samples near {moment:.4g}")
        found = near[np.argmax(v[near]) if kind > 0 else np.argmin(v[near])]
        if found in (near[0], near[-1]):
            raise BenchError(f"no {'peak' if kind > 0 else 'trough'} within reach of {moment:.4g}")
        extremes.append((kind, float(v[found])))
    if any(a[0] == b[0] for a, b in zip(extremes[:-1], extremes[1:])):
        raise BenchError("peaks and troughs do not alternate")
    steps = [abs(b[1] - a[1]) for a, b in zip(extremes[:-1], extremes[1:])]
    steps = steps[len(steps) % 2:]
    if len(steps) < 2:
        raise BenchError("the window holds no whole rise and fall")
    return float(np.mean(steps))


def band_fit(bands, swings):
    """Swing of every band from the measured ones, and each measured band's departure from band_gain

    The departure is the swing over band_gain, relative to band 0's, and is interpolated in log gain
    for the bands not measured.
    """
    if len(bands) != len(swings) or 0 not in bands or len(set(bands)) != len(bands):
        raise BenchError("the band fit needs band 0 and one swing for each band")
    order = np.argsort([deck.band_gain(band) for band in bands])
    gains = np.array([deck.band_gain(bands[k]) for k in order])
    ratios = np.array([float(swings[k]) for k in order]) / gains
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise BenchError(f"bad band swings {swings}")
    unit = ratios[gains == 1.0][0]
    departures = {int(bands[k]): float(ratio / unit - 1) for k, ratio in zip(order, ratios)}
    full = tuple(float(np.interp(np.log(deck.band_gain(band)), np.log(gains), ratios) * deck.band_gain(band))
                 for band in range(BANDS))
    return full, departures


def crossing_slopes(t, v, level, reach=20e-12):
    """Mean slope magnitude of the rising and of the falling crossings of a level, from local line fits"""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    slopes = {}
    for direction in (+1, -1):
        found = []
        for moment in measure.crossings(t, v, level, direction):
            near = (t > moment - reach) & (t < moment + reach)
            if np.count_nonzero(near) >= 3 and moment - reach >= t[0] and moment + reach <= t[-1]:
                found.append(np.polyfit(t[near], v[near], 1)[0] * direction)
        if not found or min(found) <= 0:
            raise BenchError(f"no clean {'rising' if direction > 0 else 'falling'} crossing of {level:.4f} V")
        slopes[direction] = float(np.mean(found))
    return slopes


def period_shape(t, v, starts, samples=SHAPE_SAMPLES):
    """Mean profile over the periods between successive starts, mid-level (time mean) at 0, over its swing"""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size < 2 or starts[0] < t[0] or starts[-1] > t[-1]:
        raise BenchError("no whole period for a shape")
    profiles = []
    for begin, end in zip(starts[:-1], starts[1:]):
        grid = begin + (end - begin) * np.arange(samples) / samples
        profiles.append(np.interp(grid, t, v))
    profile = np.mean(profiles, axis=0)
    profile = profile - np.mean(profile)
    swing = float(np.ptp(profile))
    if not swing > 0:
        raise BenchError("the triangle does not move")
    return profile / swing, swing


def damped_response(times, errors, period=PERIOD):
    """Envelope time constant and ring frequency of exp(-t/tau) (a cos wt + b sin wt) through the errors

    A grid search over tau and w with a and b by least squares, refined twice around the best
    point, so no start value is needed and a plain exponential (w = 0) is found as well.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 5 or times.size != errors.size or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(times)):
        raise BenchError("too few or bad points for a step response")
    if np.max(np.abs(errors)) == 0:
        raise BenchError("the step response is flat")
    spacing = float(np.min(np.diff(times)))
    taus = np.geomspace(0.1 * period, 100 * period, 160)
    omegas = np.linspace(0, np.pi / spacing, 121)

    def search(taus, omegas):
        best = None
        for tau in taus:
            envelope = np.exp(-times / tau)
            for omega in omegas:
                basis = np.column_stack([envelope * np.cos(omega * times), envelope * np.sin(omega * times)])
                weights, _, _, _ = np.linalg.lstsq(basis, errors, rcond=None)
                residual = float(np.sum((basis @ weights - errors) ** 2))
                if best is None or residual < best[0]:
                    best = (residual, tau, omega, weights)
        return best

    best = search(taus, omegas)
    for _ in range(2):
        _, tau, omega, _ = best
        ratio = taus[1] / taus[0]
        step = omegas[1] - omegas[0]
        taus = np.geomspace(tau / ratio, tau * ratio, 21)
        omegas = np.linspace(max(0.0, omega - step), omega + step, 21)
        best = search(taus, omegas)
    residual, tau, omega, weights = best
    rms = np.sqrt(residual / times.size) / np.max(np.abs(errors))
    return float(tau), float(omega), float(rms)


def integrate_density(frequency, density):
    """Integral of a one-sided power density over its frequency points, trapezoid rule"""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise BenchError("a spectrum needs matching frequency and density points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError("bad spectrum")
    return float(integrate.trapezoid(density, frequency))


def white_and_flicker(frequency, density, band=WHITE_BAND):
    """White level and flicker corner of W + A/f fitted over a band, by relative least squares"""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4 or np.any(density[inside] <= 0) or not np.all(np.isfinite(density[inside])):
        raise BenchError("too few good points for a noise floor")
    f, s = frequency[inside], density[inside]
    rows = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), _, _, _ = np.linalg.lstsq(rows, np.ones_like(s), rcond=None)
    if not white > 0:
        raise BenchError("the spectrum has no white floor in the band")
    misfit = float(np.max(np.abs((white + flicker / f) / s - 1)))
    return float(white), float(max(flicker, 0.0) / white), misfit


def capacitance(frequency, susceptance, band=CAP_BAND, flatness=CAP_FLATNESS):
    """Capacitance from the imaginary part of a node's admittance, which must be flat over the band"""
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise BenchError("no admittance points in the band")
    values = susceptance[inside] / (2 * np.pi * frequency[inside])
    if not np.all(values > 0):
        raise BenchError("the node does not look capacitive")
    middle = float(np.median(values))
    if np.ptp(values) > flatness * middle:
        raise BenchError(f"capacitance moves from {np.min(values) * 1e15:.2f} to {np.max(values) * 1e15:.2f} fF over the band")
    return middle


def peak_capacitance(frequency, susceptance, band=PEAK_BAND):
    """Largest apparent capacitance over a band, where an integral servo's inductive part lies below
    and an RC load's roll-off above, both of which pull the reading down"""
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise BenchError("no admittance points in the band")
    values = susceptance[inside] / (2 * np.pi * frequency[inside])
    peak = int(np.argmax(values))
    if peak in (0, values.size - 1) or not values[peak] > 0:
        raise BenchError("the apparent capacitance has no peak inside the band")
    return float(values[peak])


def trim_steps(levels, slope):
    """Held-level change per code of each write, signed so that a code's own direction is positive

    levels are ((latency, offset), level) in write order, and each write changes one code. A positive
    latency code raises the level after a falling ramp (slope 1) and lowers it after a rising one,
    and a positive offset code raises it.
    """
    direction = 1 if slope else -1
    steps = {"latency": [], "offset": []}
    for (before, first), (after, second) in zip(levels[:-1], levels[1:]):
        latency = after[0] - before[0]
        offset = after[1] - before[1]
        if bool(latency) == bool(offset):
            raise BenchError(f"a write from {before} to {after} must change exactly one code")
        if latency:
            steps["latency"].append(direction * (second - first) / latency)
        else:
            steps["offset"].append((second - first) / offset)
    if not steps["latency"] or not steps["offset"]:
        raise BenchError("the writes do not move both codes")
    return steps


def common_lsb(values, spread=LSB_SPREAD):
    """Mean step of several measured steps, which must all be positive and agree within the spread"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"trim steps missing or of the wrong sign: {values}")
    mean = float(np.mean(values))
    if np.max(np.abs(values / mean - 1)) > spread:
        raise BenchError(f"trim steps disagree: {values}")
    return mean


def worst_leak(currents):
    """Largest leakage magnitude of a dict of signed currents"""
    values = list(currents.values())
    if not values or not np.all(np.isfinite(values)):
        raise BenchError(f"bad leakage currents {currents}")
    return float(max(abs(value) for value in values))


# ---------------------------------------------------------------- runs

def receiver_tag(duty):
    return "" if duty == 0.5 else f"{int(round(duty * 100))}"


def reference_point(corner):
    """Node voltages of the reference at its operating point"""
    # Every run of the fit carries the prefix fitint_, since the other fit parts share the corner's folder.
    text = corner.preamble("reference operating point") + "vdd vdd 0 {vdd}\nxbias vbn vbp vcm vwl vwh vdd 0 bias\n"
    text += supply.wire_loads(supply.BIAS_NETS)
    with ngspice_time("reference operating point"):
        values = supply.node_values(deck.simulate(corner, "fitint_reference", text + deck.control(["op", "print all"])))
    missing = [net for net in supply.BIAS_NETS if net not in values]
    if missing:
        raise BenchError(f"the reference's operating point lacks {missing}")
    return values


def receiver_run(corner):
    """CKI's duty error at each input duty, its lag, and the settled receiver at 50 % as .ic lines"""
    return deck.until_settled(lambda length: receiver_attempt(corner, RECEIVER_PERIODS * length), RECEIVER_LENGTHS,
                              DutyMoving)


def receiver_attempt(corner, periods):
    """One run of the receivers over a number of periods"""
    text = corner.preamble("receivers at three input duties") + "vdd vdd 0 {vdd}\n"
    nets = []
    for duty in DUTIES:
        tag = receiver_tag(duty)
        text += deck.clock_source(f"clk_in{tag}", duty=duty, name=f"vclk{tag}")
        text += (f"xinclk{tag} clk_in{tag} ckp{tag} ckn{tag} vdd 0 inbuf\ncckn{tag} ckn{tag} 0 1.5f\n"
                 f"xdcc{tag} ckp{tag} cki{tag} ckib{tag} vdd 0 dcc\n"
                 f"ccki{tag} cki{tag} 0 4f\ncckib{tag} ckib{tag} 0 4f\n")
        nets += [f"{net}{tag}" for net in ("clk_in", "ckp", "ckn", "cki", "ckib")]
    text += supply.wire_loads(nets)
    stop = periods * PERIOD
    start = stop - RECEIVER_WINDOW * PERIOD
    vectors = ["v(clk_in)"] + [f"v(cki{receiver_tag(duty)})" for duty in DUTIES]
    text += deck.control(["set filetype=ascii", f"tran 1p {stop:.6g} {start:.6g} 2.5p", "write fitint_receivers.raw",
                          "wrdata fitint_receivers.txt " + " ".join(vectors)])
    with ngspice_time("receivers"):
        deck.simulate(corner, "fitint_receivers", text)
    data = deck.read_table(corner.folder / "fitint_receivers.txt", vectors)
    t = data["time"]

    # measure duty and lag
    errors = {duty: duty_error(t, data[f"v(cki{receiver_tag(duty)})"], corner.vdd, t[0], t[-1]) for duty in DUTIES}
    lag = clock_lag(t, data["v(clk_in)"], data["v(cki)"], corner.vdd)
    rising = measure.edge_times(t, data["v(cki)"], corner.vdd, +1)
    phase = float(rising[-1] % PERIOD)

    # keep the 50 % receiver's state
    state = deck.corrector_state(corner.folder / "fitint_receivers.raw", stop)
    return errors, lag, phase, state


def servo_values(corner, band):
    """Node voltages of both integrators, their holds and the reference at the servos' operating point"""
    with ngspice_time(f"servo operating point, band {band}"):
        values = supply.servo_presets(corner, band)
    return {key: value for key, value in values.items()
            if key.startswith(("xinta.", "xintb.", "xbias.", "xh")) or key in supply.BIAS_NETS + supply.SAWTOOTH_NETS}


INTEGRATOR_B = ("xintb.", "xh3.", "xh4.", "c3", "c4", "h3", "h4")


def integrator_parts(pins_b):
    """Receiver, corrector, both integrators and their tracking holds, integrator B on its own band pins"""
    return ("xbias vbn vbp vcm vwl vwh vdd 0 bias\nxinclk clk_in ckp ckn vdd 0 inbuf\ncckn ckn 0 1.5f\n"
            "xdcc ckp cki ckib vdd 0 dcc\n"
            "xinta cki ckib b0 b1 b2 rstint vbn vbp vcm c1 c2 vdd 0 integrator\n"
            f"xintb cki ckib {pins_b}0 {pins_b}1 {pins_b}2 rstint vbn vbp vcm c3 c4 vdd 0 integrator\n"
            + "".join(f"xh{k} c{k} h{k} 0 0 {loop_bench.RUNNING_PLATES} vbn vdd 0 hold\n"
                      f"cin_h{k} h{k} 0 {supply.DETECTOR_INPUT}\n" for k in range(1, 5)))


def integrator_deck(corner, title, name, presets, band, stop, vectors, kick=None):
    """Both integrators at one band from a 50 ohm clock

    A kick steps C3 through a small capacitor, and C1 carries the same capacitor to ground.
    """
    text = corner.preamble(title) + "vdd vdd 0 {vdd}\nvrst rstint 0 0\n" + deck.clock_source("clk_in")
    text += integrator_parts("b") + supply.band_pins(band)
    text += supply.wire_loads(["clk_in"] + supply.RECEIVER_NETS + supply.BIAS_NETS + supply.SAWTOOTH_NETS)
    if kick is not None:
        text += f"vkick kick 0 pwl(0 0 {kick:.6g} 0 {kick + deck.EDGE:.6g} {{vdd}})\nckick kick c3 {KICK_CAP}\n"
        text += f"ctwin c1 0 {KICK_CAP}\n"
    text += presets
    # The 10 Gohm shunt of the whole-core decks gives the operating point at ff_cold.
    text += deck.control([f"tran 1p {stop:.6g} 0 1.9p", f"wrdata {name}.txt " + " ".join(vectors)], shunt=True)
    with ngspice_time(name):
        deck.simulate(corner, name, text)
    return deck.read_table(corner.folder / f"{name}.txt", vectors)


def group_presets(receiver, values_a, values_b, group):
    """.ic lines of one sweep group: integrator A and its holds at one band, B at another"""
    chosen = dict(values_a)
    chosen.update({key: value for key, value in values_b.items() if key.startswith(INTEGRATOR_B)})
    lines = [line.replace(".ic v(", f".ic v({group}.", 1) for line in receiver.splitlines() if line.startswith(".ic v(")]
    lines += [line.replace(".ic v(", f".ic v({group}.", 1) for line in supply.preset_lines(chosen).splitlines()]
    return "\n".join(lines) + "\n"


def band_sweep(corner, receiver):
    """Swing of C1 at the sweep's bands, each integrator of two copies of the front end at its own band

    Every integrator starts from its servos' operating point at its band, so each triangle is read
    centred. A band change within one run moved the mid-levels by up to 100 mV in four periods
    at tt and clipped the widest triangles.
    """
    text = corner.preamble("sweep of the bands") + "vdd vdd 0 {vdd}\n"
    text += ".subckt sweep_group b0 b1 b2 bb0 bb1 bb2 vdd\nvrst rstint 0 0\n" + deck.clock_source("clk_in")
    text += integrator_parts("bb")
    text += supply.wire_loads(["clk_in"] + supply.RECEIVER_NETS + supply.BIAS_NETS + supply.SAWTOOTH_NETS)
    text += ".ends\n"
    nodes, vectors = {}, []
    for index, (band_a, band_b) in enumerate(SWEEP_GROUPS):
        group = f"xg{index}"
        values = {band: servo_values(corner, band) for band in (band_a, band_b)}
        text += f"{group} {group}b0 {group}b1 {group}b2 {group}bb0 {group}bb1 {group}bb2 vdd sweep_group\n"
        for pins, band in (("b", band_a), ("bb", band_b)):
            text += "".join(f"v{group}{pins}{bit} {group}{pins}{bit} 0 {'{vdd}' if (band >> bit) & 1 else 0}\n"
                            for bit in range(3))
        text += group_presets(receiver, values[band_a], values[band_b], group)
        nodes[band_a] = (group, "c1")
        nodes[band_b] = (group, "c3")
        vectors += [f"v({group}.cki)", f"v({group}.c1)", f"v({group}.c3)", f"v({group}.vcm)"]
    stop = SWEEP_PERIODS * PERIOD
    text += deck.control([f"tran 1p {stop:.6g} 0 1.9p", "wrdata fitint_sweep.txt " + " ".join(vectors)], shunt=True)
    with ngspice_time("sweep"):
        deck.simulate(corner, "fitint_sweep", text)
    data = deck.read_table(corner.folder / "fitint_sweep.txt", vectors)

    # read drift-free swings over the last periods
    t = data["time"]
    reach = PERIOD / 4
    start = stop - SWING_PERIODS * PERIOD
    chosen = t >= start
    swings = {}
    for band in sorted(nodes):
        group, net = nodes[band]
        clock = data[f"v({group}.cki)"]
        rising = measure.edge_times(t, clock, corner.vdd, +1)
        falling = measure.edge_times(t, clock, corner.vdd, -1)
        inside = lambda edges: edges[(edges >= start + reach) & (edges <= stop - reach)]
        node = data[f"v({group}.{net})"]
        swing = triangle_swing(t, node, inside(rising), inside(falling), reach)
        middle = float(np.mean(node[chosen] - data[f"v({group}.vcm)"][chosen]))
        log(f"band {band}: swing {swing * 1e3:.1f} mV, mid-level {middle * 1e3:+.1f} mV from vcm, "
            f"{np.min(node[chosen]) * 1e3:.0f} to {np.max(node[chosen]) * 1e3:.0f} mV")
        swings[band] = swing
    return swings


def step_run(corner, receiver, phase, band):
    """Kick of C3 against its twin C1: servo response, C1's settled shape, CKI's lag and the ramp slopes"""
    kick = integrator_bench.kick_time(KICK_PERIOD, phase)
    stop = (KICK_PERIOD + 2 + OBSERVE_PERIODS) * PERIOD
    presets = receiver + supply.preset_lines(servo_values(corner, band))
    data = integrator_deck(corner, f"servo step at band {band}", "fitint_step", presets, band, stop, STEP_VECTORS, kick)
    t = data["time"]
    rising = measure.edge_times(t, data["v(cki)"], corner.vdd, +1)
    if rising.size < OBSERVE_PERIODS:
        raise BenchError("CKI does not toggle in the step run")

    # fit the servo response
    difference = data["v(c3)"] - data["v(c1)"]
    size = integrator_bench.jump(t, difference, kick, deck.EDGE)
    after = rising[rising > kick]
    errors = integrator_bench.period_means(t, difference, after)
    moments = (after[:-1] + after[1:]) / 2 - kick
    overshoot, settle = integrator_bench.step_response(errors, size)
    tau, omega, misfit = damped_response(moments, errors)
    if misfit > FIT_RESIDUAL:
        raise BenchError(f"the servo response fits a damped ring only to {misfit * 100:.0f} % of its size")
    log(f"step {size * 1e3:+.2f} mV: overshoot {overshoot:.1f} %, settles in {settle} periods, "
        f"tau {tau * 1e12:.0f} ps, ring {omega / (2 * np.pi) * 1e-6:.0f} MHz, misfit {misfit * 100:.1f} %")

    # take C1's settled shape
    starts = rising[-SHAPE_PERIODS - 1:]
    shape, swing = period_shape(t, data["v(c1)"], starts)
    means = integrator_bench.period_means(t, data["v(c1)"], starts)
    chosen = (t >= starts[0]) & (t <= starts[-1])
    offset = float(np.mean(means) - np.mean(data["v(vcm)"][chosen]))
    log(f"C1 at band {band}: swing {swing * 1e3:.1f} mV, mid-level {offset * 1e3:+.2f} mV from vcm, "
        f"moving {np.ptp(means) * 1e3:.2f} mV over the last periods")

    # measure the mid-level slopes
    slope = crossing_slopes(t[chosen], data["v(c1)"][chosen], float(np.mean(means)))

    # read the lag once the corrector carries its load
    late = t >= after[0]
    lag = clock_lag(t[late], data["v(clk_in)"][late], data["v(cki)"][late], corner.vdd)
    return {"tau": tau, "omega": omega, "overshoot": overshoot / 100, "settle": settle, "shape": shape,
            "swing": swing, "offset": offset, "slope": slope, "lag": lag, "step": size}


# .noise needs an input source with an AC value, and one that touches nothing keeps the AC runs clean
PROBE_SOURCE = "vprobe probe 0 dc 0 ac 1\nrprobe probe 0 1k noisy=0\n"
STATES = {"high": ("{vdd}", "0"), "low": ("0", "{vdd}")}


def static_integrator(corner, band, vcm):
    """Current noise and capacitance of integrator A's node C1 with CKI held high and held low

    Both nodes of each copy are tied through a noiseless resistor to a source at vcm, so the
    voltage over the resistor gives the node's short-circuit current. The sum of both nodes' currents
    is read as well: with one node on the source and the other on the sink, noise common to the two
    mirrors cancels in it, as it does over a period of the steered triangle.
    """
    text = corner.preamble(f"static integrator at band {band}") + "vdd vdd 0 {vdd}\n"
    text += "xbias vbn vbp vcm vwl vwh vdd 0 bias\nvrst rst 0 0\n" + supply.band_pins(band)
    nets = list(supply.BIAS_NETS)
    for state, (true, inverse) in STATES.items():
        text += f"vcki_{state} cki_{state} 0 {true}\nvckib_{state} ckib_{state} 0 {inverse}\n"
        text += f"xint_{state} cki_{state} ckib_{state} b0 b1 b2 rst vbn vbp vcm ca_{state} cb_{state} vdd 0 integrator\n"
        for node in ("ca", "cb"):
            net = f"{node}_{state}"
            text += (f"rtie_{net} {net} tie_{net} {TIE:g} noisy=0\nvtie_{net} tie_{net} 0 {vcm:.6g}\n"
                     f"xh_{net} {net} h_{net} 0 0 {loop_bench.RUNNING_PLATES} vbn vdd 0 hold\n"
                     f"cin_{net} h_{net} 0 {supply.DETECTOR_INPUT}\n")
            nets += [net, f"h_{net}"]
        text += f"iac_{state} 0 ca_{state} dc 0 ac 1\n"
        text += (f"esum_{state} sum_{state} 0 vol='v(ca_{state},tie_ca_{state})+v(cb_{state},tie_cb_{state})'\n"
                 f"rsum_{state} sum_{state} 0 1meg noisy=0\n")
    text += PROBE_SOURCE + supply.wire_loads(nets)
    lines = ["op", "print i(vtie_ca_high) i(vtie_ca_low)"]
    plot = 1
    for state in STATES:
        for output, tag in ((f"v(ca_{state},tie_ca_{state})", state), (f"v(sum_{state})", f"sum_{state}")):
            lines += [f"noise {output} vprobe dec 20 {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}",
                      f"setplot noise{plot}", f"wrdata fitint_noise_{tag}.txt onoise_spectrum"]
            plot += 2
    lines += [f"ac dec 20 {PEAK_BAND[0] / 10:g} {PEAK_BAND[1] * 10:g}", "let y_high = imag(1/v(ca_high))",
              "let y_low = imag(1/v(ca_low))", "wrdata fitint_admittance.txt y_high y_low"]
    with ngspice_time("static integrator"):
        output = deck.simulate(corner, "fitint_static", text + deck.control(lines, shunt=True, klu=False))
    currents = supply.node_values(output)
    try:
        steered = {state: abs(currents[f"i(vtie_ca_{state})"]) for state in STATES}
    except KeyError as error:
        raise BenchError(f"no steered current {error} in the static run") from error

    # average both states' current noise
    spectra = {}
    for state in STATES:
        spectrum = deck.read_table(corner.folder / f"fitint_noise_{state}.txt", ["onoise_spectrum"])
        spectra[state] = (spectrum["time"], (spectrum["onoise_spectrum"] / TIE) ** 2)
    frequency = spectra["high"][0]
    if not np.array_equal(frequency, spectra["low"][0]):
        raise BenchError("the two noise runs differ in frequency points")
    single = (spectra["high"][1] + spectra["low"][1]) / 2
    single_white, _, _ = white_and_flicker(frequency, single)

    # Each node takes the source half the time and the sink the other half, so its mid-level wanders
    # with half their difference, a quarter of the sum's density. The servos' share is then halved,
    # which their own loop more than makes up for below its crossover.
    sums = []
    for state in STATES:
        spectrum = deck.read_table(corner.folder / f"fitint_noise_sum_{state}.txt", ["onoise_spectrum"])
        if not np.array_equal(spectrum["time"], frequency):
            raise BenchError("the sum's noise run differs in frequency points")
        sums.append((spectrum["onoise_spectrum"] / TIE) ** 2)
    density = (sums[0] + sums[1]) / 2 / 4
    # The density is not white below 1 GHz (a plateau near 20 MHz and a slow fall above 100 MHz at tt),
    # so the fit's worst misfit and a coarse copy of the spectrum go with the white level.
    white, corner_frequency, misfit = white_and_flicker(frequency, density)
    coarse = slice(0, None, SPECTRUM_THINNING)
    for state in STATES:
        level, knee, _ = white_and_flicker(*spectra[state])
        log(f"CKI {state}: {steered[state] * 1e6:.1f} uA steered, white {level:.3g} A^2/Hz, flicker corner "
            f"{knee * 1e-6:.1f} MHz")

    # read each state's capacitance
    admittance = deck.read_table(corner.folder / "fitint_admittance.txt", ["y_high", "y_low"])
    caps = {state: peak_capacitance(admittance["time"], admittance[f"y_{state}"]) for state in STATES}
    log(f"C1 apparent capacitance at its peak {caps['high'] * 1e15:.2f} fF with CKI high, "
        f"{caps['low'] * 1e15:.2f} fF low")
    log(f"one node's current noise {single_white:.3g} A^2/Hz white; a quarter of the two nodes' sum {white:.3g} A^2/Hz, "
        f"flicker corner {corner_frequency * 1e-6:.1f} MHz")
    return {"white": white, "corner": corner_frequency, "misfit": misfit, "caps": caps, "steered": steered,
            "single_white": single_white,
            "spectrum": {"frequency": frequency[coarse].tolist(), "density": density[coarse].tolist()}}


def reference_lines(reference, command):
    """.ic or .nodeset lines of the reference's nodes, with vcm renamed vcmx to keep it apart"""
    names = {"vcm": "vcmx"}
    return "".join(f"{command} v({names.get(node, node)})={value:.6g}\n" for node, value in reference.items()
                   if "#" not in node and (node.startswith("xbias.") or node in supply.BIAS_NETS))


def hold_copies(corner, reference, title, copies, nodeset=True):
    """Deck of holds beside their detectors, each as (input level, frozen) by name"""
    vcm = reference["vcm"]
    text = corner.preamble(title) + "vdd vdd 0 {vdd}\n" + hold_bench.OP_OPTION
    text += f"xbias vbn vbp vcmx vwl vwh vdd 0 bias\nvref ref 0 {vcm:.6g}\n"
    text += reference_lines(reference, ".nodeset") if nodeset else ""
    nets = ["vbn", "vbp", "vcmx", "vwl", "vwh"]
    for name, (level, frozen) in copies.items():
        text += f"vin_{name} in_{name} 0 {level:.6g}\n"
        text += f"xh_{name} in_{name} out_{name} {frozen} {frozen} {hold_bench.FIXED_PLATES} vbn vdd 0 hold\n"
        text += f"xd_{name} ref out_{name} 0 {frozen} 0 p_{name} f_{name} vbn vdd 0 detector\n"
        nets += [f"out_{name}", f"p_{name}", f"f_{name}"]
    return text + supply.wire_loads(nets)


def hold_run(corner, reference, swing):
    """Held capacitance, tracking noise and leakage of holds as frozen in the core, each beside its detector

    The leakage copies run apart, since the five holds in one deck found no operating point at
    ff_cold for some input levels.
    """
    vcm = reference["vcm"]
    text = hold_copies(corner, reference, "holds, noise and capacitance", {"track": (vcm, "0"), "cap": (vcm, "vdd")})
    text += f"rtie_cap out_cap ref {HOLD_TIE} noisy=0\niac_cap 0 out_cap dc 0 ac 1\n" + PROBE_SOURCE
    lines = [f"noise v(out_track) vprobe dec 20 {HOLD_SWEEP[0]:g} {HOLD_SWEEP[1]:g}", "setplot noise1",
             "wrdata fitint_hold_noise.txt onoise_spectrum",
             f"ac dec 20 {CAP_BAND[0] / 10:g} {CAP_BAND[1] * 10:g}", "let y_cap = imag(1/v(out_cap))",
             "wrdata fitint_hold_admittance.txt y_cap"]
    with ngspice_time("holds, noise and capacitance"):
        deck.simulate(corner, "fitint_holds", text + deck.control(lines, klu=False))

    # integrate the tracking noise
    spectrum = deck.read_table(corner.folder / "fitint_hold_noise.txt", ["onoise_spectrum"])
    frequency, density = spectrum["time"], spectrum["onoise_spectrum"] ** 2
    total = integrate_density(frequency, density)
    tail = density[-1] * frequency[-1]
    if tail > TAIL_SHARE * total:
        raise BenchError(f"the tracking noise goes on past {frequency[-1]:.3g} Hz ({tail / total * 100:.1f} % left)")
    admittance = deck.read_table(corner.folder / "fitint_hold_admittance.txt", ["y_cap"])
    cap = capacitance(admittance["time"], admittance["y_cap"])

    # read the leakage into frozen holds
    levels = {"low": vcm - swing / 2, "mid": vcm, "high": vcm + swing / 2}
    copies = {f"leak_{name}": (level, "vdd") for name, level in levels.items()}
    text = hold_copies(corner, reference, "holds, leakage", copies, nodeset=False)
    text += "".join(f"vheld_{name} out_leak_{name} 0 {vcm:.6g}\n" for name in levels)
    # A plain operating point of these holds failed at ff_cold for some input levels. The first point
    # of a transient is the operating point with the reference held at its own, which converges at
    # every corner once Newton's iteration comes before gmin stepping. The currents are good to about
    # 0.5 pA, the default abstol, since a tighter one lost the time step at ss_cold.
    text += reference_lines(reference, ".ic")
    lines = [LEAK_TRANSIENT, "print " + " ".join(f"i(vheld_{name})[0]" for name in levels)]
    with ngspice_time("holds, leakage"):
        output = deck.simulate(corner, "fitint_leak", text + deck.control(lines, noopiter=False, klu=False))
    currents = supply.node_values(output)
    try:
        leaks = {name: currents[f"i(vheld_{name})[0]"] for name in levels}
    except KeyError as error:
        raise BenchError(f"no leakage current {error} in the hold run") from error
    return {"cap": cap, "ktc": float(np.sqrt(total)), "leaks": leaks}


def trim_run(corner, reference):
    """Held levels of two trimmed holds, frozen after a falling and after a rising ramp, through the writes"""
    text = corner.preamble("trim steps") + "vdd vdd 0 {vdd}\nxbias vbn vbp vcmx vwl vwh vdd 0 bias\n"
    text += reference_lines(reference, ".ic")
    text += hold_bench.trimmed_hold("a", 1, TRIM_WRITES) + hold_bench.trimmed_hold("c", 0, TRIM_WRITES)
    text += supply.wire_loads(["vbn", "vbp", "vcmx", "vwl", "vwh", "ina", "inc", "outa", "outc"])
    vectors = ["v(outa)", "v(outc)"]
    text += deck.control([f"tran 1p {TRIM_STOP:.4g} 0 4p uic", "wrdata fitint_trim.txt " + " ".join(vectors)])
    with ngspice_time("trim steps"):
        deck.simulate(corner, "fitint_trim", text)
    data = deck.read_table(corner.folder / "fitint_trim.txt", vectors)
    steps = {}
    for slope, vector in ((1, "v(outa)"), (0, "v(outc)")):
        levels = hold_bench.write_levels(data["time"], data[vector], TRIM_WRITES, TRIM_STOP)
        steps[slope] = trim_steps(levels, slope)
    return steps


# ---------------------------------------------------------------- fit

def corner_temperature(corner):
    """Temperature of a corner in degrees Celsius, from the corner or its header's .temp line"""
    if np.isfinite(corner.temp):
        return corner.temp
    found = re.search(r"(?im)^\s*\.temp\s+(\S+)", corner.header.read_text())
    if not found:
        raise BenchError(f"{corner.header}: no temperature")
    return float(found.group(1))


def fit_integrator(corner=None):
    """Fit fields of the integrator, servo, holds and trims at a corner (a Corner, a name, or None under signoff)"""
    if not isinstance(corner, deck.Corner):
        corner = deck.Corner(corner)
    temperature = corner_temperature(corner)
    CPU_LEDGER.clear()
    log(f"corner {corner.name}, vdd {corner.vdd}, {temperature:g} C")

    # read the reference levels
    reference = reference_point(corner)
    log(f"vcm {reference['vcm'] * 1e3:.1f} mV, window {reference['vwl'] * 1e3:.1f} to {reference['vwh'] * 1e3:.1f} mV")

    # run the receivers at three duties
    duty_errors, receiver_lag, phase, receiver = receiver_run(corner)
    log("CKI duty error " + ", ".join(f"{duty:.2f}: {error * 100:+.3f} %" for duty, error in duty_errors.items()))

    # sweep the bands and pick one
    swept = band_sweep(corner, receiver)
    band, _ = deck.pick_band(swept[deck.PROBE_BAND])
    log(f"band {band} picked from band {deck.PROBE_BAND}'s {swept[deck.PROBE_BAND] * 1e3:.1f} mV")

    # kick the servo at that band
    step = step_run(corner, receiver, phase, band)
    fitted, departures = band_fit(list(swept), list(swept.values()))
    scale = step["swing"] / fitted[band]
    band_swing = tuple(value * scale for value in fitted)
    log("departure from band_gain " + ", ".join(f"band {b}: {d * 100:+.1f} %" for b, d in departures.items())
        + f"; sweep scaled by {scale:.4f} to the settled swing")

    # measure an integrating node
    static = static_integrator(corner, band, reference["vcm"])
    integrating_cap = sum(static["steered"].values()) / (step["slope"][+1] + step["slope"][-1])
    log(f"integrating capacitance {integrating_cap * 1e15:.2f} fF from the steered currents and mid-level "
        f"slopes, white noise {static['white']:.3g} A^2/Hz, flicker corner {static['corner'] * 1e-6:.1f} MHz")

    # measure the holds
    holds = hold_run(corner, reference, step["swing"])
    thermal = BOLTZMANN * (temperature + ZERO_CELSIUS)
    ratio = holds["ktc"] ** 2 * holds["cap"] / thermal
    log(f"held node {holds['cap'] * 1e15:.2f} fF, sampled noise {holds['ktc'] * 1e3:.3f} mV rms, "
        f"{ratio:.3f} of kT/C; leakage " + ", ".join(f"{name} {value * 1e12:+.2f} pA" for name, value in holds["leaks"].items()))
    if not KTC_RANGE[0] <= ratio <= KTC_RANGE[1]:
        raise BenchError(f"the sampled noise is {ratio:.2f} of kT/C")

    # read the trim steps
    steps = trim_run(corner, reference)
    latency = steps[1]["latency"] + steps[0]["latency"]
    offset = steps[1]["offset"] + steps[0]["offset"]
    lsb_latency, lsb_offset = common_lsb(latency), common_lsb(offset)
    log("latency steps (mV): " + " ".join(f"{value * 1e3:.3f}" for value in latency))
    log("offset steps (mV): " + " ".join(f"{value * 1e3:.3f}" for value in offset))

    spent = sum(seconds for _, seconds in CPU_LEDGER)
    log(f"ngspice CPU time {spent:.1f} s over {len(CPU_LEDGER)} runs")
    notes = {
        "band": band,
        "band_swing_probe": swept[deck.PROBE_BAND],
        "band_swing_sweep": dict(swept),
        "band_swing_scale": scale,
        "band_departure": departures,
        "band_departure_worst": max(abs(value) for value in departures.values()),
        "midlevel_offset": step["offset"],
        "ramp_slope_fall": step["slope"][-1],
        "ramp_slope_rise": step["slope"][+1],
        "cki_lag_receiver": receiver_lag,
        "servo_omega": step["omega"],
        "servo_settle_periods": step["settle"],
        "servo_kick": step["step"],
        "steered_current_high": static["steered"]["high"],
        "steered_current_low": static["steered"]["low"],
        "integrating_cap_ac_peak": float(np.mean(list(static["caps"].values()))),
        "flicker_corner": static["corner"],
        "noise_fit_misfit": static["misfit"],
        "integrator_noise_spectrum": static["spectrum"],
        "integrator_noise_single_node": static["single_white"],
        "ktc_ratio": ratio,
        "leak_low": holds["leaks"]["low"],
        "leak_mid": holds["leaks"]["mid"],
        "leak_high": holds["leaks"]["high"],
        "lsb_latency_steps": latency,
        "lsb_offset_steps": offset,
        "ngspice_cpu": spent,
    }
    return {
        "band_swing": band_swing,
        "shape": step["shape"],
        "vcm": reference["vcm"],
        "vwin_lo": reference["vwl"],
        "vwin_hi": reference["vwh"],
        "cki_lag": step["lag"],
        "cki_duty_error": duty_errors,
        "servo_tau": step["tau"],
        "servo_overshoot": step["overshoot"],
        "integrator_noise": static["white"],
        "integrating_cap": integrating_cap,
        "hold_cap": holds["cap"],
        "ktc_v": holds["ktc"],
        "leak_current": worst_leak(holds["leaks"]),
        "lsb_latency": lsb_latency,
        "lsb_offset": lsb_offset,
        "notes": notes,
    }


def report(fitted):
    """Print every fitted field"""
    print(f"band_swing = {' '.join(f'{value * 1e3:.1f}' for value in fitted['band_swing'])} mV", flush=True)
    shape = fitted["shape"]
    print(f"shape = {len(shape)} samples, {shape[0]:+.3f} at the CKI rising edge, "
          f"{shape[len(shape) // 2]:+.3f} half a period later", flush=True)
    for name, unit, scale in (("vcm", "mV", 1e3), ("vwin_lo", "mV", 1e3), ("vwin_hi", "mV", 1e3),
                              ("cki_lag", "ps", 1e12), ("servo_tau", "ps", 1e12), ("servo_overshoot", "%", 1e2),
                              ("integrator_noise", "A^2/Hz", 1), ("integrating_cap", "fF", 1e15),
                              ("hold_cap", "fF", 1e15), ("ktc_v", "mV", 1e3), ("leak_current", "pA", 1e12),
                              ("lsb_latency", "mV", 1e3), ("lsb_offset", "mV", 1e3)):
        print(f"{name} = {fitted[name] * scale:.4g} {unit}", flush=True)
    print("cki_duty_error = " + ", ".join(f"{duty:.2f}: {error * 100:+.3f} %"
                                           for duty, error in fitted["cki_duty_error"].items()), flush=True)
    for key, value in fitted["notes"].items():
        print(f"notes.{key} = {value}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit of the integrator, servo, holds and trims")
    parser.add_argument("--corner", help="tt, ss, ss_cold, ff, ff_cold or process:temp:vdd:rfac")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        report(fit_integrator(args.corner))
    except (BenchError, ValueError, OSError) as error:
        print(f"[fit_integrator] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    log(f"integrator fit {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
