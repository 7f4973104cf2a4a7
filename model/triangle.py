"""Running triangles"""
import numpy as np

from model.params import FIT_FREQUENCY

# C1 and C3 fall while CKI is high, C2 and C4 rise
POLARITY = {"c1": 1, "c2": -1, "c3": 1, "c4": -1}


def cki_duty(fit, duty):
    """CKI high time as a fraction of the period at an input duty"""
    if not fit.cki_duty_error:
        raise ValueError(f"fit {fit.corner}: no CKI duty error")
    inputs = np.array(sorted(fit.cki_duty_error), dtype=float)
    errors = np.array([fit.cki_duty_error[key] for key in sorted(fit.cki_duty_error)], dtype=float)
    if not np.all(np.isfinite(errors)):
        raise ValueError(f"fit {fit.corner}: CKI duty error not finite")
    return 0.5 + float(np.interp(duty, inputs, errors))


def measured_high(fit):
    """CKI high time at 50 % input that puts CKI's falling edge where the fit's notes measured it

    The duty table comes from the integrator's run and the falling edge from the run that measured
    the mirror errors about it, so the model's triangle turns at that edge.
    """
    if "cki_fall_lag" not in fit.notes:
        return cki_duty(fit, 0.5)
    rise, fall = fit.cki_lag, float(fit.notes["cki_fall_lag"])
    high = ((fall - rise) * FIT_FREQUENCY) % 1.0
    if not 0.3 < high < 0.7:
        raise ValueError(f"fit {fit.corner}: CKI falls {fall} s and rises {rise} s after CLK_IN, "
                         f"{100 * high:.1f} % high")
    return high


def polarity(node):
    if node not in POLARITY:
        raise ValueError(f"no integrating node {node}")
    return POLARITY[node]


class Triangle:
    """The four running nodes, relative to VCM, with CLK_IN rising at origin + k * period"""

    def __init__(self, fit, band, frequency=FIT_FREQUENCY, duty=0.5, origin=0.0):
        if not frequency > 0:
            raise ValueError(f"no triangle at {frequency} Hz")
        shape = np.asarray(fit.shape, dtype=float)
        if shape.ndim != 1 or len(shape) < 8 or not np.all(np.isfinite(shape)) or np.ptp(shape) <= 0:
            raise ValueError(f"fit {fit.corner}: the triangle's shape is missing or flat")
        self.period = 1.0 / frequency
        self.swing = fit.swing(band, frequency)
        self.duty = duty
        self.reference_high = cki_duty(fit, 0.5)
        self.high = cki_duty(fit, duty) + measured_high(fit) - self.reference_high
        self.origin = origin
        self.cki_lag = fit.cki_lag
        samples = len(shape)
        self.grid = np.arange(samples + 1) / samples
        self.shape = np.append(shape, shape[0])

        # Split the shape into its two ramps
        top, bottom = int(np.argmax(shape)), int(np.argmin(shape))
        falling = np.arange(top, bottom + (samples if bottom < top else 0) + 1)
        rising = np.arange(bottom, top + (samples if top < bottom else 0) + 1)
        self.fall_phase = falling / samples
        self.fall_value = np.minimum.accumulate(shape[falling % samples])
        self.rise_phase = rising / samples
        self.rise_value = np.maximum.accumulate(shape[rising % samples])
        self.low_value, self.high_value = float(shape.min()), float(shape.max())

    # CKI
    def since_cki(self, t):
        """Fraction of the period since the last CKI rising edge"""
        return ((np.asarray(t, dtype=float) - self.origin - self.cki_lag) / self.period) % 1.0

    def cki_high(self, t):
        return self.since_cki(t) < self.high

    def cki_edges(self, start, stop):
        """CKI rising and falling edges in [start, stop)"""
        first = np.floor((start - self.origin - self.cki_lag) / self.period) - 1
        count = int(np.ceil((stop - start) / self.period)) + 3
        rising = self.origin + self.cki_lag + (first + np.arange(count)) * self.period
        falling = rising + self.high * self.period
        return (rising[(rising >= start) & (rising < stop)], falling[(falling >= start) & (falling < stop)])

    def nearest_cki_edge(self, t):
        """Signed time from the nearest CKI edge of either direction"""
        x = self.since_cki(t) * self.period
        distance = x
        for candidate in (x - self.high * self.period, x - self.period):
            distance = np.where(np.abs(candidate) < np.abs(distance), candidate, distance)
        return distance if np.ndim(distance) else float(distance)

    # CKI duty
    # The shape was taken with a 50 % input, so each half is stretched from that CKI duty onto this one.
    def warp(self, x):
        x, high, reference = np.asarray(x, dtype=float), self.high, self.reference_high
        return np.where(x < high, reference * x / high, reference + (1 - reference) * (x - high) / (1 - high))

    def unwarp(self, u):
        u, high, reference = np.asarray(u, dtype=float) % 1.0, self.high, self.reference_high
        return np.where(u < reference, high * u / reference, high + (1 - high) * (u - reference) / (1 - reference))

    # Levels
    def value(self, t, node="c1"):
        """Node voltage relative to VCM at its mid-level"""
        u = self.warp(self.since_cki(t))
        return polarity(node) * self.swing * np.interp(u, self.grid, self.shape)

    def slope(self, t, node="c1"):
        """Ramp slope at a time, in V/s"""
        dt = self.period / 2000
        return (self.value(np.asarray(t) + dt, node) - self.value(np.asarray(t) - dt, node)) / (2 * dt)

    def inside(self, level, node="c1"):
        """Whether a level lies strictly between the node's bottom and top"""
        scaled = polarity(node) * np.asarray(level, dtype=float) / self.swing if self.swing > 0 else np.nan
        return (scaled > self.low_value) & (scaled < self.high_value)

    # Crossings
    def crossing(self, level, rising, after, node="c1"):
        """First time at or after `after` where the node crosses a level in a direction, NaN where it never does

        Arrays broadcast. A level on the bottom or top itself never counts as crossed.
        """
        sign = polarity(node)
        level, after = np.broadcast_arrays(np.asarray(level, dtype=float), np.asarray(after, dtype=float))
        scaled = sign * level / self.swing if self.swing > 0 else np.full(level.shape, np.nan)
        # Swap the ramp for C2 and C4
        on_rise = np.asarray(rising, dtype=bool) == (sign > 0)
        on_rise = np.broadcast_to(on_rise, level.shape)

        # Find the crossing's phase on each ramp
        up = np.interp(scaled, self.rise_value, self.rise_phase)
        down = np.interp(scaled, self.fall_value[::-1], self.fall_phase[::-1])
        x = self.unwarp(np.where(on_rise, up, down))

        # Pick the first period at or after `after`
        cycles = np.ceil((after - self.origin - self.cki_lag) / self.period - x - 1e-12)
        found = self.origin + self.cki_lag + (cycles + x) * self.period
        valid = (scaled > self.low_value) & (scaled < self.high_value)
        found = np.where(valid, found, np.nan)
        return found if found.ndim else float(found)
