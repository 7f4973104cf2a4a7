"""Acquisition in time"""
import numpy as np

from model import trim
from model.triangle import polarity


def residual(fit):
    """Untrimmed skew of a symmetric triangle, in s"""
    return 2 * fit.cki_lag + fit.detector_delay + fit.crossing_latency - fit.replica_latency - fit.freeze_lag


def wrap(skew, period):
    """Skew folded into half a period either side"""
    return (np.asarray(skew) + period / 2) % period - period / 2


def node_value(tri, t, node, midlevel=0.0):
    """Node voltage from VCM with the integrators' mid-level offset (C1 polarity)"""
    return tri.value(t, node) + polarity(node) * midlevel


def slope_bits(fit, tri, rise_edge, fall_edge):
    """SLOPE_R and SLOPE_F latched at the holds' openings

    SLOPE_R is CKI, so 1 means C3 was held on its falling ramp. C2 rises while CKI is high, so
    SLOPE_F latches CKI's inverse and 1 again means a falling ramp.
    """
    slope_r = tri.cki_high(np.asarray(rise_edge) + fit.freeze_lag)
    slope_f = ~tri.cki_high(np.asarray(fall_edge) + fit.freeze_lag)
    return slope_r, slope_f


def held_level(fit, sample, slope, latency_code, offset_code, detector_offset):
    """Level a detector compares its running node with, in V from VCM

    A detector's input offset (V, added to running minus held) acts as a shift of the held level.
    """
    return sample + trim.held_shift(fit, latency_code, offset_code, slope) - detector_offset


def crossing(tri, level, slope, after, node, midlevel=0.0):
    """The running node's crossing of a held level opposite to SLOPE: rising where SLOPE is 1"""
    return tri.crossing(np.asarray(level) - polarity(node) * midlevel, slope, after, node)


def acquisition(fit, tri, rise_edge, fall_edge, codes=(0, 0, 0, 0), offsets=(0.0, 0.0), steps_delay=0.0,
                tree=0.0, midlevel=0.0):
    """Edges that one acquisition makes, from the freezing FB edges at the pin

    codes are (TRIM_R, TRIM_F, OFFS_R, OFFS_F) and offsets the detectors' input offsets in V.
    Arrays broadcast. Each output is the first of its kind after its freeze, NaN where the held
    level lies outside the running triangle.
    """
    trim_r, trim_f, offs_r, offs_f = codes
    rise_edge, fall_edge = np.asarray(rise_edge, dtype=float), np.asarray(fall_edge, dtype=float)
    slope_r, slope_f = slope_bits(fit, tri, rise_edge, fall_edge)

    # Hold C3 for detector R and C2 for detector F
    sample_r, sample_f = rise_edge + fit.freeze_lag, fall_edge + fit.freeze_lag
    level_r = held_level(fit, node_value(tri, sample_r, "c3", midlevel), slope_r, trim_r, offs_r, offsets[0])
    level_f = held_level(fit, node_value(tri, sample_f, "c2", midlevel), slope_f, trim_f, offs_f, offsets[1])

    # Cross on C1 and C4, then pulse and drive CLKOUT
    cross_r = crossing(tri, level_r, slope_r, sample_r, "c1", midlevel)
    cross_f = crossing(tri, level_f, slope_f, sample_f, "c4", midlevel)
    pulse_r, pulse_f = cross_r + fit.detector_delay, cross_f + fit.detector_delay
    clkout_rise = pulse_r + fit.crossing_latency + steps_delay
    clkout_fall = pulse_f + fit.crossing_latency + steps_delay
    fb_rise, fb_fall = clkout_rise + tree, clkout_fall + tree
    return {"slope_r": slope_r, "slope_f": slope_f, "level_r": level_r, "level_f": level_f,
            "crossing_r": cross_r, "crossing_f": cross_f, "pulse_r": pulse_r, "pulse_f": pulse_f,
            "clkout_rise": clkout_rise, "clkout_fall": clkout_fall, "fb_rise": fb_rise, "fb_fall": fb_fall,
            "skew_r": wrap(fb_rise - tri.origin, tri.period),
            "skew_f": wrap(fb_fall - tri.origin - tri.duty * tri.period, tri.period)}
