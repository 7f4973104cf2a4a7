#!/usr/bin/env python3
"""Duty cycle under mismatch bench"""
import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure, mismatch  # noqa: E402
from model.deck import PERIOD, BenchError, log  # noqa: E402
from benches import supply  # noqa: E402

SEEDS = list(range(1, 21))
MISMATCH_CELLS = ["detector_r", "pulsegen_r", "detector_f", "pulsegen_f", "srflop"]
STEP = 2.5e-12
START_CYCLES = 2
MEASURE_CYCLES = 2

# The running inputs are the integrator triangles through a tracking hold (325 ohm of switches and
# 19 fF of capacitor and trim plates), and the held inputs float on the same 19 fF.
PARTS = """xbias vbn vbp vcm vwl vwh vdd 0 bias
xdetr h1 h3 slope_r en clr pr fired_r vbn vdd 0 detector_r
xdetf h4 h2 slope_f en clr pf fired_f vbn vdd 0 detector_f
xsr pr pf out outb vdd 0 srflop
rh1 c1 h1 {325*rfac}
ch1 h1 0 {19f*cfac}
rh4 c4 h4 {325*rfac}
ch4 h4 0 {19f*cfac}
* 100 Mohm only sets the held level at the operating point; it moves no charge within the run
rh3 l3 h3 100meg
ch3 h3 0 {19f*cfac}
rh2 l2 h2 100meg
ch2 h2 0 {19f*cfac}
"""
NETS = ["vbn", "vbp", "vcm", "vwl", "vwh", "h1", "h2", "h3", "h4"]


def simplify(times, values, tolerance):
    """Indices of the points that keep a polyline within tolerance of the samples (Ramer-Douglas-Peucker)"""
    keep = np.zeros(times.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, times.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(times[inner], times[[first, last]], values[[first, last]])
        error = np.abs(values[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            keep[inner[worst]] = True
            spans += [(first, inner[worst]), (inner[worst], last)]
    return np.flatnonzero(keep)


def closed_cycle(time_axis, values, start, times, period=PERIOD):
    """Recorded levels at times into the cycle from start, with the cycle's drift taken out so that it closes"""
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    times = np.asarray(times, dtype=float)
    if time_axis.size < 2 or time_axis[0] > start or time_axis[-1] < start + period:
        raise BenchError(f"the record does not hold the cycle from {start:.4g} s")
    ends = np.interp([start, start + period], time_axis, values)
    return np.interp(times + start, time_axis, values) - (ends[1] - ends[0]) * times / period


def periodic_pwl(name, node, time_axis, values, start, period=PERIOD, tolerance=0.3e-3):
    """PWL source repeating one recorded cycle, with the cycle's drift taken out so that it closes

    The cycle is reduced to the fewest points within tolerance, because every PWL point is a time
    step breakpoint.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time_axis > start) & (time_axis < start + period)
    if np.count_nonzero(inside) < 50:
        raise BenchError(f"{node}: only {np.count_nonzero(inside)} points in the recorded cycle")
    times = np.concatenate([[0.0], time_axis[inside] - start, [period]])
    points = closed_cycle(time_axis, values, start, times, period)
    chosen = simplify(times, points, tolerance)
    pairs = " ".join(f"{times[k]:.6g} {points[k]:.6g}" for k in chosen)
    return f"{name} {node} 0 pwl({pairs} r=0)\n"


def held_levels(data, start, period=PERIOD):
    """Levels that the holds of C3 and C2 freeze at, from the same closed cycle as the replayed triangles

    Sampled from the raw record instead, they differ from the replay by the drift between the two
    sampling times, which at ss_cold (11 mV a cycle over the last settling cycle) moved the duty by
    1.8 points with no mismatch.
    """
    levels = {}
    for held, node, at in (("h3", "v(c3)", supply.FREEZE_R), ("h2", "v(c2)", supply.FREEZE_R + period / 2)):
        levels[held] = float(closed_cycle(data["time"], data[node], start, [at % period], period)[0])
    return levels


def seed_netlist(text, seed):
    """Corner netlist with its own mismatch on the detectors, pulse generators and flop"""
    copies = "".join(mismatch.copy_cell(text, "detector", side, ["pulsegen"])
                     + mismatch.copy_cell(text, "pulsegen", side) for side in ("r", "f"))
    if seed is None:
        return text + copies
    varied, _ = mismatch.apply(text + copies, MISMATCH_CELLS, seed)
    return varied


def duty_run(corner, name, netlist_text, sources, stop, guesses=None):
    """Output duty of one netlist, and the operating point where no guesses are given

    A seed starts its operating point from the guesses of the run without mismatch, because gmin
    stepping alone failed on some seeds.
    """
    path = corner.folder / f"{name}_cells.spice"
    path.write_text(netlist_text)
    text = (f"* duty under mismatch, {name}\n.include {corner.header}\n.param wfac={corner.wfac:g}\n"
            f".include {path}\n")
    text += "vdd vdd 0 {vdd}\nvclr clr 0 0\nven en 0 pwl(0 0 20p 0 40p {vdd})\n"
    text += "".join(f"vslope_{side} slope_{side} 0 {'{vdd}' if level else 0}\n"
                    for side, level in zip(("r", "f"), supply.SLOPES))
    text += sources + PARTS + supply.OUTPUT_LOADS + supply.wire_loads(NETS + supply.OUTPUT_NETS)
    run = [supply.transient(stop, 0, STEP), f"wrdata {name}.txt v(out)"]
    if guesses is None:
        text += deck.control(["op", "print all"] + run)
    else:
        text += "".join(f".nodeset v({node})={level:.6g}\n" for node, level in guesses.items())
        text += deck.control(run, noopiter=False)
    log_text = deck.simulate(corner, name, text)
    data = deck.read_table(corner.folder / f"{name}.txt", ["v(out)"])
    value = measure.duty(data["time"], data["v(out)"], corner.vdd, START_CYCLES * PERIOD, data["time"][-1])
    if guesses is None:
        guesses = {node: level for node, level in supply.node_values(log_text).items()
                   if "#" not in node and not node.startswith(("i(", "@")) and node not in ("vdd", "time")}
        if len(guesses) < 50:
            raise BenchError("the run without mismatch gave no operating point")
    return value, guesses


def worst_error(errors):
    """Largest duty error magnitude over the seeds, and the seed that gave it"""
    if not errors:
        raise BenchError("no seed ran")
    seeds = list(errors)
    value, index = measure.worst_abs([errors[seed] for seed in seeds])
    return value, seeds[index]


def design_target(errors):
    """Mean, spread and design target of the signed per-seed errors

    The spread is the sample standard deviation, since the seeds are a sample of the population.
    The errors stay signed, because the offset without mismatch moves every seed the same way, and
    the target is the mean's magnitude plus three spreads, so it holds on either side.
    """
    values = np.asarray(list(errors.values()) if isinstance(errors, dict) else errors, dtype=float)
    if values.size < 2:
        raise BenchError(f"a spread needs at least two seeds, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise BenchError("a seed gave no duty error")
    mean = float(np.mean(values))
    spread = float(np.std(values, ddof=1))
    return mean, spread, abs(mean) + 3 * spread


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty cycle under mismatch bench")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff, ff_cold, or a crossing)")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        corner = deck.Corner(args.corner)
        log(f"corner {corner.name}, vdd {corner.vdd}, wfac {corner.wfac:g}")

        # triangles and held levels of the integrators at this corner
        sawtooth = supply.Sawtooth(corner)
        data = sawtooth.data
        begin = supply.SETTLE_CYCLES * PERIOD - PERIOD
        input_duty = measure.duty(data["time"], data["v(clk_in)"], corner.vdd, begin - 4 * PERIOD,
                                  data["time"][-1])
        sources = periodic_pwl("vc1", "c1", data["time"], data["v(c1)"], begin)
        sources += periodic_pwl("vc4", "c4", data["time"], data["v(c4)"], begin)
        held = held_levels(data, begin)
        sources += f"vl3 l3 0 {held['h3']:.6g}\nvl2 l2 0 {held['h2']:.6g}\n"
        log(f"input duty {input_duty * 100:.2f} %, held levels {held['h3'] * 1e3:.1f} mV (rising) and "
            f"{held['h2'] * 1e3:.1f} mV (falling) in the replayed cycle")

        # one run without mismatch, then one a seed
        text = mismatch.read_netlist(corner.netlist)
        stop = (START_CYCLES + MEASURE_CYCLES) * PERIOD + PERIOD / 5
        value, guesses = duty_run(corner, "duty_nominal", seed_netlist(text, None), sources, stop)
        nominal = 100 * (value - input_duty)
        log(f"without mismatch: duty error {nominal:+.2f} points")
        errors = {}
        for seed in SEEDS:
            value, _ = duty_run(corner, f"duty_seed{seed}", seed_netlist(text, seed), sources, stop, guesses)
            errors[seed] = 100 * (value - input_duty)
            log(f"seed {seed}: duty error {errors[seed]:+.2f} points")

        # worst seed, and the design target from the spread
        worst, seed = worst_error(errors)
        mean, spread, target = design_target(errors)
        log(f"mean {mean:+.2f} points, spread {spread:.2f} points, mean plus three spreads {target:.2f} points")
        deck.print_figure("error_pct", worst)
        print(f"seeds = {len(errors)}")
        print(f"worst_seed = {seed}")
        deck.print_figure("target_pct", target)
        deck.print_figure("mean_pct", mean)
        deck.print_figure("sigma_pct", spread)
        deck.print_figure("nominal_error_pct", abs(nominal))
    except (BenchError, ValueError, OSError) as error:
        print(f"[duty] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    log(f"duty bench {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
