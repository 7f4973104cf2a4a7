"""Held-level drift and sampled noise"""
import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def _positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")


def drift_rate(current, capacitance):
    """dV/dt of a held node in V/s, signed as the current into it"""
    _positive(capacitance=capacitance)
    if not math.isfinite(current):
        raise ValueError(f"current must be finite, got {current}")
    return current / capacitance


def drift_per_cycle(current, capacitance, frequency, slope):
    """Crossing-time drift in s per input cycle of a held level leaking at a ramp slope in V/s

    The sign of the current says nothing of the skew's sign, which hangs on the ramp and the hold, so
    the magnitude is returned.
    """
    _positive(frequency=frequency, slope=slope)
    return abs(drift_rate(current, capacitance)) / frequency / slope


def ktc(capacitance, temperature):
    """rms voltage in V sampled on a capacitor at a temperature in degrees Celsius"""
    _positive(capacitance=capacitance)
    kelvin = temperature + ZERO_CELSIUS
    _positive(kelvin=kelvin)
    return math.sqrt(BOLTZMANN * kelvin / capacitance)
