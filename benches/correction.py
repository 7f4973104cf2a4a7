#!/usr/bin/env python3
"""Correction stage bench"""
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
PERIOD = deck.PERIOD
EDGE = deck.EDGE
CKP_PHASE = 100 * PS
# CKI lags CKP by about one corrector delay, and the triangles peak one switching delay later
CKI_LAG = 130 * PS
PEAK_LAG = 15 * PS
SLOPE_H1 = 0.55e9
SLOPE_H4 = 1.0e9
HOLD_CAP = "64f"
ROOT_LOAD = "20f"
PULSE = 40 * PS
MATCH = 15 * PS
# The keepers and bistable flags leave gmin stepping no operating point, so every run starts at
# power-up (uic) and settles for SETTLE before any measurement.
STEP = "tran 1p {stop:.4g} 0 2p uic"

HANDOVER_LEADS = [40, 180, 320, 460]
STOP_CASES = (1,)
TRIP_CASE = 2
WINDOW_PHASES = [240, 260, 480]

SETTLE = 1.0e-9
ARM_TO_FREEZE = 100 * PS
FREEZE_DELAY = 13 * PS
ARM_LOW = 150 * PS
BYPASS_STOP = 2.0e-9


def clock_times(phase, start, stop):
    first = phase + np.ceil((start - phase) / PERIOD) * PERIOD
    return np.arange(first, stop, PERIOD)


def logic_drive(node, rises, falls, stop, vdd):
    """Digital bench signal, as a 50 ohm PWL source into an inverter, so it has real edges"""
    events = sorted([(t, 1) for t in rises if t < stop - EDGE] + [(t, 0) for t in falls if t < stop - EDGE])
    level = 1
    points = [(0.0, vdd)]
    for when, high in events:
        target = 0.0 if high else vdd
        if (target == 0.0) == (level == 0):
            continue
        points += [(when - EDGE / 2, vdd if level else 0.0), (when + EDGE / 2, target)]
        level = 0 if high else 1
    points.append((stop, points[-1][1]))
    text = " ".join(f"{t:.5g} {v:.4g}" for t, v in points)
    return (f"v{node} {node}_src 0 pwl({text})\nr{node} {node}_src {node}_in 50\n"
            f"n{node}n {node} {node}_in 0 0 nmos_lvt l=20n nfin=2\n"
            f"n{node}p {node} {node}_in vdd vdd pmos_lvt l=20n nfin=2\n"
            f"c{node} {node} 0 {{0.15f*wfac}}\n")


def clock_drive(node, phase, stop, vdd):
    rises = clock_times(phase, 0.0, stop)
    return logic_drive(node, rises, rises + PERIOD / 2, stop, vdd)


def triangle(node, peak, slope, stop, vdd, invert=False):
    """Running-hold triangle through 50 ohm into the hold capacitor, peaking at peak + k * period"""
    swing = slope * PERIOD / 2
    middle = vdd / 2
    times = np.arange(peak - PERIOD, stop + PERIOD, PERIOD / 2)
    levels = [middle + (swing / 2 if (k % 2 == 0) != invert else -swing / 2) for k in range(len(times))]
    start = float(np.interp(0.0, times, levels))
    keep = [(0.0, start)] + [(t, v) for t, v in zip(times, levels) if t > 0]
    text = " ".join(f"{t:.5g} {v:.4g}" for t, v in keep)
    return (f"v{node} {node}_src 0 pwl({text})\nr{node} {node}_src {node} 50\n"
            f"c{node} {node} 0 {HOLD_CAP}\n")


def stage(corner, stop, controls, extra=""):
    vdd = corner.vdd
    text = "vdd vdd 0 {vdd}\n"
    text += clock_drive("ckp", CKP_PHASE, stop, vdd)
    text += clock_drive("ckn", CKP_PHASE + PERIOD / 2, stop, vdd)
    text += clock_drive("cki", CKP_PHASE + CKI_LAG, stop, vdd)
    text += triangle("h1", CKP_PHASE + CKI_LAG + PEAK_LAG, SLOPE_H1, stop, vdd)
    text += triangle("h4", CKP_PHASE + CKI_LAG + PEAK_LAG, SLOPE_H4, stop, vdd, invert=True)
    text += "ibias vdd vbn 5u\nnbias vbn vbn 0 0 nmos_rvt l=40n nfin=2\n"
    for name, (rises, falls) in controls.items():
        text += logic_drive(name, rises, falls, stop, vdd)
    text += ("xcor ckp ckn cki h1 h4 vbn out pr pf active frz_f arm byp tripen trip2 clkmux d1 d2 d3 stop"
             " vdd 0 correction\n"
             "xsr pr pf out outb vdd 0 srflop\n"
             "xob clkmux 0 clkout vdd 0 outbuf\n"
             f"cload clkout 0 {ROOT_LOAD}\n")
    return text + extra


def run(corner, name, stop, controls, vectors, extra=""):
    text = corner.preamble(f"correction bench, {name}") + stage(corner, stop, controls, extra)
    text += deck.control([STEP.format(stop=stop), f"wrdata {name}.txt " + " ".join(vectors)])
    deck.simulate(corner, name, text)
    # a uic start writes the first time point twice, so keep the later copy
    path = corner.folder / f"{name}.txt"
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(vectors) + 1 or table.shape[0] < 100:
        raise BenchError(f"{path}: {table.shape} does not match {len(vectors)} vectors")
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    np.savetxt(path, table[keep])
    return deck.read_table(path, vectors)


def crossing_times(t, a, b, direction):
    return measure.crossings(t, a - b, 0.0, direction)


def after(edges, when):
    later = edges[edges > when]
    if later.size == 0:
        raise BenchError(f"no edge after {when * 1e9:.3f} ns")
    return float(later[0])


def latency(crossings_at, pulses, limit=150 * PS):
    """Delay from each crossing to the first pulse after it"""
    values = []
    for when in crossings_at:
        later = pulses[(pulses > when) & (pulses < when + limit)]
        if later.size:
            values.append(later[0] - when)
    if not values:
        raise BenchError("no pulse follows a crossing")
    return float(np.median(values))


def bypass(corner):
    """Replica legs alone: leg phase, replica latency against the detector's own"""
    vdd = corner.vdd
    stop = BYPASS_STOP
    pulse_at = SETTLE + 0.25 * PERIOD
    controls = {"arm": ([], []), "byp": ([], []), "tripen": ([], []), "trip2": ([], []),
                "active": ([], []), "frz_f": ([], []),
                "pr": ([pulse_at], [pulse_at + PULSE]),
                "pf": ([pulse_at + PERIOD / 2], [pulse_at + PERIOD / 2 + PULSE])}
    # reference detectors against a held mid level, as the loop's own detectors see it
    extra = ("vref href_src 0 {vdd/2}\nrref href_src href 50\ncref href 0 " + HOLD_CAP + "\n"
             "xref1 h1 href 0 vdd 0 pref1 fref1 vbn vdd 0 detector\n"
             "xref4 h4 href 0 vdd 0 pref4 fref4 vbn vdd 0 detector\n")
    vectors = ["v(ckp)", "v(ckn)", "v(h1)", "v(h4)", "v(xcor.hr)", "v(xcor.hf)", "v(xcor.rset)",
               "v(xcor.rclr)", "v(xcor.leg0)", "v(clkmux)", "v(clkout)", "v(pr_src)", "v(out)",
               "v(href)", "v(pref1)", "v(pref4)"]
    data = run(corner, "bypass", stop, controls, vectors, extra)
    t = data["time"]
    window = t > SETTLE

    def edges(name, direction):
        found = measure.edge_times(t, data[name], vdd, direction)
        return found[found > SETTLE]

    # replica crossings and pulses
    replica_r = latency(crossing_times(t[window], data["v(h1)"][window], data["v(xcor.hr)"][window], -1),
                        edges("v(xcor.rset)", 1))
    replica_f = latency(crossing_times(t[window], data["v(h4)"][window], data["v(xcor.hf)"][window], -1),
                        edges("v(xcor.rclr)", 1))
    detector_r = latency(crossing_times(t[window], data["v(h1)"][window], data["v(href)"][window], -1),
                         edges("v(pref1)", 1))
    detector_f = latency(crossing_times(t[window], data["v(h4)"][window], data["v(href)"][window], -1),
                         edges("v(pref4)", 1))

    # sampling instant, from the held level on the ramp before the peak
    ckp = edges("v(ckp)", 1)
    peak = CKP_PHASE + CKI_LAG + PEAK_LAG
    samples = []
    for edge in ckp[:-1]:
        held = np.interp(edge + 0.4 * PERIOD, t, data["v(xcor.hr)"])
        ramp_peak = peak + np.round((edge - peak) / PERIOD) * PERIOD
        if ramp_peak < edge:
            ramp_peak += PERIOD
        top = vdd / 2 + SLOPE_H1 * PERIOD / 4
        samples.append(ramp_peak - (top - held) / SLOPE_H1 - edge)
    sample_delay = float(np.median(samples))

    # bypass phase and drive delays
    phase = float(np.median((edges("v(clkout)", 1) - CKP_PHASE) % PERIOD))
    mux_phase = float(np.median((edges("v(clkmux)", 1) - CKP_PHASE) % PERIOD))
    out_rise = after(edges("v(out)", 1), pulse_at - PERIOD / 4)
    drive = out_rise - pulse_at
    leg = edges("v(xcor.leg0)", 1)
    mux = np.array([after(edges("v(clkmux)", 1), edge) - edge for edge in leg[:-1]])
    return dict(mux=float(np.median(mux)), replica_r=replica_r, replica_f=replica_f, detector_r=detector_r, detector_f=detector_f,
                sample_delay=sample_delay, phase=phase, mux_phase=mux_phase, drive=drive,
                leg0=float(np.median((edges("v(xcor.leg0)", 1) - CKP_PHASE) % PERIOD)))


def schedule(base):
    """Case list with bench edges for one long run"""
    phase, drive = base["leg0"], base["drive"]
    controls = {name: ([], []) for name in ("arm", "active", "frz_f", "pr", "pf", "trip2")}
    cases = []
    now = SETTLE

    def add(name, rise, fall):
        controls[name][0].append(rise)
        controls[name][1].append(fall)

    # handover at each lead of OUT over the bypass leg
    for index, lead in enumerate(HANDOVER_LEADS):
        arm = now
        freeze = arm + ARM_TO_FREEZE
        add("active", freeze + FREEZE_DELAY, freeze + 1.5 * PERIOD)
        out_phase = (CKP_PHASE + phase - lead * PS) % PERIOD
        first = out_phase + np.ceil((freeze + 0.1 * PERIOD - out_phase) / PERIOD) * PERIOD
        count = 6 if index in STOP_CASES else 3
        for k in range(count):
            rise = first + k * PERIOD - drive
            add("pr", rise, rise + PULSE)
            add("pf", rise + PERIOD / 2, rise + PERIOD / 2 + PULSE)
        last = first + (count - 1) * PERIOD
        end = last + 0.6 * PERIOD
        case = dict(kind="handover", lead=lead, arm=arm, first=first, last=last)
        if index in STOP_CASES:
            # the first missing pulses: OUT stops low
            last = first + 2 * PERIOD
            for key in ("pr", "pf"):
                del controls[key][0][-3:]
                del controls[key][1][-3:]
            case.update(kind="stop", last=last, missing=last + PERIOD)
            end = last + 3.0 * PERIOD
        elif index == TRIP_CASE:
            trip = last + 0.3 * PERIOD
            # TRIP2 is sticky in the phase comparator until the flags are cleared
            add("trip2", trip, trip + 2.5 * PERIOD)
            for key in ("pr", "pf"):
                for k in range(1, 4):
                    rise = first + (count - 1 + k) * PERIOD - drive + (0 if key == "pr" else PERIOD / 2)
                    add(key, rise, rise + PULSE)
            case.update(kind="trip", trip=trip)
            end = trip + 2.2 * PERIOD
        add("frz_f", freeze + PERIOD / 2 + FREEZE_DELAY, end)
        add("arm", arm, end)
        case["end"] = end + ARM_LOW + 0.5 * PERIOD
        cases.append(case)
        now = end + ARM_LOW

    # freezes in the windows with no crossing
    for t1 in WINDOW_PHASES:
        arm = now
        cki = CKP_PHASE + CKI_LAG
        freeze = cki + np.ceil((arm + ARM_TO_FREEZE - cki) / PERIOD) * PERIOD + t1 * PS
        add("active", freeze + FREEZE_DELAY, freeze + 1.5 * PERIOD)
        end = freeze + 3.0 * PERIOD
        add("frz_f", freeze + PERIOD / 2 + FREEZE_DELAY, end)
        add("arm", arm, end)
        cases.append(dict(kind="window", t1=t1, arm=arm, end=end + ARM_LOW + 0.5 * PERIOD))
        now = end + ARM_LOW
    stop = now + 1.5 * PERIOD
    controls["byp"] = ([], [])
    controls["tripen"] = ([2 * EDGE], [stop + 1e-9])
    return controls, cases, stop


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, ss, ff, ff_cold or process:temp:vdd:rfac")
    args = parser.parse_args()
    start = time.time()
    corner = deck.Corner(args.corner)
    vdd = corner.vdd

    # replica legs in bypass
    log(f"{corner.name}: bypass and replica latency")
    base = bypass(corner)
    log(f"leg phase {base['phase'] / PS:.1f} ps after CKP at CLKOUT, drive {base['drive'] / PS:.1f} ps")
    removed = []
    for edge in ("r", "f"):
        replica, detector = base[f"replica_{edge}"], base[f"detector_{edge}"]
        log(f"slope {'0.55' if edge == 'r' else '1.00'} mV/ps: detector {detector / PS:.1f} ps, "
            f"replica detector {replica / PS:.1f} ps")
        removed.append(replica - detector)
    deck.print_figure("replica_detector_r_ps", base["replica_r"] / PS, 1)
    deck.print_figure("replica_detector_f_ps", base["replica_f"] / PS, 1)
    deck.print_figure("detector_r_ps", base["detector_r"] / PS, 1)
    deck.print_figure("detector_f_ps", base["detector_f"] / PS, 1)
    deck.print_figure("replica_mismatch_ps", max(abs(value) for value in removed) / PS, 1)
    deck.print_figure("replica_sample_delay_ps", base["sample_delay"] / PS, 1)

    # handover, fallback and window cases in one run
    controls, cases, stop = schedule(base)
    log(f"{len(cases)} cases in {stop * 1e9:.1f} ns")
    vectors = ["v(clkout)", "v(clkmux)", "v(out)", "v(xcor.leg0)", "v(stop)", "v(d3)", "v(arm)", "v(trip2)"]
    data = run(corner, "cases", stop, controls, vectors)
    t = data["time"]
    rises = measure.edge_times(t, data["v(clkmux)"], vdd, 1)
    mux = base["mux"]
    # take the bypass phase from this run, since the replica legs settle over the first cycles
    legs = measure.edge_times(t, data["v(xcor.leg0)"], vdd, 1)
    bypass_phase = float(np.median((legs[legs > SETTLE] - CKP_PHASE) % PERIOD)) + mux
    log(f"bypass phase {bypass_phase / PS:.1f} ps at the mux, {base['mux_phase'] / PS:.1f} ps in the bypass run")

    def window_pulse(case):
        return measure.min_pulse_fraction(t, data["v(clkout)"], vdd, PERIOD, case["arm"], case["end"])

    window_low, handover_low, fallback, trip, handover = [], [], [], [], []
    out_rises = measure.edge_times(t, data["v(out)"], vdd, 1)
    for case in cases:
        narrow = window_pulse(case)
        if case["kind"] == "window":
            window_low.append(narrow)
            log(f"window T1 = {case['t1']} ps: narrowest pulse {100 * narrow:.1f} %")
            continue
        handover_low.append(narrow)
        first_out = after(out_rises, case["first"] - PERIOD / 4)
        on_out = [r for r in rises if r > first_out and r < case["end"]
                  and abs(((r - mux - first_out) % PERIOD + PERIOD / 2) % PERIOD - PERIOD / 2) < MATCH]
        if not on_out:
            raise BenchError(f"handover at lead {case['lead']} ps: CLKOUT never follows OUT")
        cycles = (on_out[0] - first_out) / PERIOD
        handover.append(cycles)
        note = f"lead {case['lead']} ps: narrowest pulse {100 * narrow:.1f} %, OUT at CLKOUT {cycles:.2f} cycles after its first edge"
        if case["kind"] in ("stop", "trip"):
            since = case["missing"] if case["kind"] == "stop" else case["trip"]
            back = [r for r in rises if r > since and r < case["end"]
                    and abs(((r - CKP_PHASE - bypass_phase) % PERIOD + PERIOD / 2) % PERIOD - PERIOD / 2) < MATCH]
            if not back:
                raise BenchError(f"{case['kind']} at lead {case['lead']} ps: no return to bypass")
            cycles = (back[0] - since) / PERIOD
            (fallback if case["kind"] == "stop" else trip).append(cycles)
            note += f", back in bypass {cycles:.2f} cycles after {'OUT stopped' if case['kind'] == 'stop' else 'TRIP2'}"
        log(note)

    deck.print_figure("min_pulse_pct", 100 * min(window_low), 1)
    deck.print_figure("handover_min_pulse_pct", 100 * min(handover_low), 1)
    deck.print_figure("handover_cycles", max(handover), 2)
    deck.print_figure("fallback_cycles", max(fallback), 2)
    deck.print_figure("trip_cycles", max(trip), 2)
    log(f"correction bench {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"correction bench failed: {error}", file=sys.stderr)
        sys.exit(1)
