"""Phase comparator and NEAR"""
import numpy as np

from model import crossing

WINDOW_SIDES = ("rise_early", "rise_late", "fall_early", "fall_late", "crossing_early", "crossing_late")


def windows(fit):
    """NEAR's window sides, checked"""
    missing = [side for side in WINDOW_SIDES if side not in fit.near_windows]
    if missing:
        raise ValueError(f"fit {fit.corner}: NEAR window sides missing: {', '.join(missing)}")
    sides = {side: float(fit.near_windows[side]) for side in WINDOW_SIDES}
    if not all(np.isfinite(value) and value > 0 for value in sides.values()):
        raise ValueError(f"fit {fit.corner}: NEAR window sides must be positive: {sides}")
    return sides


def receiver_delay(fit, rising=True):
    """FB pin to the receiver's output, where NEAR's windows are measured, for a rising or falling edge

    Fit.notes give it per edge (near_fb_receiver_rise and _fall) or as one receiver_delay, 0 where
    neither is fitted.
    """
    key = "near_fb_receiver_rise" if rising else "near_fb_receiver_fall"
    delay = float(fit.notes.get(key, fit.notes.get("receiver_delay", 0.0)))
    if not np.isfinite(delay) or delay < 0:
        raise ValueError(f"fit {fit.corner}: receiver delay {delay} s")
    return delay


def crossing_window(fit, detector):
    """Early and late sides of NEAR's crossing window for detector R's or F's pulse

    Fit.notes give each detector its own sides (near_crossing_rise_* for R, _fall_* for F); the
    wider pair in near_windows serves where they are missing.
    """
    sides = windows(fit)
    edge = {"r": "rise", "f": "fall"}.get(detector)
    if edge is None:
        raise ValueError(f"no detector {detector!r}")
    found = []
    for side in ("early", "late"):
        value = float(fit.notes.get(f"near_crossing_{edge}_{side}", sides[f"crossing_{side}"]))
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"fit {fit.corner}: NEAR crossing window side {edge} {side} is {value}")
        found.append(value)
    return tuple(found)


def crossing_instant(fit, pulse, rising):
    """Instant NEAR's crossing windows are measured at, from a detector's pulse

    The phase comparator fit places its windows at the pulse less a fixed latency
    (near_crossing_latency); without it the detector's own delay is taken off.
    """
    return np.asarray(pulse) - crossing.note(fit, "near_crossing_latency", crossing.detector_delay(fit, rising))


def near_fb(fit, tri, edge, rising):
    """Whether an FB edge at the pin lies in NEAR's window about a CKI edge of either direction"""
    sides = windows(fit)
    delay = np.where(rising, receiver_delay(fit, True), receiver_delay(fit, False))
    distance = tri.nearest_cki_edge(np.asarray(edge) + delay)
    early = np.where(rising, sides["rise_early"], sides["fall_early"])
    late = np.where(rising, sides["rise_late"], sides["fall_late"])
    return (distance > -early) & (distance < late)


def near_crossing(fit, tri, instant, detector=None):
    """Whether a crossing instant lies in NEAR's crossing window, a detector's own where given"""
    if detector is None:
        sides = windows(fit)
        early, late = sides["crossing_early"], sides["crossing_late"]
    else:
        early, late = crossing_window(fit, detector)
    distance = tri.nearest_cki_edge(instant)
    return (distance > -early) & (distance < late)


def trips(fit, skew):
    """EARLY and LATE trips of a rising FB edge's skew"""
    skew = np.asarray(skew)
    return skew < -fit.trip_early, skew > fit.trip_late


class PhaseComparator:
    """Sticky flags, signs and TRIP2, sampled one edge at a time

    While the flag clear is high every sticky flag reads low and no sample reaches it, so only
    samples taken after the clear's release count.
    """

    def __init__(self):
        self.early = self.late = self.trip2 = self.near = False
        self.sign_r = self.sign_f = False
        self.last_early = self.last_late = False
        self.clearing = True

    def clear(self, on):
        self.clearing = bool(on)
        if self.clearing:
            self.early = self.late = self.trip2 = self.near = False

    # Threshold samples: FB still low a threshold after CLK_IN rose, or CLK_IN still low a threshold after FB rose
    def late_sample(self, tripped):
        twice = tripped and self.last_late
        self.last_late = tripped
        if not self.clearing:
            self.late |= tripped
            self.trip2 |= twice

    def early_sample(self, tripped):
        twice = tripped and self.last_early
        self.last_early = tripped
        if not self.clearing:
            self.early |= tripped
            self.trip2 |= twice

    # Signs: FB still low as CLK_IN rises, still high as it falls
    def sign_rise_sample(self, fb_high):
        self.sign_r = not fb_high

    def sign_fall_sample(self, fb_high):
        self.sign_f = bool(fb_high)

    def near_sample(self, hit):
        if not self.clearing:
            self.near |= bool(hit)
