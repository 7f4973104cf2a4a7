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
# The keepers and bistable flags leave gmin stepping no operating point, so the settle run starts
# at power-up (uic) and every other run from an operating point pinned to its node voltages.
# Steps of up to 3 ps moved no figure by more than 0.3 ps or 0.1 points against 2 ps at tt, ss and
# ff_cold, with 70 % of the points. At 4 ps the settle run lost convergence at ff_cold.
STEP = "tran 1p {stop:.4g} 0 3p{uic}"

HANDOVER_LEADS = [40, 460]
STOP_LEAD = 40
TRIP_LEAD = 460
WINDOW_PHASES = [240, 260, 480]

# The settle run starts at power-up in register bypass, drops it and stops at a whole number of
# periods, so every case run starts from its node voltages at time zero with its sources in phase.
SETTLE = 9 * PERIOD
BYPASS_FALL = 3.2e-9
REPLICA_FROM = 3.0e-9
CASE_START = 50 * PS
ARM_TO_FREEZE = 100 * PS
FREEZE_DELAY = 13 * PS


def clock_times(phase, start, stop):
    first = phase + np.ceil((start - phase) / PERIOD) * PERIOD
    return np.arange(first, stop, PERIOD)


def logic_drive(node, rises, falls, stop, vdd, high=False):
    """Digital bench signal, as a 50 ohm PWL source into an inverter, so it has real edges"""
    events = sorted([(t, 1) for t in rises if t < stop - EDGE] + [(t, 0) for t in falls if t < stop - EDGE])
    level = 0 if high else 1
    points = [(0.0, vdd * level)]
    for when, rise in events:
        target = 0.0 if rise else vdd
        if (target == 0.0) == (level == 0):
            continue
        points += [(when - EDGE / 2, vdd if level else 0.0), (when + EDGE / 2, target)]
        level = 0 if rise else 1
    points.append((stop, points[-1][1]))
    text = " ".join(f"{t:.5g} {v:.4g}" for t, v in points)
    return (f"v{node} {node}_src 0 pwl({text})\nr{node} {node}_src {node}_in 50\n"
            f"n{node}n {node} {node}_in 0 0 nmos_lvt l=20n nfin=2\n"
            f"n{node}p {node} {node}_in vdd vdd pmos_lvt l=20n nfin=2\n"
            f"c{node} {node} 0 {{0.15f*wfac}}\n")


def clock_drive(node, phase, stop, vdd):
    rises = clock_times(phase, 0.0, stop)
    falls = clock_times(phase + PERIOD / 2, 0.0, stop)
    return logic_drive(node, rises, falls, stop, vdd, high=bool((-phase) % PERIOD < PERIOD / 2))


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


CONTROLS = ("arm", "byp", "tripen", "trip2", "active", "frz_f", "pr", "pf")


def stage(corner, stop, controls, extra=""):
    vdd = corner.vdd
    text = "vdd vdd 0 {vdd}\n"
    text += clock_drive("ckp", CKP_PHASE, stop, vdd)
    text += clock_drive("ckn", CKP_PHASE + PERIOD / 2, stop, vdd)
    text += clock_drive("cki", CKP_PHASE + CKI_LAG, stop, vdd)
    text += triangle("h1", CKP_PHASE + CKI_LAG + PEAK_LAG, SLOPE_H1, stop, vdd)
    text += triangle("h4", CKP_PHASE + CKI_LAG + PEAK_LAG, SLOPE_H4, stop, vdd, invert=True)
    text += "ibias vdd vbn 5u\nnbias vbn vbn 0 0 nmos_rvt l=40n nfin=2\n"
    for name in CONTROLS:
        rises, falls, high = controls.get(name, ([], [], False))
        text += logic_drive(name, rises, falls, stop, vdd, high)
    text += ("xcor ckp ckn cki h1 h4 vbn out pr pf active frz_f arm byp tripen trip2 clkmux d1 d2 d3 stop"
             " vdd 0 correction\n"
             "xsr pr pf out outb vdd 0 srflop\n"
             "xbias vbn_ob vbp_ob vcm_ob vwl_ob vwh_ob vdd 0 bias\n"
             "xob clkmux 0 0 0 0 clkout vbn_ob vbp_ob vdd 0 outbuf\n"
             f"cload clkout 0 {ROOT_LOAD}\n")
    return text + extra


def run(corner, name, stop, controls, vectors, extra="", presets="", snapshot=False):
    text = corner.preamble(f"correction bench, {name}") + stage(corner, stop, controls, extra) + presets
    lines = ["set filetype=ascii", STEP.format(stop=stop + 5 * PS, uic="" if presets else " uic"), f"wrdata {name}.txt " + " ".join(vectors)]
    if snapshot:
        lines.append(f"write {name}.raw")
    deck.simulate(corner, name, text + deck.control(lines))
    # the first time point can be written twice, so keep the later copy
    path = corner.folder / f"{name}.txt"
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(vectors) + 1 or table.shape[0] < 100:
        raise BenchError(f"{path}: {table.shape} does not match {len(vectors)} vectors")
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    np.savetxt(path, table[keep])
    return deck.read_table(path, vectors)


def snapshot_presets(nodes, skip):
    """.ic lines for every node of the stage, from the end of the settle run"""
    lines = []
    for name, value in nodes.items():
        if not name.startswith("v("):
            continue
        # device internal nodes are preset too, or the drains start the run from zero
        node = name[2:-1]
        if node == "vdd" or node.endswith("_src") or node.startswith(skip):
            continue
        lines.append(f".ic v({node})={value:.6g}")
    if len(lines) < 200:
        raise BenchError(f"the settle snapshot holds only {len(lines)} nodes")
    return "\n".join(lines) + "\n"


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


def wrap(value):
    """Phase folded into half a period either side of zero"""
    return (value + PERIOD / 2) % PERIOD - PERIOD / 2


def on_phase(rises, phase, start, stop):
    """Rising edges within MATCH of phase + k * period"""
    return [r for r in rises if start < r < stop and abs(wrap(r - phase)) < MATCH]


def window_skews(t1):
    """Skew left by leg0 and by leg1 for a freeze t1 after a CKI edge

    The replica legs stand for an FB edge at CKP, so leg0 leaves the FB edge's own distance from
    CKP and leg1 half a period more.
    """
    leg0 = wrap(t1 + CKI_LAG)
    return leg0, wrap(leg0 + PERIOD / 2)


def settle(corner):
    """Power-up in register bypass, then the replica legs: phases, replica latency, snapshot"""
    vdd = corner.vdd
    stop = SETTLE
    pulse_at = REPLICA_FROM + 0.25 * PERIOD
    # clear the flop first, because it can power up set (ss_cold)
    clear_at = pulse_at - PERIOD / 2
    controls = {"byp": ([], [BYPASS_FALL], True), "tripen": ([], [], True),
                "pr": ([pulse_at], [pulse_at + PULSE], False),
                "pf": ([clear_at, pulse_at + PERIOD / 2], [clear_at + PULSE, pulse_at + PERIOD / 2 + PULSE], False)}
    # reference detectors against a held mid level, as the loop's own detectors see it
    extra = ("vref href_src 0 {vdd/2}\nrref href_src href 50\ncref href 0 " + HOLD_CAP + "\n"
             "xref1 h1 href 0 vdd 0 pref1 fref1 vbn vdd 0 detector\n"
             "xref4 h4 href 0 vdd 0 pref4 fref4 vbn vdd 0 detector\n")
    vectors = ["v(ckp)", "v(h1)", "v(h4)", "v(xcor.hr)", "v(xcor.hf)", "v(xcor.rset)",
               "v(xcor.rclr)", "v(xcor.leg0)", "v(clkmux)", "v(clkout)", "v(out)",
               "v(href)", "v(pref1)", "v(pref4)"]
    data = run(corner, "settle", stop, controls, vectors, extra, snapshot=True)
    t = data["time"]

    def edges(name, direction, start=REPLICA_FROM):
        found = measure.edge_times(t, data[name], vdd, direction)
        return found[found > start]

    # replica crossings and pulses
    window = t > REPLICA_FROM
    figures = {}
    for key, node, fired in (("replica_r", "h1", "rset"), ("replica_f", "h4", "rclr")):
        held = "hr" if node == "h1" else "hf"
        figures[key] = latency(crossing_times(t[window], data[f"v({node})"][window],
                                              data[f"v(xcor.{held})"][window], -1), edges(f"v(xcor.{fired})", 1))
    for key, node, pulse in (("detector_r", "h1", "pref1"), ("detector_f", "h4", "pref4")):
        figures[key] = latency(crossing_times(t[window], data[f"v({node})"][window], data["v(href)"][window], -1),
                               edges(f"v({pulse})", 1))

    # sampling instant, from the held level on the ramp before the peak
    ckp = edges("v(ckp)", 1, 0.5 * PERIOD)
    peak = CKP_PHASE + CKI_LAG + PEAK_LAG
    top = vdd / 2 + SLOPE_H1 * PERIOD / 4
    samples = []
    for edge in ckp[ckp < stop - 0.5 * PERIOD]:
        held = np.interp(edge + 0.4 * PERIOD, t, data["v(xcor.hr)"])
        ramp_peak = peak + np.ceil((edge - peak) / PERIOD) * PERIOD
        samples.append(ramp_peak - (top - held) / SLOPE_H1 - edge)
    figures["sample_delay"] = float(np.median(samples))

    # direct leg while in register bypass, then the CLK_IN leg
    rises = measure.edge_times(t, data["v(clkout)"], vdd, 1)
    direct = rises[(rises > 0.5 * PERIOD) & (rises < BYPASS_FALL + 0.1 * PERIOD)]
    if direct.size == 0:
        raise BenchError("settle: CLKOUT does not toggle in register bypass")
    figures["direct"] = float(np.median(wrap(direct - CKP_PHASE)))
    figures["direct_from"] = float(direct[0])
    leg = edges("v(xcor.leg0)", 1)
    mux = edges("v(clkmux)", 1)
    taken = [edge for edge in leg if edge > BYPASS_FALL + PERIOD and edge < mux[-1]]
    if not taken:
        raise BenchError("settle: the CLK_IN leg never reaches the mux after register bypass")
    figures["leg0"] = float(np.median((leg - CKP_PHASE) % PERIOD))
    figures["mux"] = float(np.median([after(mux, edge) - edge for edge in taken]))
    figures["bypass_pulse"] = measure.min_pulse_fraction(t, data["v(clkout)"], vdd, PERIOD,
                                                         direct[0] - 0.1 * PERIOD, stop)
    out_rise = after(edges("v(out)", 1), pulse_at - PERIOD / 4)
    figures["drive"] = out_rise - pulse_at
    skip = ("xref", "href", "pref", "fref", "n.xref")
    presets = snapshot_presets(deck.read_ascii_raw(corner.folder / "settle.raw", stop), skip)
    return figures, presets


def pulses(controls, first, count, drive):
    """Set and clear pulses that make count OUT pulses from first on"""
    for k in range(count):
        rise = first + k * PERIOD - drive
        controls["pr"][0].append(rise)
        controls["pr"][1].append(rise + PULSE)
        controls["pf"][0].append(rise + PERIOD / 2)
        controls["pf"][1].append(rise + PERIOD / 2 + PULSE)


def blank():
    controls = {name: ([], [], False) for name in CONTROLS}
    controls["tripen"] = ([], [], True)
    return controls


def handover_case(base, lead):
    """ARM, freeze and OUT leading the CLK_IN leg by lead; OUT stops or TRIP2 rises after the handover"""
    controls = blank()
    freeze = CASE_START + ARM_TO_FREEZE
    controls["arm"] = ([CASE_START], [], False)
    controls["active"] = ([freeze + FREEZE_DELAY], [freeze + 1.5 * PERIOD], False)
    controls["frz_f"] = ([freeze + PERIOD / 2 + FREEZE_DELAY], [], False)
    out_phase = CKP_PHASE + base["leg0"] - lead * PS
    first = out_phase + np.ceil((freeze + 0.1 * PERIOD - out_phase) / PERIOD) * PERIOD
    case = dict(kind="handover", lead=lead, arm=CASE_START, first=first)
    if lead == STOP_LEAD:
        # two OUT pulses, the second one through the mux, then OUT stays low
        pulses(controls, first, 2, base["drive"])
        case.update(kind="stop", missing=first + 2 * PERIOD, end=first + 4.4 * PERIOD)
    elif lead == TRIP_LEAD:
        trip = first + 1.3 * PERIOD
        # TRIP2 is sticky in the phase comparator until the flags are cleared
        controls["trip2"] = ([trip], [], False)
        pulses(controls, first, 5, base["drive"])
        case.update(kind="trip", trip=trip, end=trip + 2.4 * PERIOD)
    else:
        pulses(controls, first, 3, base["drive"])
        case.update(end=first + 2.6 * PERIOD)
    return controls, case


def window_case(t1):
    """Freeze t1 after a CKI edge with no crossing: ACTIVE closes with both detectors silent"""
    controls = blank()
    cki = CKP_PHASE + CKI_LAG
    freeze = cki + np.ceil((CASE_START + ARM_TO_FREEZE - cki) / PERIOD) * PERIOD + t1 * PS
    arm = freeze - ARM_TO_FREEZE
    close = freeze + 1.5 * PERIOD
    controls["arm"] = ([arm], [], False)
    controls["active"] = ([freeze + FREEZE_DELAY], [close], False)
    controls["frz_f"] = ([freeze + PERIOD / 2 + FREEZE_DELAY], [], False)
    return controls, dict(kind="window", t1=t1, arm=arm, close=close, end=close + 1.9 * PERIOD)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, ss, ff, ff_cold or process:temp:vdd:rfac")
    args = parser.parse_args()
    start = time.time()
    corner = deck.Corner(args.corner)
    vdd = corner.vdd

    # power-up, register bypass and replica legs
    log(f"{corner.name}: power-up in register bypass, replica legs and latency")
    base, presets = settle(corner)
    log(f"register bypass from {base['direct_from'] * 1e9:.2f} ns after power-up")
    log(f"direct leg {base['direct'] / PS:.1f} ps after CKP at CLKOUT, CLK_IN leg "
        f"{base['leg0'] / PS:.1f} ps, mux {base['mux'] / PS:.1f} ps, drive {base['drive'] / PS:.1f} ps")
    removed = []
    for edge, slope in (("r", "0.55"), ("f", "1.00")):
        replica, detector = base[f"replica_{edge}"], base[f"detector_{edge}"]
        log(f"slope {slope} mV/ps: detector {detector / PS:.1f} ps, replica detector {replica / PS:.1f} ps")
        removed.append(replica - detector)
    deck.print_figure("replica_detector_r_ps", base["replica_r"] / PS, 1)
    deck.print_figure("replica_detector_f_ps", base["replica_f"] / PS, 1)
    deck.print_figure("detector_r_ps", base["detector_r"] / PS, 1)
    deck.print_figure("detector_f_ps", base["detector_f"] / PS, 1)
    deck.print_figure("replica_mismatch_ps", max(abs(value) for value in removed) / PS, 1)
    deck.print_figure("replica_sample_delay_ps", base["sample_delay"] / PS, 1)
    deck.print_figure("bypass_min_pulse_pct", 100 * base["bypass_pulse"], 1)

    vectors = ["v(clkout)", "v(clkmux)", "v(out)", "v(xcor.leg0)", "v(d3)"]
    leg_phase = CKP_PHASE + base["leg0"] + base["mux"]
    handover, handover_low, fallback, trip = [], [], [], []
    for lead in HANDOVER_LEADS:
        controls, case = handover_case(base, lead)
        log(f"handover, OUT {lead} ps ahead of the CLK_IN leg" + (f", then {case['kind']}" if case["kind"] != "handover" else ""))
        data = run(corner, f"lead{lead}", case["end"], controls, vectors, presets=presets)
        t = data["time"]
        rises = measure.edge_times(t, data["v(clkmux)"], vdd, 1)
        narrow = measure.min_pulse_fraction(t, data["v(clkout)"], vdd, PERIOD, case["arm"], case["end"])
        handover_low.append(narrow)
        first_out = after(measure.edge_times(t, data["v(out)"], vdd, 1), case["first"] - PERIOD / 4)
        on_out = on_phase(rises, first_out + base["mux"], first_out, case["end"])
        if not on_out:
            raise BenchError(f"handover at lead {lead} ps: CLKOUT never follows OUT")
        handover.append((on_out[0] - base["mux"] - first_out) / PERIOD)
        note = f"narrowest pulse {100 * narrow:.1f} %, OUT at the mux {handover[-1]:.2f} cycles after its first edge"
        if case["kind"] in ("stop", "trip"):
            since = case["missing"] if case["kind"] == "stop" else case["trip"]
            back = on_phase(rises, leg_phase, since, case["end"])
            if not back:
                raise BenchError(f"{case['kind']} at lead {lead} ps: no return to the CLK_IN leg")
            cycles = (back[0] - since) / PERIOD
            (fallback if case["kind"] == "stop" else trip).append(cycles)
            note += f", CLK_IN leg back {cycles:.2f} cycles after {'OUT stopped' if case['kind'] == 'stop' else 'TRIP2'}"
        log(note)

    window_low, excess = [], []
    for t1 in WINDOW_PHASES:
        controls, case = window_case(t1)
        log(f"freeze at T1 = {t1} ps with no crossing")
        data = run(corner, f"window{t1}", case["end"], controls, vectors, presets=presets)
        t = data["time"]
        narrow = measure.min_pulse_fraction(t, data["v(clkout)"], vdd, PERIOD, case["arm"], case["end"])
        window_low.append(narrow)
        rises = measure.edge_times(t, data["v(clkmux)"], vdd, 1)
        settled = case["close"] + 1.2 * PERIOD
        straight = on_phase(rises, leg_phase, settled, case["end"])
        inverse = on_phase(rises, leg_phase + PERIOD / 2, settled, case["end"])
        if bool(straight) == bool(inverse):
            raise BenchError(f"window T1 = {t1} ps: CLKOUT follows neither leg or both")
        d3 = float(np.interp(case["end"], t, data["v(d3)"])) > vdd / 2
        skews = window_skews(t1 * PS)
        picked = abs(skews[1] if inverse else skews[0])
        excess.append(picked - min(abs(value) for value in skews))
        log(f"narrowest pulse {100 * narrow:.1f} %, D3 = {int(d3)}, CLKOUT on "
            f"{'the inverse leg' if inverse else 'the CLK_IN leg'}, skew {picked / PS:.0f} ps against "
            f"{abs(skews[0]) / PS:.0f} ps on the CLK_IN leg and {abs(skews[1]) / PS:.0f} ps on its inverse")
        if bool(inverse) != d3:
            raise BenchError(f"window T1 = {t1} ps: the mux does not follow D3")

    deck.print_figure("min_pulse_pct", 100 * min(window_low + handover_low + [base["bypass_pulse"]]), 1)
    deck.print_figure("handover_min_pulse_pct", 100 * min(handover_low), 1)
    deck.print_figure("handover_cycles", max(handover), 2)
    deck.print_figure("fallback_cycles", max(fallback), 2)
    deck.print_figure("trip_cycles", max(trip), 2)
    deck.print_figure("d3_excess_skew_ps", max(excess) / PS, 1)
    log(f"correction bench {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"correction bench failed: {error}", file=sys.stderr)
        sys.exit(1)
