#!/usr/bin/env python3
"""outbuf offset steps bench"""
import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck, measure  # noqa: E402

STEPS = 4
PHASES = 8
ROOT_LOAD = "20f"
# The reference and the steps' local copy of it settle about 8 ns after the supply ramp at ss, and
# every step stage may power up holding its direct path off until its first input pulse, so the
# first change waits 10 ns
START = 10.0e-9
SETTLED_PERIODS = 2

# Escape check: NEAR's window on each side of a CKI edge is 40 to 60 ps
NEAR_WINDOW = 60e-12
NEAR_WINDOW_MIN = 40e-12
FREQUENCIES = np.linspace(1.6e9, 2.4e9, 17)
DUTIES = (0.45, 0.475, 0.5, 0.525, 0.55)
RESOLUTION = 0.25e-12


def schedule(period=deck.PERIOD, phases=PHASES, rounds=1):
    """Change times and the number of steps in use after each

    Each change waits three periods, so a removed step has finished its suppressed pulse and one
    settled edge of every setting is left to measure. The extra 3/phases of a period walks the
    changes through that many phases of the clock.
    """
    if phases % 3 == 0 or phases < 2 * STEPS:
        raise ValueError(f"{phases} phases: give at least {2 * STEPS}, not a multiple of 3")
    interval = (3 + 3 / phases) * period
    counts = (list(range(1, STEPS + 1)) + list(range(STEPS - 1, -1, -1))) * rounds
    times = [START + index * interval for index in range(len(counts))]
    return times, counts


def offset_sources(times, counts, edge=20e-12):
    """Thermometer code on offs0 to offs3 from the change times"""
    lines = []
    for pin in range(STEPS):
        points = [(0.0, 0)]
        level = 0
        for when, count in zip(times, counts):
            wanted = int(count > pin)
            if wanted != level:
                points += [(when, level), (when + edge, wanted)]
                level = wanted
        text = " ".join(f"{t:.6g} {{vdd*{value}}}" for t, value in points)
        lines.append(f"voffs{pin} offs{pin} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def build(corner, times, counts, period=deck.PERIOD, duty=0.5):
    # Round the end as the deck writes it, so the checks' windows end inside the run
    stop = float(f"{times[-1] + (times[-1] - times[-2]):.6g}")
    text = corner.preamble("outbuf offset steps")
    # Ramp the supplies from 0 V, since the operating point at full supply can converge falsely at ff_cold
    text += "vdd vdd 0 pwl(0 0 50p {vdd})\nvob vob 0 pwl(0 0 50p {vdd})\n"
    text += deck.clock_source("clk_in", period=period, duty=duty)
    text += "xin clk_in ckp ckn vdd 0 inbuf\ncckn ckn 0 1.5f\n"
    text += offset_sources(times, counts)
    text += "xbias vbn vbp vcm vwl vwh vdd 0 bias\n"
    text += "xob ckp offs0 offs1 offs2 offs3 clkout vbn vbp vob 0 outbuf\n"
    text += f"cload clkout 0 {ROOT_LOAD}\n"
    # The offs breakpoints repeat time points, so the data go out on an even 1 ps grid
    text += deck.control([f"tran 1p {stop:.6g} 0 2p", "linearize v(ckp) v(clkout) i(vob)",
                          "wrdata outbuf.txt v(ckp) v(clkout) i(vob)"], noopiter=False)
    return text, stop


def setting_delays(reference, output, period, times, counts, stop):
    """Delay from the reference to the output at each step count, modulo the period

    The last output edge before each change, and before the end, is taken, which leaves at least
    two periods for the previous change to complete.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if reference.size < 2 or output.size < 2:
        raise deck.BenchError("too few edges to measure the delays")
    if len(times) != len(counts):
        raise deck.BenchError("change times and step counts differ in length")
    settled = SETTLED_PERIODS * period
    bounds = list(times) + [stop]
    found = {}
    for index, count in enumerate([0] + list(counts)):
        start = bounds[index - 1] if index else bounds[0] - 2 * period - settled
        end = bounds[index]
        edges = output[(output > start + settled) & (output < end)]
        if edges.size == 0:
            raise deck.BenchError(f"no settled output edge with {count} steps before {end:.4g} s")
        earlier = reference[reference < edges[-1]]
        if earlier.size == 0:
            raise deck.BenchError(f"no reference edge ahead of the output edge at {edges[-1]:.4g} s")
        found.setdefault(count, []).append(float((edges[-1] - earlier[-1]) % period))
    missing = [count for count in range(max(counts) + 1) if count not in found]
    if missing:
        raise deck.BenchError(f"no delay measured with {missing} steps")
    return np.array([np.mean(found[count]) for count in range(max(counts) + 1)])


def step_sizes(delays, period):
    """Each step as the change of delay from one count to the next, wrapped into half a period"""
    delays = np.asarray(delays, dtype=float)
    return (np.diff(delays) + period / 2) % period - period / 2


def step_figures(steps_rise, steps_fall):
    """Each step's size as the mean of its two edges, and the smallest and largest single edge"""
    rise = np.asarray(steps_rise, dtype=float)
    fall = np.asarray(steps_fall, dtype=float)
    if rise.shape != (STEPS,) or fall.shape != (STEPS,) or not np.all(np.isfinite(np.r_[rise, fall])):
        raise deck.BenchError(f"need {STEPS} finite steps on each edge, got {rise.size} and {fall.size}")
    figures = {f"step{index + 1}_ps": (rise[index] + fall[index]) / 2 for index in range(STEPS)}
    figures["step_min_ps"] = float(np.min(np.r_[rise, fall]))
    figures["step_max_ps"] = float(np.max(np.r_[rise, fall]))
    return figures


def window_slack(position, half, window):
    """Distance of each position outside the windows [k * half - window, k * half + window]

    Negative inside a window, by the depth to its nearer boundary.
    """
    position = position % half
    return np.minimum(np.abs(position), np.abs(half - position)) - window


def arcs(frequency, duty, window=NEAR_WINDOW, resolution=RESOLUTION):
    """Blocked and free arcs of the rising feedback edge's phase, as sorted lengths

    A phase is blocked where the rising edge, or the falling edge duty * period later, lies
    within window of a CKI edge. The arcs repeat every half period.
    """
    period = 1.0 / frequency
    half = period / 2
    phase = np.arange(0.0, half, resolution)
    blocked = (window_slack(phase, half, window) < 0) | (window_slack(phase + duty * period, half, window) < 0)
    if blocked.all() or not blocked.any():
        return (np.array([half]), np.array([])) if blocked.all() else (np.array([]), np.array([half]))

    # Start the sweep at a boundary, so no arc is cut at the wrap
    start = int(np.flatnonzero(blocked != np.roll(blocked, 1))[0])
    blocked = np.roll(blocked, -start)
    bounds = np.flatnonzero(np.diff(blocked.astype(int))) + 1
    lengths = np.diff(np.concatenate([[0], bounds, [blocked.size]])) * resolution
    kinds = blocked[np.concatenate([[0], bounds])]
    return np.sort(lengths[kinds]), np.sort(lengths[~kinds])


def free_margin(steps_rise, steps_fall, window=NEAR_WINDOW,
                frequencies=FREQUENCIES, duties=DUTIES, resolution=RESOLUTION):
    """Worst slack of the best step count over every feedback phase, frequency and duty

    Both feedback edges must lie at least window from every CKI edge (every half period); the
    falling edge follows the rising one by duty * period and moves by its own steps. A falling
    crossing that the trim later walks into a window is left to the logic, which adds a step
    and relocks, so its window is not widened here. The result is negative where some feedback
    phase has no free step count.
    """
    rise = np.concatenate([[0.0], np.cumsum(np.asarray(steps_rise, dtype=float))])
    fall = np.concatenate([[0.0], np.cumsum(np.asarray(steps_fall, dtype=float))])
    if rise.size != fall.size or rise.size < 2 or not np.all(np.isfinite(np.r_[rise, fall])):
        raise ValueError("give the same number of finite rising and falling steps")
    worst = np.inf
    for frequency in frequencies:
        period = 1.0 / frequency
        half = period / 2
        phase = np.arange(0.0, half, resolution)[:, None]
        rise_slack = window_slack(phase + rise[None, :], half, window)
        for duty in duties:
            fall_slack = window_slack(phase + duty * period + fall[None, :], half, window)
            best = np.max(np.minimum(rise_slack, fall_slack), axis=1)
            worst = min(worst, float(np.min(best)))
    return worst


def widest_window(steps_rise, steps_fall, low=NEAR_WINDOW_MIN, high=120e-12, resolution=0.25e-12,
                  frequencies=FREQUENCIES, duties=DUTIES):
    """Widest NEAR window that still leaves a free step count, or the low end when none does"""
    def free(window):
        return free_margin(steps_rise, steps_fall, window, frequencies, duties) >= 0

    if not free(low):
        return low
    while high - low > resolution:
        middle = (low + high) / 2
        if free(middle):
            low = middle
        else:
            high = middle
    return low


def run(corner, period=deck.PERIOD, duty=0.5, phases=PHASES, rounds=1):
    start = time.time()
    deck.log(f"outbuf bench at {corner.name}, vdd {corner.vdd}, {1e-9 / period:.2f} GHz, {100 * duty:.0f} % duty")
    times, counts = schedule(period, phases, rounds)

    # Simulate the sweep
    text, stop = build(corner, times, counts, period, duty)
    deck.log(f"{len(times)} changes of offs, one every {(times[1] - times[0]) * 1e12:.0f} ps, to {stop * 1e9:.1f} ns")
    deck.simulate(corner, "outbuf", text)
    data = deck.read_table(corner.folder / "outbuf.txt", ["v(ckp)", "v(clkout)", "i(vob)"])
    t = data["time"]

    # Measure the step sizes
    delays = {}
    for name, direction in (("rise", 1), ("fall", -1)):
        reference = measure.edge_times(t, data["v(ckp)"], corner.vdd, direction)
        output = measure.edge_times(t, data["v(clkout)"], corner.vdd, direction)
        delays[name] = setting_delays(reference, output, period, times, counts, stop)
    steps = {name: step_sizes(values, period) for name, values in delays.items()}
    for name in ("rise", "fall"):
        deck.log(f"{name} delays " + " ".join(f"{d * 1e12:.1f}" for d in delays[name]) + " ps, steps "
                 + " ".join(f"{s * 1e12:.1f}" for s in steps[name]) + " ps")

    # Check the pulses through the sweep
    narrowest = measure.min_pulse_fraction(t, data["v(clkout)"], corner.vdd, period, times[0] - period, stop)
    power = measure.average_power(t, data["i(vob)"], corner.vdd, times[0] - 2 * period, times[0])

    # Check the escape arithmetic
    margin = free_margin(steps["rise"], steps["fall"])
    widest = widest_window(steps["rise"], steps["fall"])
    blocked = arcs(1.6e9, 0.45)[0].max()
    free = arcs(2.4e9, 0.45)[1].min()
    reach = min(np.sum(steps["rise"]), np.sum(steps["fall"]))
    largest = max(np.max(steps["rise"]), np.max(steps["fall"]))
    deck.log(f"{NEAR_WINDOW * 1e12:.0f} ps windows: four steps reach {reach * 1e12:.1f} ps over a blocked arc of "
             f"{blocked * 1e12:.1f} ps (1.6 GHz, 45 %), largest step {largest * 1e12:.1f} ps in a free arc of "
             f"{free * 1e12:.1f} ps (2.4 GHz, 45 %)")

    deck.print_figure("min_pulse_pct", 100 * narrowest, 1)
    for name, value in step_figures(steps["rise"], steps["fall"]).items():
        deck.print_figure(name, value * 1e12, 1)
    print(f"free_position_ok = {int(margin >= 0)}", flush=True)
    deck.print_figure("free_margin_ps", margin * 1e12, 1)
    deck.print_figure("near_window_max_ps", widest * 1e12, 1)
    deck.print_figure("latency_ps", float(delays["rise"][0]) * 1e12, 1)
    deck.print_figure("power_uw", power * 1e6, 1)
    deck.log(f"outbuf bench {time.time() - start:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="outbuf offset steps bench")
    parser.add_argument("--corner", help="tt, ss, ss_cold, ff, ff_cold or process:temp:vdd:rfac, outside signoff")
    args = parser.parse_args(argv)
    try:
        run(deck.Corner(args.corner))
    except (deck.BenchError, ValueError, OSError) as error:
        print(f"[outbuf] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
