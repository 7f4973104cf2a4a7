"""Held level trims"""
import numpy as np

from model.params import LATENCY_CODE_MAX, OFFSET_CODE_MAX


def clip(code, limit):
    """A signed code held to its range, and whether it had to be"""
    code = np.asarray(code)
    if not np.all(np.isfinite(code)) or np.any(np.asarray(code) != np.round(code)):
        raise ValueError(f"code {code} is not a whole number")
    clipped = np.clip(code, -limit, limit).astype(int)
    saturated = np.any(clipped != code)
    return (clipped if clipped.ndim else int(clipped)), bool(saturated)


def latency_shift(fit, code, slope):
    """Held level shift of a latency code, in V

    The DAC's polarity is the code's sign XOR SLOPE, so a positive code raises a level held on a
    falling ramp (SLOPE 1) and lowers one held on a rising ramp, and the output edge comes later on
    either ramp.
    """
    code, _ = clip(code, LATENCY_CODE_MAX)
    direction = np.where(np.asarray(slope, dtype=bool), 1.0, -1.0)
    shift = fit.lsb_latency * code * direction
    return shift if np.ndim(shift) else float(shift)


def offset_shift(fit, code):
    """Held level shift of an offset code, in V: a positive code raises the level on either ramp"""
    code, _ = clip(code, OFFSET_CODE_MAX)
    shift = fit.lsb_offset * np.asarray(code, dtype=float)
    return shift if np.ndim(shift) else float(shift)


def held_shift(fit, latency_code, offset_code, slope):
    return latency_shift(fit, latency_code, slope) + offset_shift(fit, offset_code)


def latency_step(fit, band, frequency):
    """Edge shift of one latency code at the mid-level slope, in s"""
    return fit.lsb_latency / fit.slope(band, frequency)
