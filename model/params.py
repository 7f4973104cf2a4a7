"""Fitted parameters of one corner"""
from dataclasses import dataclass, field, fields

import numpy as np

FIT_FREQUENCY = 2.0e9
BANDS = 8
OFFSET_STEPS = 4
LATENCY_CODE_MAX = 127
OFFSET_CODE_MAX = 63


@dataclass
class Fit:
    """What the model knows of the core at one corner, in SI units

    Times of the triangle are counted from the CKI rising edge, and skews are the feedback edge's
    time minus the forwarded clock's (positive: the leaf is late).
    """
    corner: str
    vdd: float
    temp: float

    # triangle at 2.0 GHz and 50 % CKI
    band_swing: tuple            # V peak to peak, bands 0 to 7
    shape: np.ndarray            # C1 over one CKI period from its rising edge, over its swing, mid-level at 0
    vcm: float                   # V
    vwin_lo: float               # V, swing monitor thresholds
    vwin_hi: float
    cki_lag: float               # s, CLK_IN rising to CKI rising
    cki_duty_error: dict         # input duty -> CKI duty minus 0.5
    servo_tau: float             # s, restoring time constant of a mid-level
    servo_overshoot: float       # fraction of a step
    integrator_noise: float      # A^2/Hz one-sided, white current noise into one integrating node
    integrating_cap: float       # F, one integrating node with everything on it

    # holds and trims
    hold_cap: float              # F, held node
    ktc_v: float                 # V rms, sampled on a held node
    leak_current: float          # A, worst drift current into a held node, the triangle's levels outside
    lsb_latency: float           # V per latency code
    lsb_offset: float            # V per offset code

    # detectors
    detector_noise_v: float      # V rms, input referred, over the detector's whole band
    detector_offset_sigma: float  # V, one sigma of a pair's input offset, from the fin counts
    detector_delay: float        # s, crossing to pulse at the working slope

    # paths
    freeze_lag: float            # s, FB edge at the pin to the hold opening
    crossing_latency: float      # s, detector pulse to CLKOUT edge (srflop, mux, outbuf)
    replica_latency: float       # s, CLK_IN edge to CLKOUT edge through the replica legs
    direct_latency: float        # s, CLK_IN edge to CLKOUT edge through the direct leg (BYP)
    offset_steps: tuple          # s, the four fine steps
    trip_early: float            # s, magnitude of the early skew at which EARLY sets
    trip_late: float             # s, magnitude of the late skew at which LATE sets
    near_windows: dict           # s, window sides, keys rise_early, rise_late, fall_early, fall_late,
                                 # crossing_early and crossing_late

    notes: dict = field(default_factory=dict)

    def swing(self, band, frequency=FIT_FREQUENCY):
        """Triangle swing of a band at a frequency, in V"""
        if not 0 <= band < BANDS:
            raise ValueError(f"no band {band}")
        return self.band_swing[band] * FIT_FREQUENCY / frequency

    def slope(self, band, frequency=FIT_FREQUENCY):
        """Slope of the shallower ramp at its middle, in V/s, from a line through its middle eighth"""
        samples = len(self.shape)
        span = max(samples // 16, 2)
        phase = np.arange(samples) / samples
        slopes = []
        for middle in (samples // 4, 3 * samples // 4):
            chosen = slice(middle - span, middle + span + 1)
            slopes.append(abs(np.polyfit(phase[chosen], self.shape[chosen], 1)[0]))
        return float(min(slopes)) * frequency * self.swing(band, frequency)

    def check(self):
        """Raise ValueError on a parameter that is missing, not finite or of the wrong sign"""
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("corner", "notes"):
                continue
            values = (list(value.values()) if isinstance(value, dict)
                      else list(np.ravel(value)) if isinstance(value, (tuple, list, np.ndarray)) else [value])
            if not values or not np.all(np.isfinite(np.asarray(values, dtype=float))):
                raise ValueError(f"fit {self.corner}: {item.name} is missing or not finite")
        if len(self.band_swing) != BANDS or len(self.offset_steps) != OFFSET_STEPS:
            raise ValueError(f"fit {self.corner}: {BANDS} band swings and {OFFSET_STEPS} offset steps needed")
        positive = ("hold_cap", "ktc_v", "lsb_latency", "lsb_offset", "detector_noise_v", "servo_tau",
                    "integrator_noise", "integrating_cap", "trip_early", "trip_late")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"fit {self.corner}: {name} must be positive")
        return self
