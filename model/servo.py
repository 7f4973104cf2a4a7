"""Mid-level servo"""
import math

import numpy as np


def damping_ratio(overshoot):
    """Damping ratio of a second-order loop that overshoots a step by this fraction"""
    if not 0 <= overshoot < 1:
        raise ValueError(f"overshoot {overshoot} is not a fraction below 1")
    if overshoot == 0:
        return 1.0
    log_overshoot = math.log(overshoot)
    return -log_overshoot / math.sqrt(math.pi ** 2 + log_overshoot ** 2)


def step_response(fit, time):
    """Mid-level after a unit step at time 0, as a fraction of the step

    The loop is taken as second order, with the ring's envelope decaying at servo_tau and its first
    peak at 1 + servo_overshoot.
    """
    tau = fit.servo_tau
    if not tau > 0:
        raise ValueError(f"fit {fit.corner}: servo_tau must be positive")
    zeta = damping_ratio(fit.servo_overshoot)
    time = np.asarray(time, dtype=float)
    scaled = np.clip(time, 0.0, None) / tau

    # take the critical case without overshoot
    if zeta == 1.0:
        response = 1.0 - np.exp(-scaled) * (1.0 + scaled)
        return np.where(time < 0, 0.0, response)

    # ring at omega_d under exp(-t / tau)
    ring = math.sqrt(1.0 - zeta ** 2) / zeta
    response = 1.0 - np.exp(-scaled) * (np.cos(ring * scaled) + np.sin(ring * scaled) / ring)
    return np.where(time < 0, 0.0, response)


def wander_variance(noise, capacitance, tau, low, high):
    """Variance in V^2 of a node's level in a first-order restoring loop, over low to high in Hz

    noise is white current noise into the node in A^2/Hz, one-sided. The integrand
    noise / C^2 / ((2 pi f)^2 + 1 / tau^2) has the arctangent as its primitive.
    """
    for name, value in (("noise", noise), ("capacitance", capacitance), ("tau", tau)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")
    if not (math.isfinite(low) and 0 <= low < high):
        raise ValueError(f"band {low} to {high} Hz is not a band")

    # integrate between the band's edges
    def primitive(frequency):
        return tau / (2 * math.pi) * math.atan(2 * math.pi * frequency * tau)

    return noise / capacitance ** 2 * (primitive(high) - primitive(low))
