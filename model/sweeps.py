"""Alignment and duty sweeps"""
import numpy as np

from model import correction, crossing, phasecomp
from model.params import BANDS, FIT_FREQUENCY, LATENCY_CODE_MAX, OFFSET_STEPS
from model.triangle import Triangle

ALIGN_WINDOW = 15e-12
SKEW_STEP = 5e-12
TREES = np.arange(0.0, 1000e-12 + 1e-15, 25e-12)


def search_band(fit, frequency=FIT_FREQUENCY):
    """Highest band whose triangle stays below VWIN_HI and reaches VWIN_LO, as the band search picks"""
    for band in range(BANDS - 1, -1, -1):
        tri = Triangle(fit, band, frequency)
        top = fit.vcm + tri.swing * tri.high_value
        if top < fit.vwin_hi and fit.vcm - tri.swing * tri.high_value < fit.vwin_lo:
            return band
    raise ValueError(f"fit {fit.corner}: no band keeps the swing inside VWIN_LO and VWIN_HI at {frequency:.3g} Hz")


def escape_order(start=0):
    """Step counts the escape check reads, one step at a time, wrapping past four by removing them"""
    return list(range(start, OFFSET_STEPS + 1)) + list(range(start - 1, -1, -1))


def escape_steps(fit, tri, rise, high):
    """Offset steps the escape check settles on for bypass FB rising edges at rise, NaN where none does"""
    delays, falls = crossing.step_delays(fit)
    chosen = np.full(np.shape(rise), np.nan)
    for steps in escape_order(0):
        edge = rise + delays[steps]
        near = phasecomp.near_fb(fit, tri, edge, True) | \
            phasecomp.near_fb(fit, tri, rise + falls[steps] + high, False)
        chosen = np.where(np.isnan(chosen) & ~near, steps, chosen)
    return chosen


def cancelling_codes(fit, band, frequency=FIT_FREQUENCY, duty=0.5):
    """Latency codes that cancel each edge's residual, from one acquisition on the middle of a ramp"""
    tri = Triangle(fit, band, frequency, duty)
    _, high = bypass_geometry(fit, tri)
    rise = (fit.cki_lag + tri.period / 4 - crossing.sample_lag(fit, "r")) % tri.period
    tree = (rise - fit.replica_latency) % tri.period
    codes = np.zeros(2)
    for _ in range(3):
        found = crossing.acquisition(fit, tri, rise, rise + high, (codes[0], codes[1], 0, 0), tree=tree)
        for index, (name, node) in enumerate((("r", "c1"), ("f", "c4"))):
            slope = abs(float(tri.slope(found[f"crossing_{name}"], node)))
            codes[index] = np.clip(np.round(codes[index] - found[f"skew_{name}"] * slope / fit.lsb_latency),
                                   -LATENCY_CODE_MAX, LATENCY_CODE_MAX)
    return int(codes[0]), int(codes[1])


def bypass_geometry(fit, tri):
    """CLK_IN leg's rising edge at CLKOUT and its high time, without offset steps"""
    rise, fall = correction.replica_edges(fit, tri, tri.origin)
    return float(rise), float(fall - rise)


def acquire(fit, tri, skew, delay, codes, offsets):
    """One acquisition from bypass at each point: escape check, freeze, handover

    skew is the bypass FB rising edge after CLK_IN's with no offset step and delay the tree's. Returns
    the freezing edge, the first aligned FB edges, the last bypass FB edges and their skews.
    """
    period = tri.period
    leg_rise, high = bypass_geometry(fit, tri)
    steps = escape_steps(fit, tri, skew, high)
    delays, falls = crossing.step_delays(fit)
    chosen = np.nan_to_num(steps).astype(int)
    extra = np.where(np.isnan(steps), 0.0, delays[chosen])
    extra_fall = np.where(np.isnan(steps), 0.0, falls[chosen])
    high_steps = high + extra_fall - extra

    # Freeze on the FB edges in bypass, the rising one first
    freeze = (skew + extra) % period + period
    found = crossing.acquisition(fit, tri, freeze, freeze + high_steps, (codes[0], codes[1], 0, 0), offsets, extra,
                                 delay, steps_fall=extra_fall)

    # Check both pulses against ACTIVE, which closes an FB period after the falling freeze
    closes = freeze + high_steps + period
    fired = (found["pulse_r"] < closes) & (found["pulse_f"] < closes)

    # Hand over at CLKOUT and find the aligned FB edges
    passed, leg_fall, low_pulse = correction.handover(found["clkout_rise"], found["clkout_fall"], leg_rise + extra,
                                                      high_steps, period)
    first_fall = found["clkout_fall"] + np.ceil((passed - found["clkout_fall"]) / period) * period
    aligned_rise, aligned_fall = passed + delay, first_fall + delay
    return {"steps": steps, "freeze": freeze, "fired": fired & ~np.isnan(steps) & np.isfinite(passed),
            "aligned_rise": aligned_rise, "aligned_fall": aligned_fall,
            "last_bypass_rise": leg_fall - high_steps + delay, "last_bypass_fall": leg_fall + delay,
            "bypass_skew_rise": crossing.wrap(skew + extra, period),
            "bypass_skew_fall": crossing.wrap(skew + extra_fall + high - tri.duty * period, period),
            "skew_rise": crossing.wrap(aligned_rise, period),
            "skew_fall": crossing.wrap(aligned_fall - tri.duty * period, period),
            "low_pulse": low_pulse, "high": high_steps, "slope_r": found["slope_r"], "slope_f": found["slope_f"]}


def first_good(found, direction, period, window):
    """First FB edge after the freeze past which every edge stays within the window"""
    freeze = found["freeze"]
    if direction == "rise":
        bypass_next, last_bypass = freeze + period, found["last_bypass_rise"]
    else:
        bypass_next, last_bypass = freeze + found["high"], found["last_bypass_fall"]
    bypass_good = np.abs(found[f"bypass_skew_{direction}"]) <= window
    aligned = found[f"aligned_{direction}"]
    return np.where(bypass_good & (bypass_next <= last_bypass), bypass_next, aligned)


def worst_point(values, *axes):
    """Largest value, ignoring NaN, the axis values where it occurs and its index"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.all(np.isnan(values)):
        raise ValueError("no value to pick a worst from")
    index = np.unravel_index(np.nanargmax(values), values.shape)
    return float(values[index]), tuple(float(axis[position]) for axis, position in zip(axes, index)), index


def tree_delays(fit, tri, trees, skews):
    """Longest tree delay up to each nominal tree that puts the bypass FB edge at each skew, NaN below 0"""
    leg_rise, _ = bypass_geometry(fit, tri)
    trees, skews = np.meshgrid(np.asarray(trees, dtype=float), np.asarray(skews, dtype=float), indexing="ij")
    delay = trees - (leg_rise + trees - skews) % tri.period
    return np.where(delay >= -1e-18, np.maximum(delay, 0.0), np.nan), skews


def alignment_sweep(fit, frequency=FIT_FREQUENCY, duty=0.5, trees=TREES, skews=None, codes=None, band=None,
                    offsets=(0.0, 0.0), window=ALIGN_WINDOW):
    """Input cycles from the freezing FB edge until every FB edge stays within the window

    Each point is a nominal tree (0 to 1,000 ps) and a bypass skew with no offset step; its tree delay
    is the longest one up to the nominal tree that gives that skew. codes are (TRIM_R, TRIM_F), by
    default those that cancel the residual. A point that never aligns counts as infinite.
    """
    band = search_band(fit, frequency) if band is None else band
    tri = Triangle(fit, band, frequency, duty)
    period = tri.period
    skews = np.arange(0.0, period - 1e-15, SKEW_STEP) if skews is None else np.asarray(skews, dtype=float)
    codes = cancelling_codes(fit, band, frequency, duty) if codes is None else tuple(codes)
    delay, skew = tree_delays(fit, tri, trees, skews)
    found = acquire(fit, tri, skew, np.nan_to_num(delay), codes, offsets)

    # Count from the freezing edge to the later of the first good rising and falling edges
    good = np.maximum(first_good(found, "rise", period, window), first_good(found, "fall", period, window))
    counts = np.ceil((good - found["freeze"]) / period - 1e-9)
    aligned = (np.abs(found["skew_rise"]) <= window) & (np.abs(found["skew_fall"]) <= window) & found["fired"]
    counts = np.where(aligned, counts, np.inf)
    counts = np.where(np.isnan(delay), np.nan, counts)
    trees = np.asarray(trees, dtype=float)
    worst, (tree, skew_at), index = worst_point(counts, trees, skews)
    finite = np.where(np.isinf(counts), np.nan, counts)
    settled, (settled_tree, settled_skew), _ = worst_point(finite, trees, skews) if np.any(np.isfinite(finite)) \
        else (np.nan, (np.nan, np.nan), None)
    valid = ~np.isnan(delay)
    return {"band": band, "codes": codes, "counts": counts, "delays": delay, "steps": found["steps"],
            "worst": worst, "worst_tree": tree, "worst_skew": skew_at, "worst_delay": float(delay[index]),
            "worst_aligned": settled, "worst_aligned_tree": settled_tree, "worst_aligned_skew": settled_skew,
            "unescaped": int(np.sum(np.isnan(found["steps"]) & valid)),
            "missed": int(np.sum(~found["fired"] & valid)),
            "min_low_pulse": float(np.nanmin(np.where(valid & found["fired"], found["low_pulse"], np.nan))),
            "residual_rise": found["skew_rise"], "residual_fall": found["skew_fall"]}


def duty_sweep(fit, duties, skews=None, codes=None, frequency=FIT_FREQUENCY, band=None, offsets=(0.0, 0.0)):
    """Leaf duty error after acquisition (FB duty less input duty, % of the period) over duty and skew

    codes are (TRIM_R, TRIM_F) kept at every duty, by default those that cancel the residual at
    each duty, as a calibration at that duty finds them.
    """
    band = search_band(fit, frequency) if band is None else band
    duties = np.asarray(duties, dtype=float)
    period = 1.0 / frequency
    skews = np.arange(0.0, period - 1e-15, SKEW_STEP) if skews is None else np.asarray(skews, dtype=float)
    errors = np.full((len(duties), len(skews)), np.nan)
    used = []
    for row, duty in enumerate(duties):
        tri = Triangle(fit, band, frequency, duty)
        leg_rise, _ = bypass_geometry(fit, tri)
        chosen = cancelling_codes(fit, band, frequency, duty) if codes is None else tuple(codes)
        used.append(chosen)
        delay = (skews - leg_rise) % period
        found = acquire(fit, tri, skews, delay, chosen, offsets)
        fb_duty = ((found["aligned_fall"] - found["aligned_rise"]) % period) / period
        errors[row] = np.where(found["fired"], 100 * (fb_duty - duty), np.nan)
    magnitude, (duty_at, skew_at), index = worst_point(np.abs(errors), duties, skews)
    return {"band": band, "codes": used, "errors": errors, "worst": magnitude, "worst_signed": float(errors[index]),
            "worst_duty": duty_at, "worst_skew": skew_at, "missed": int(np.sum(np.isnan(errors)))}
