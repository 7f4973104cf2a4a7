"""Acquisition in time"""
import numpy as np

from model import trim
from model.params import OFFSET_STEPS
from model.triangle import polarity

# Held and running node of each detector
DETECTORS = {"r": ("c3", "c1"), "f": ("c2", "c4")}


def residual(fit):
    """Untrimmed skew of a symmetric triangle, in s"""
    return 2 * fit.cki_lag + fit.detector_delay + fit.crossing_latency - fit.replica_latency - fit.freeze_lag


def wrap(skew, period):
    """Skew folded into half a period either side"""
    return (np.asarray(skew) + period / 2) % period - period / 2


# Fitted details, each falling back on the plain figure where the fit has no note
def note(fit, key, default):
    """A time from the fit's notes, in s, or the default where it has none"""
    if key not in fit.notes:
        return default
    value = fit.notes[key]
    if isinstance(value, (bool, dict, list, tuple)) or not np.isfinite(float(value)):
        raise ValueError(f"fit {fit.corner}: note {key} is {value!r}, not a time")
    return float(value)


def check_detector(detector):
    if detector not in DETECTORS:
        raise ValueError(f"no detector {detector!r}")


def sample_lag(fit, detector):
    """FB edge at the pin to the sampling of detector R's or F's held node"""
    check_detector(detector)
    return note(fit, f"sample_lag_{detector}", fit.freeze_lag)


def running_lag(fit, detector):
    """Delay of H1 behind C1 (detector R) or H4 behind C4 (detector F)"""
    check_detector(detector)
    lag = note(fit, "running_hold_lag_1" if detector == "r" else "running_hold_lag_4", 0.0)
    if lag < 0:
        raise ValueError(f"fit {fit.corner}: running hold lag {lag} s is negative")
    return lag


def detector_delay(fit, rising):
    """Crossing to pulse for a running input that crosses rising (SLOPE 1) or falling"""
    rise = note(fit, "detector_delay_rise", fit.detector_delay)
    fall = note(fit, "detector_delay_fall", fit.detector_delay)
    if np.ndim(rising) == 0:
        return rise if rising else fall
    return np.where(np.asarray(rising, dtype=bool), rise, fall)


def crossing_latency(fit, detector):
    """Detector R's pulse to the CLKOUT rising edge, or detector F's to the falling one"""
    check_detector(detector)
    if detector == "r":
        return fit.crossing_latency
    return note(fit, "crossing_latency_fall", fit.crossing_latency)


def step_delays(fit):
    """Delays of 0 to 4 offset steps on CLKOUT's rising and on its falling edges, in s

    The fit's notes give each edge its own steps (offset_steps_rise and _fall); without them both
    edges take offset_steps.
    """
    delays = []
    for edge in ("rise", "fall"):
        steps = np.asarray(fit.notes.get(f"offset_steps_{edge}", fit.offset_steps), dtype=float)
        if steps.shape != (OFFSET_STEPS,) or not np.all(np.isfinite(steps)):
            raise ValueError(f"fit {fit.corner}: offset steps on the {edge} edges are {steps}")
        delays.append(np.concatenate([[0.0], np.cumsum(steps)]))
    return delays[0], delays[1]


def mirror_table(fit, detector):
    """Sample phases and mirror errors of a detector, both in s, or None where the fit has none"""
    check_detector(detector)
    key = f"mirror_error_{detector}"
    table = fit.notes.get(key)
    if table is None:
        return None
    if not isinstance(table, dict) or not table:
        raise ValueError(f"fit {fit.corner}: note {key} is not a table of phases")
    phases = np.array(sorted(table), dtype=float)
    errors = np.array([table[phase] for phase in sorted(table)], dtype=float)
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(errors))):
        raise ValueError(f"fit {fit.corner}: note {key} is not finite")
    return phases, errors


def mirror_shift(fit, tri, sample, slope, detector):
    """Time the fitted mirror error adds to a crossing beyond what the model's triangle already gives

    The fit reads, for a held node sampled on its falling ramp at a phase after the CKI edge that
    starts that ramp, the running node's return through the sampled level less the sample's mirror
    image about the next CKI edge. The model's triangle is C1's own shape, so its own mirror error
    at the same phase is taken off. Zero where the fit has no table or SLOPE is 0.
    """
    sample = np.asarray(sample, dtype=float)
    table = mirror_table(fit, detector)
    if table is None:
        return np.zeros(np.broadcast(sample, slope).shape) if np.ndim(sample) or np.ndim(slope) else 0.0
    phases, errors = table
    held_node, running_node = DETECTORS[detector]

    # Find the sample's phase on its falling ramp and the turn that ends it
    since = tri.since_cki(sample)
    if detector == "r":
        ramp = tri.high
    else:
        since, ramp = (since - tri.high) % 1.0, 1.0 - tri.high
    turn = sample + (ramp - since) * tri.period
    since = since * tri.period

    # Before the first measured phase and after the last the nearest measured error holds. A hold
    # taken on its rising ramp was never measured, so it keeps the model's own mirror.
    measured = np.interp(since, phases, errors)
    own = tri.crossing(tri.value(sample, held_node), True, sample, running_node) - (2 * turn - sample)
    shift = np.where(np.isfinite(own), measured - own, measured)
    shift = np.where(np.asarray(slope, dtype=bool), shift, 0.0)
    return shift if shift.ndim else float(shift)


def node_value(tri, t, node, midlevel=0.0):
    """Node voltage from VCM with the integrators' mid-level offset (C1 polarity)"""
    return tri.value(t, node) + polarity(node) * midlevel


def slope_bits(fit, tri, rise_edge, fall_edge):
    """SLOPE_R and SLOPE_F latched at the holds' openings

    SLOPE_R is CKI, so 1 means C3 was held on its falling ramp. C2 rises while CKI is high, so
    SLOPE_F latches CKI's inverse and 1 again means a falling ramp.
    """
    slope_r = tri.cki_high(np.asarray(rise_edge) + sample_lag(fit, "r"))
    slope_f = ~tri.cki_high(np.asarray(fall_edge) + sample_lag(fit, "f"))
    return slope_r, slope_f


def held_level(fit, sample, slope, latency_code, offset_code, detector_offset):
    """Level a detector compares its running node with, in V from VCM

    A detector's input offset (V, added to running minus held) acts as a shift of the held level.
    """
    return sample + trim.held_shift(fit, latency_code, offset_code, slope) - detector_offset


def crossing(tri, level, slope, after, node, midlevel=0.0):
    """The running node's crossing of a held level opposite to SLOPE: rising where SLOPE is 1"""
    return tri.crossing(np.asarray(level) - polarity(node) * midlevel, slope, after, node)


def detector_crossing(fit, tri, detector, level, slope, sample, after=None, midlevel=0.0):
    """When the detector's running input (H1 or H4) crosses a held level, from a hold sampled at sample

    The running node is searched from after (by default the sample) less the running hold's lag,
    then the lag and the mirror shift are added.
    """
    lag = running_lag(fit, detector)
    after = sample if after is None else after
    found = crossing(tri, level, slope, np.asarray(after, dtype=float) - lag, DETECTORS[detector][1], midlevel)
    return found + lag + mirror_shift(fit, tri, sample, slope, detector)


def acquisition(fit, tri, rise_edge, fall_edge, codes=(0, 0, 0, 0), offsets=(0.0, 0.0), steps_delay=0.0,
                tree=0.0, midlevel=0.0, steps_fall=None):
    """Edges that one acquisition makes, from the freezing FB edges at the pin

    codes are (TRIM_R, TRIM_F, OFFS_R, OFFS_F) and offsets the detectors' input offsets in V.
    steps_delay is the offset steps' delay on the rising edge, and on the falling one too unless
    steps_fall gives it. Arrays broadcast. Each output is the first of its kind after its freeze, NaN where the held
    level lies outside the running triangle. A crossing is the running hold's, as the detector sees it.
    """
    trim_r, trim_f, offs_r, offs_f = codes
    rise_edge, fall_edge = np.asarray(rise_edge, dtype=float), np.asarray(fall_edge, dtype=float)
    slope_r, slope_f = slope_bits(fit, tri, rise_edge, fall_edge)

    # Hold C3 for detector R and C2 for detector F
    sample_r, sample_f = rise_edge + sample_lag(fit, "r"), fall_edge + sample_lag(fit, "f")
    level_r = held_level(fit, node_value(tri, sample_r, "c3", midlevel), slope_r, trim_r, offs_r, offsets[0])
    level_f = held_level(fit, node_value(tri, sample_f, "c2", midlevel), slope_f, trim_f, offs_f, offsets[1])

    # Cross on H1 and H4, then pulse and drive CLKOUT
    cross_r = detector_crossing(fit, tri, "r", level_r, slope_r, sample_r, midlevel=midlevel)
    cross_f = detector_crossing(fit, tri, "f", level_f, slope_f, sample_f, midlevel=midlevel)
    pulse_r, pulse_f = cross_r + detector_delay(fit, slope_r), cross_f + detector_delay(fit, slope_f)
    clkout_rise = pulse_r + crossing_latency(fit, "r") + steps_delay
    clkout_fall = pulse_f + crossing_latency(fit, "f") + (steps_delay if steps_fall is None else steps_fall)
    fb_rise, fb_fall = clkout_rise + tree, clkout_fall + tree
    return {"slope_r": slope_r, "slope_f": slope_f, "level_r": level_r, "level_f": level_f,
            "crossing_r": cross_r, "crossing_f": cross_f, "pulse_r": pulse_r, "pulse_f": pulse_f,
            "clkout_rise": clkout_rise, "clkout_fall": clkout_fall, "fb_rise": fb_rise, "fb_fall": fb_fall,
            "skew_r": wrap(fb_rise - tri.origin, tri.period),
            "skew_f": wrap(fb_fall - tri.origin - tri.duty * tri.period, tri.period)}
