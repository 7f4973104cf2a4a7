#!/usr/bin/env python3
"""Closed loop of domsaw on behavioural blocks."""

import argparse
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from model import deck  # noqa: E402

DECK = HERE / "loop.sp"
PERIOD = 500e-12
SETTLED = 15e-12
LOCK_WINDOW = 40e-12
LAST_CYCLES = 16
STOP = 15e-9
SKEWS_PS = [150, 60, 350, 450, 5, 250, 490]


def supply(deck_text):
    """Supply of the typical corner, whose header the deck includes as corner.spice."""
    if not re.search(r"^\.include\s+corner\.spice$", deck_text, re.M):
        raise ValueError("the deck does not include corner.spice")
    return deck.corners()["tt"][2]


SPICE = HERE.parent.parent / "spice"
OSDI = deck.osdi_path()
TRANSISTOR = []


def swap_blocks(text):
    """Replace the stand-ins named in TRANSISTOR by the transistor blocks of spice/."""
    for block in TRANSISTOR:
        real = [SPICE / f"{block}.sp"] + ([SPICE / "hold_trim.sp"] if block == "hold" else [])
        text, count = re.subn(r"^\.include %s\.sp$" % block,
                              "\n".join(".include " + str(path) for path in real), text, flags=re.M)
        if count != 1 or not all(path.exists() for path in real):
            raise ValueError("no stand-in or no transistor block for %s" % block)
    if TRANSISTOR:
        text = text.replace("set num_threads=1\n", "set num_threads=1\npre_osdi %s\n" % OSDI)
    return text


def write_case(scratch, name, params, stop):
    """Copy the deck with absolute includes, the case's parameters and its own output."""
    text = swap_blocks(DECK.read_text())
    header = scratch / "corner.spice"
    header.write_text(deck.corner_header("tt", *deck.corners()["tt"]))
    text = re.sub(r"^\.include\s+corner\.spice$", ".include " + str(header), text, flags=re.M)
    text = re.sub(r"^\.include\s+(?!/)(\S+)",
                  lambda m: ".include " + str((DECK.parent / m.group(1)).resolve()),
                  text, flags=re.M)
    for key, value in params.items():
        text, count = re.subn(r"(^\.param\b.*\b%s=)\S+" % key, r"\g<1>%s" % value, text, flags=re.M)
        if count != 1:
            raise ValueError("parameter %s not found once in %s" % (key, DECK))
    text, count = re.subn(r"^tran 1p \S+", "tran 1p %.4gn" % (stop * 1e9), text, flags=re.M)
    if count != 1:
        raise ValueError("no tran line in %s" % DECK)
    text = text.replace("wrdata loop.dat", "wrdata %s.dat" % name)
    path = scratch / (name + ".sp")
    path.write_text(text)
    return path


def simulate(scratch, name, params, stop=STOP):
    """Run one case and return its columns and its wall-clock time."""
    deck = write_case(scratch, name, params, stop)
    data = scratch / (name + ".dat")
    log = scratch / (name + ".log")
    data.unlink(missing_ok=True)
    start = time.time()
    with open(log, "w") as out:
        subprocess.run(["ngspice", "-b", deck.name], cwd=scratch, stdout=out,
                       stderr=subprocess.STDOUT, check=False)
    elapsed = time.time() - start
    if not data.exists():
        raise RuntimeError("ngspice wrote no data for %s, see %s" % (name, log))
    names = data.open().readline().split()
    values = np.loadtxt(data, skiprows=1)
    if values.ndim != 2 or values.shape[0] < 100 or values[-1, 0] < 0.99 * stop:
        raise RuntimeError("ngspice stopped early in %s, see %s" % (name, log))
    columns = {key.replace("v(", "").replace(")", "").replace("xcore.", ""): values[:, i]
               for i, key in enumerate(names)}
    return columns, elapsed


def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, linearly interpolated."""
    above = v >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def skew_of(edges, reference):
    """Skew of each edge to the nearest reference edge, wrapped into half a period."""
    if len(edges) == 0 or len(reference) == 0:
        return np.array([])
    nearest = reference[np.abs(edges[:, None] - reference[None, :]).argmin(axis=1)]
    return (edges - nearest + PERIOD / 2) % PERIOD - PERIOD / 2


def fb_edges(columns, vdd):
    """FB edges and their skews to CLK_IN, rising and falling."""
    t = columns["time"]
    edges = {}
    for polarity, rising in (("rise", True), ("fall", False)):
        clock = crossings(t, columns["clk_in"], vdd / 2, rising)
        fb = crossings(t, columns["fb"], vdd / 2, rising)
        edges[polarity] = (fb, skew_of(fb, clock))
    return edges


def bypass_skew(edges, t_arm):
    """Mean skew of the four cycles before ARM, in 0 to one period."""
    result = {}
    for polarity, (e, s) in edges.items():
        pick = (e < t_arm) & (e > t_arm - 4 * PERIOD)
        if not pick.any():
            raise RuntimeError("no FB %s edge before ARM" % polarity)
        result["bypass_skew_%s_ps" % polarity] = float(np.mean(s[pick] % PERIOD)) * 1e12
    return result


def analyse(columns, vdd, t_arm):
    """Skew per edge, settling, the last cycles and the lock verdict of one run."""
    t = columns["time"]
    level = vdd / 2
    edges = fb_edges(columns, vdd)
    result = bypass_skew(edges, t_arm)

    active = crossings(t, columns["active"], level, True)
    if len(active) == 0:
        raise RuntimeError("ACTIVE never rose, so nothing froze")
    fb_rise = edges["rise"][0]
    t_freeze = fb_rise[fb_rise < active[0]][-1]
    result["freeze_edge_ns"] = t_freeze * 1e9

    times = np.concatenate([edges["rise"][0], edges["fall"][0]])
    skews = np.concatenate([edges["rise"][1], edges["fall"][1]])
    order = np.argsort(times)
    times, skews = times[order], skews[order]

    # a missing FB edge counts as an edge outside any band
    late = times > t_freeze
    gaps = np.where(late[1:] & (np.diff(times) > 0.75 * PERIOD))[0] + 1
    result["fb_missing_edges"] = int(np.sum(np.round(np.diff(times)[gaps - 1] / (PERIOD / 2)) - 1))

    def settled_from(band):
        """Time of the first edge after which every FB edge stays within band."""
        outside = np.abs(skews) > band
        outside[gaps - 1] = True
        index = np.where(late & outside)[0]
        first = index[-1] + 1 if len(index) else np.where(late)[0][0]
        return times[first] if first < len(times) else np.nan

    t_aligned = settled_from(SETTLED)
    result["cycles_to_15ps"] = (t_aligned - t_freeze) / PERIOD

    tail = times > t[-1] - LAST_CYCLES * PERIOD
    for polarity in ("rise", "fall"):
        e, s = edges[polarity]
        pick = e > t[-1] - LAST_CYCLES * PERIOD
        result["last16_mean_%s_ps" % polarity] = float(np.mean(s[pick])) * 1e12
        result["last16_spread_%s_ps" % polarity] = float(np.ptp(s[pick])) * 1e12
    result["last16_max_abs_ps"] = float(np.max(np.abs(skews[tail]))) * 1e12

    # locked: the last cycles within the lock window, and no TRIP2 once there
    t_within = settled_from(LOCK_WINDOW)
    trip = crossings(t, columns["trip2"], level, True)
    result["trip2_rises"] = len(trip)
    in_window = np.isfinite(t_within) and t_within <= t[-1] - LAST_CYCLES * PERIOD
    result["locked"] = int(bool(in_window) and not np.any(trip > t_within))

    # narrowest FB pulse after the freeze, to catch runts from the mux
    rise, fall = edges["rise"][0], edges["fall"][0]
    widths = []
    for start in rise[rise > t_freeze]:
        after = fall[fall > start]
        if len(after):
            widths.append(after[0] - start)
    for start in fall[fall > t_freeze]:
        after = rise[rise > start]
        if len(after):
            widths.append(after[0] - start)
    result["fb_min_pulse_ps"] = min(widths) * 1e12 if widths else np.nan

    for flag in ("d1", "d2", "d3", "slope_r", "slope_f", "early", "late", "lost"):
        result[flag] = int(columns[flag][-1] > level)
    # leg that the correction stage settles on: 0 CLK_IN, 1 inverted CLK_IN, 2 OUT
    if columns["trip2"][-1] > level:
        result["leg"] = 0
    elif result["d1"] and result["d2"]:
        result["leg"] = 2
    else:
        result["leg"] = result["d3"]
    return result, times, skews


def report(tag, result, times=None, skews=None):
    for key, value in result.items():
        if isinstance(value, float):
            print("%s.%s = %.2f" % (tag, key, value))
        else:
            print("%s.%s = %s" % (tag, key, value))
    if times is not None:
        for k, (when, skew) in enumerate(zip(times, skews)):
            print("%s.edge_%03d_at_%.4fns = %.2f" % (tag, k, when * 1e9, skew * 1e12))
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scratch", default="/tmp/behavioural", help="run folder")
    parser.add_argument("--trim", type=int, default=None,
                        help="trim code for both edges (default: found from the 150 ps case)")
    parser.add_argument("--skews", default=",".join(str(s) for s in SKEWS_PS),
                        help="initial skews in ps, comma separated")
    parser.add_argument("--edges", action="store_true", help="print the skew of every FB edge")
    parser.add_argument("--transistor", default="",
                        help="blocks to take from spice/ instead of their stand-ins, comma separated")
    args = parser.parse_args()
    TRANSISTOR.extend(block for block in args.transistor.split(",") if block)
    scratch = pathlib.Path(args.scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    deck_text = DECK.read_text()
    vdd = supply(deck_text)
    t_arm = float(re.search(r"\bt_arm=([0-9.]+)n", deck_text).group(1)) * 1e-9

    # calibrate the tree for the wanted bypass skew
    print("calibrating the tree delay in bypass", flush=True)
    probe_tree = 100e-12
    columns, elapsed = simulate(scratch, "calibrate",
                                {"tree_delay": "%gp" % (probe_tree * 1e12), "bypass": 1}, stop=3e-9)
    result = bypass_skew(fb_edges(columns, vdd), 2.9e-9)
    offset = result["bypass_skew_rise_ps"] * 1e-12 - probe_tree
    print("bypass_path_ps = %.2f" % (offset * 1e12))
    print("runtime_s.calibrate = %.1f" % elapsed, flush=True)

    skews = [float(s) for s in args.skews.split(",")]
    trims = [0] if args.trim is None else [args.trim]
    total = 0.0
    first = True
    pending_trim = args.trim is None
    while trims:
        trim = trims.pop(0)
        for skew in skews:
            tree = (skew * 1e-12 - offset) % PERIOD
            name = "skew%03d_trim%+d" % (skew, trim)
            print("running %s, tree delay %.1f ps" % (name, tree * 1e12), flush=True)
            columns, elapsed = simulate(scratch, name, {"tree_delay": "%.3fp" % (tree * 1e12),
                                                        "trim_r": trim, "trim_f": trim})
            total += elapsed
            result, times, edge_skews = analyse(columns, vdd, t_arm)
            tag = "s%03d_t%+d" % (skew, trim)
            report(tag, result, times if (args.edges or first) else None, edge_skews)
            first = False
            print("%s.runtime_s = %.1f" % (tag, elapsed), flush=True)
            if pending_trim and skew == skews[0]:
                # one code for both edges, 2 ps a step, positive codes delay FB
                residual = (result["last16_mean_rise_ps"] + result["last16_mean_fall_ps"]) / 2
                found = int(round(-residual / 2.0))
                print("trim_found = %d" % found, flush=True)
                if found != 0:
                    trims.append(found)
                pending_trim = False
    print("runtime_s.total = %.1f" % total)


if __name__ == "__main__":
    main()
