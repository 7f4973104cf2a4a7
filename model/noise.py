"""Random jitter and relock interval"""
import math
import numbers

import numpy as np

from model import deck, hold, servo
from model.params import FIT_FREQUENCY, LATENCY_CODE_MAX

JITTER_BAND = (10e3, 1e9)
JITTER_LIMIT = 2.5e-12
# detector firing each edge
EDGES = {"rise": "R", "fall": "F"}
TRACKING_CYCLES = 64


def ramp_slope(fit, band, frequency=FIT_FREQUENCY):
    """Shallower of the two ramps' slopes at the mid-level, in V/s

    A detector fires on the falling or the rising ramp as its SLOPE bit decides, so the worse of the
    two stands for both.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, got {frequency}")
    samples = len(fit.shape)
    if samples < 8:
        raise ValueError(f"fit {fit.corner}: shape has {samples} samples")
    gradient = np.abs(np.gradient(np.asarray(fit.shape, dtype=float))) * samples * frequency
    slope = float(min(gradient[samples // 4], gradient[3 * samples // 4])) * fit.swing(band, frequency)
    if not (math.isfinite(slope) and slope > 0):
        raise ValueError(f"fit {fit.corner}: no ramp slope at band {band}")
    return slope


def folded_share(frequency, limits=JITTER_BAND):
    """Share of a wide-band noise, sampled once a cycle, that lands inside the band

    Sampling folds the whole of it, white, into 0 to f/2.
    """
    low, high = limits
    nyquist = frequency / 2
    return max(0.0, min(high, nyquist) - low) / nyquist


def _check_limits(limits):
    try:
        low, high = (float(value) for value in limits)
    except (TypeError, ValueError) as error:
        raise ValueError(f"band {limits!r} is not two frequencies") from error
    if not (math.isfinite(low) and 0 <= low < high):
        raise ValueError(f"band {low} to {high} Hz is not a band")
    return low, high


def _note(fit, key, default):
    """A non-negative figure from the fit's notes, or the default where it has none"""
    if key not in fit.notes:
        return default
    value = fit.notes[key]
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"fit {fit.corner}: note {key} = {value!r} is not a number") from error
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"fit {fit.corner}: note {key} = {value} must be finite and not negative")
    return value


def random_jitter(fit, band, frequency=FIT_FREQUENCY, limits=JITTER_BAND):
    """rms jitter in s added to the worst output edge over the band, total and by source

    Each detector may carry its own input noise in the notes (detector_noise_v_rise and
    detector_noise_v_fall, V rms) and the output path its gate jitter (gate_jitter, or
    gate_jitter_rise and gate_jitter_fall, s rms).
    """
    fit.check()
    limits = _check_limits(limits)
    slope = ramp_slope(fit, band, frequency)
    share = folded_share(frequency, limits)

    # Take the wander of the running node alone. The held node's wander was sampled once at the
    # freeze and stays as a static offset until the next relock, so it is skew, not jitter. The
    # wander lies mostly below 1 GHz, so it is cut at the band's edges rather than folded.
    variance = servo.wander_variance(fit.integrator_noise, fit.integrating_cap, fit.servo_tau, *limits)
    wander = math.sqrt(variance) / slope

    # Count one kT/C, the running side's tracking hold, which every edge samples over its whole band
    # as it does the detector. The held side's sample is again a static offset.
    sampled = fit.ktc_v * math.sqrt(share) / slope

    # sum each edge's sources
    edges = {}
    for edge in EDGES:
        detector_noise = _note(fit, f"detector_noise_v_{edge}", fit.detector_noise_v)
        gates = _note(fit, f"gate_jitter_{edge}", _note(fit, "gate_jitter", None))
        sources = {"detector": detector_noise * math.sqrt(share) / slope, "integrator": wander,
                   "ktc": sampled, "gates": gates}
        total = math.sqrt(sum(value ** 2 for value in sources.values() if value is not None))
        edges[edge] = {**sources, "total": total}

    # pick the worst edge
    worst = max(edges, key=lambda edge: edges[edge]["total"])
    not_modelled = {}
    if edges[worst]["gates"] is None:
        not_modelled["gates"] = "the fit's notes give no gate_jitter, so the output path's gates are left out"
    return {"edge": worst, "detector_name": EDGES[worst], **edges[worst], "edges": edges,
            "not_modelled": not_modelled, "slope": slope, "band": band, "frequency": frequency,
            "limits": limits}


def relock_interval(fit, band, static_skew, tracking, code=None, frequency=FIT_FREQUENCY):
    """Input cycles from lock until hold drift trips the phase comparator, with the reason

    code is the latency code in use, needed with tracking, since the codes left bound it.
    """
    fit.check()
    if not math.isfinite(static_skew):
        raise ValueError(f"static skew {static_skew} is not finite")
    if not isinstance(tracking, bool):
        raise ValueError(f"tracking must be True or False, got {tracking!r}")
    if tracking and not (isinstance(code, numbers.Integral) and not isinstance(code, bool)
                         and abs(code) <= LATENCY_CODE_MAX):
        raise ValueError(f"tracking needs the latency code in use within ±{LATENCY_CODE_MAX}, got {code!r}")

    # compare the drift with the nearer trip
    slope = ramp_slope(fit, band, frequency)
    drift = hold.drift_per_cycle(fit.leak_current, fit.hold_cap, frequency, slope)
    threshold = min(fit.trip_early, fit.trip_late)
    margin = threshold - abs(static_skew)
    lsb = fit.lsb_latency / slope
    result = {"drift_per_cycle": drift, "threshold": threshold, "lsb": lsb, "tracking": tracking,
              "tracking_per_cycle": lsb / TRACKING_CYCLES if tracking else 0.0}

    # settle the cases without a race
    if margin <= 0:
        return {**result, "cycles": 0.0, "reason": "the static skew is already past the trip"}
    if drift == 0:
        return {**result, "cycles": math.inf, "reason": "no leak current, so nothing drifts"}
    if not tracking:
        return {**result, "cycles": margin / drift, "reason": "untracked drift reaches the trip"}

    # A steady drift steps the code one way only, so the fourfold wait on a reversal never applies
    # and the tracking removes up to one LSB every 64 cycles.
    removed = min(drift, result["tracking_per_cycle"])
    codes_left = LATENCY_CODE_MAX - abs(code)
    codes_cycles = codes_left * lsb / removed
    net = drift - removed
    result["codes_left"] = codes_left
    if net > 0 and margin / net <= codes_cycles:
        return {**result, "cycles": margin / net,
                "reason": "drift outruns the tracking and reaches the trip with codes to spare"}

    # run the codes out, then drift untracked
    cycles = codes_cycles + (margin - net * codes_cycles) / drift
    if net > 0:
        reason = f"drift outruns the tracking; the latency codes run out after {codes_cycles:.0f} cycles"
    else:
        reason = f"drift is tracked until the latency codes run out after {codes_cycles:.0f} cycles"
    return {**result, "cycles": cycles, "reason": reason + ", then it reaches the trip untracked"}


def plot_jitter(fit, band, path, frequency=FIT_FREQUENCY, limit=JITTER_LIMIT):
    """Bar chart of one corner's random jitter by source on its worst edge, as a PNG"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    jitter = random_jitter(fit, band, frequency)
    labels = ["detector", "integrator", "kT/C", "gates", "total"]
    keys = ["detector", "integrator", "ktc", "gates", "total"]
    values = [(jitter[key] or 0.0) * 1e12 for key in keys]

    # draw the sources and the total
    figure, axes = pyplot.subplots(figsize=(4, 3), dpi=100)
    colours = ["tab:blue"] * 4 + ["tab:gray"]
    axes.bar(labels, values, color=colours)
    for index, key in enumerate(keys):
        text = "not modelled" if jitter[key] is None else f"{values[index]:.2f}"
        axes.text(index, values[index], text, ha="center", va="bottom", fontsize=7)

    # mark the limit
    axes.axhline(limit * 1e12, color="tab:red", linestyle="--", linewidth=1)
    axes.text(len(labels) - 0.5, limit * 1e12, f"limit {limit * 1e12:.1f} ps", color="tab:red",
              ha="right", va="bottom", fontsize=7)
    axes.set_ylim(0, max(max(values), limit * 1e12) * 1.25)
    low, high = jitter["limits"]
    axes.set_ylabel(f"ps rms, {low / 1e3:g} kHz to {high / 1e9:g} GHz", fontsize=8)
    axes.tick_params(labelsize=7)
    edge = {"rise": "rising", "fall": "falling"}[jitter["edge"]]
    axes.set_title(f"Random jitter at {fit.corner}, {edge} edge, band {band}\n"
                   "model estimate from device noise and simulated slopes", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    deck.log(f"random jitter at {fit.corner}: {jitter['total'] * 1e12:.2f} ps rms, plot in {path}")
    return jitter
