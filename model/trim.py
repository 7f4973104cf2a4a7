"""Held level trims"""
import numpy as np

from model.params import LATENCY_CODE_MAX, OFFSET_CODE_MAX


def clip(code, limit):
    """A signed code held to its range, and whether it had to be"""
    if np.ndim(code) == 0:
        value = float(code)
        if not np.isfinite(value) or value != round(value):
            raise ValueError(f"code {code} is not a whole number")
        clipped = int(max(-limit, min(limit, value)))
        return clipped, clipped != value
    code = np.asarray(code, dtype=float)
    if not np.all(np.isfinite(code)) or np.any(code != np.round(code)):
        raise ValueError(f"codes {code} are not whole numbers")
    clipped = np.clip(code, -limit, limit).astype(int)
    return clipped, bool(np.any(clipped != code))


def latency_shift(fit, code, slope):
    """Held level shift of a latency code, in V

    The DAC's polarity is the code's sign XOR SLOPE, so a positive code raises a level held on a
    falling ramp (SLOPE 1) and lowers one held on a rising ramp, and the output edge comes later on
    either ramp.
    """
    code, _ = clip(code, LATENCY_CODE_MAX)
    if np.ndim(code) == 0 and np.ndim(slope) == 0:
        return fit.lsb_latency * code * (1.0 if slope else -1.0)
    return fit.lsb_latency * code * np.where(np.asarray(slope, dtype=bool), 1.0, -1.0)


def offset_shift(fit, code):
    """Held level shift of an offset code, in V: a positive code raises the level on either ramp"""
    code, _ = clip(code, OFFSET_CODE_MAX)
    return fit.lsb_offset * code


def held_shift(fit, latency_code, offset_code, slope):
    return latency_shift(fit, latency_code, slope) + offset_shift(fit, offset_code)


def latency_step(fit, band, frequency):
    """Edge shift of one latency code at the mid-level slope, in s"""
    return fit.lsb_latency / fit.slope(band, frequency)
