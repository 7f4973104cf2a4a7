"""Core step function"""
import heapq
import math
from dataclasses import dataclass, fields, replace

import numpy as np

from model import correction, crossing, phasecomp
from model.correction import CLK_IN_LEG, DIRECT, INVERSE_LEG, OUT
from model.deck import log
from model.params import BANDS, FIT_FREQUENCY, LATENCY_CODE_MAX, OFFSET_CODE_MAX, OFFSET_STEPS
from model.triangle import Triangle

CKL_CYCLES = 4
LOST_AFTER = 2e-9
# D3 takes CKI through four gate delays after ACTIVE rises, about 50 ps after the freezing edge
D3_SAMPLE = 50e-12
# Each OUT rising edge clears the watchdog for one pulse width, so a CLK_IN edge inside it is not counted
WATCHDOG_EDGES = 2
CLEAR_PULSE = 40e-12
FLAGS = ("early", "late", "sign_r", "sign_f", "trip2", "near", "fired_r", "fired_f", "fired_hi", "fired_lo",
         "d1", "d2", "d3", "active", "stop", "clk_lost")
LEGS = (CLK_IN_LEG, INVERSE_LEG, DIRECT)

# Event order at one instant: levels first, then what reads them
CLOCK, SOURCE, FEEDBACK, PULSE, SAMPLE, DECIDE = range(6)


@dataclass
class Pins:
    """Logic outputs into the core, held for one CKL cycle"""
    # The core has no LEAD pin
    arm: bool = False
    az: bool = False
    byp: bool = False
    tripen: bool = False
    steps: int = 0
    band: int = 4
    rstint: bool = False
    clrflags: bool = True
    trim_r: int = 0
    trim_f: int = 0
    offs_r: int = 0
    offs_f: int = 0

    def check(self):
        for name in ("steps", "band", "trim_r", "trim_f", "offs_r", "offs_f"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise ValueError(f"pin {name} must be a whole number, not {value!r}")
        if not 0 <= self.steps <= OFFSET_STEPS:
            raise ValueError(f"{self.steps} offset steps: 0 to {OFFSET_STEPS}")
        if not 0 <= self.band < BANDS:
            raise ValueError(f"no band {self.band}")
        return self


def as_pins(pins):
    """A checked copy, so that a bench may change its own pins between steps"""
    if isinstance(pins, Pins):
        return replace(pins).check()
    known = {item.name for item in fields(Pins)}
    unknown = set(pins) - known
    if unknown:
        raise ValueError(f"no pin {', '.join(sorted(unknown))} on the core")
    return Pins(**pins).check()


class Core:
    """The analog core, one CKL cycle (four input cycles) a step"""

    def __init__(self, fit, tree, frequency=FIT_FREQUENCY, duty=0.5, offsets=(0.0, 0.0), seed=None):
        self.fit = fit.check()
        if tree < 0:
            raise ValueError(f"tree delay {tree} s is negative")
        self.tree, self.frequency, self.duty = float(tree), float(frequency), float(duty)
        self.offsets = tuple(float(value) for value in offsets)
        self.windows = phasecomp.windows(fit)
        self.receiver_delay = {True: phasecomp.receiver_delay(fit, True), False: phasecomp.receiver_delay(fit, False)}
        self.crossing_windows = {detector: phasecomp.crossing_window(fit, detector) for detector in ("r", "f")}
        self.noise = np.random.default_rng(seed) if seed is not None else None
        self.pins = Pins()
        self.time = 0.0
        self.period = 1.0 / self.frequency
        self.origin = 0.0
        self.tri = Triangle(fit, self.pins.band, self.frequency, self.duty, self.origin)
        self.replica_high = self.replica_high_time()
        self.steps_delay = self.steps_fall_extra = 0.0
        self.events, self.sequence = [], 0

        # Start settled, with the holds tracking and the mux on the CLK_IN leg
        self.reset = False
        self.midlevel_start, self.midlevel_time = 0.0, 0.0
        self.disarm()
        self.pc = phasecomp.PhaseComparator()
        self.fired = {"r": False, "f": False, "hi": False, "lo": False}
        self.stop = False
        self.target = CLK_IN_LEG
        self.enable = {CLK_IN_LEG: True, INVERSE_LEG: False, DIRECT: False, OUT: False}
        self.out_state = self.out_level = False
        self.scheduled = set()
        self.byp_edges = 0
        self.last_ckp = 0.0
        self.clk_lost = False
        self.saturated = self.stopped = False
        self.last_out_rise, self.watchdog = -math.inf, [0, 0]

        # Fill the tree with the CLK_IN leg's edges
        self.clkout_high = False
        self.fb_high = False
        for t, level in self.source_edges(CLK_IN_LEG, -self.tree - 3 * self.period, 0.0):
            self.clkout_high = level
            if t + self.tree < 0:
                self.fb_high = level
            else:
                self.push(t + self.tree, FEEDBACK, "fb", level)
        self.records()

    # Settings a bench may change between steps
    def set_tree(self, tree):
        if tree < 0:
            raise ValueError(f"tree delay {tree} s is negative")
        self.tree = float(tree)

    def set_frequency(self, frequency):
        if frequency < 0:
            raise ValueError(f"no input at {frequency} Hz")
        self.frequency = float(frequency)

    def set_duty(self, duty):
        if not 0.3 <= duty <= 0.7:
            raise ValueError(f"input duty {duty} out of range")
        self.duty = float(duty)

    # Events
    def push(self, t, order, kind, *data):
        self.sequence += 1
        heapq.heappush(self.events, (t, order, self.sequence, kind, data))

    # Integrators
    def midlevel(self, t):
        if self.reset:
            return 0.0
        return self.midlevel_start * math.exp(-(t - self.midlevel_time) / self.fit.servo_tau)

    def node(self, t, name):
        if self.reset:
            return 0.0
        return float(crossing.node_value(self.tri, t, name, self.midlevel(t)))

    def replica_high_time(self):
        rise, fall = correction.replica_edges(self.fit, self.tri, self.origin)
        return float(fall - rise)

    # Mux inputs at CLKOUT, without the offset steps' change in flight
    def high_window(self, source):
        """Start of CLKOUT's high time from a leg, and its length

        The offset steps sit behind the mux, so CLKOUT's rising edges take the rising steps and its
        falling edges the falling ones, whichever edge of the leg makes them.
        """
        if source == DIRECT:
            latency, high = self.fit.direct_latency, correction.direct_high(self.fit, self.duty * self.period)
        else:
            latency, high = self.fit.replica_latency, self.replica_high
        begin, end = (high, self.period) if source == INVERSE_LEG else (0.0, high)
        begin += latency + self.origin + self.steps_delay
        end += latency + self.origin + self.steps_delay + self.steps_fall_extra
        return begin, end - begin

    def source_level(self, source, t):
        if source == OUT:
            return self.out_level
        if self.frequency == 0 or (self.reset and source != DIRECT):
            return False
        begin, length = self.high_window(source)
        return (t - begin) % self.period < length

    def source_edges(self, source, start, stop):
        """(time, level) of a leg's edges at CLKOUT in [start, stop)"""
        if self.frequency == 0 or (self.reset and source != DIRECT):
            return []
        begin, length = self.high_window(source)
        first = math.floor((start - begin) / self.period) - 1
        edges = []
        for cycle in range(first, first + int((stop - start) / self.period) + 4):
            up = begin + cycle * self.period
            for t, level in ((up, True), (up + length, False)):
                if start <= t < stop:
                    edges.append((t, level))
        return sorted(edges)

    def schedule_source(self, source, start, stop):
        if source in self.scheduled:
            return
        self.scheduled.add(source)
        for t, level in self.source_edges(source, start, stop):
            self.push(t, SOURCE, "source", source, level)

    # Mux
    def others_off(self, source):
        return not any(on for name, on in self.enable.items() if name != source)

    def update_clkout(self, t, source=None, level=None):
        high = any(self.enable[name] and (level if name == source else self.source_level(name, t))
                   for name in self.enable)
        if high != self.clkout_high:
            self.clkout_high = high
            self.clkout_edges.append((t, high))
            self.push(t + self.tree, FEEDBACK, "fb", high)

    def retarget(self, t):
        done = self.frozen_f and not self.active and self.window_closed
        new = correction.target(self.pins.byp, self.pc.trip2, self.pins.tripen, self.d1, self.d2, self.d3,
                                self.stop, done)
        forced = self.stop or not (self.pins.arm or self.pins.az) or self.byp_edges >= 2
        if forced and self.enable[OUT] and new != OUT:
            self.enable[OUT] = False
        if new != self.target:
            self.target = new
            if new in LEGS:
                self.schedule_source(new, t, self.step_end)
        self.settle_enables(t)
        # A stop with OUT low takes the CLK_IN leg through its latch at once, while the leg is low
        if self.stop and new == CLK_IN_LEG and not self.out_level and self.others_off(CLK_IN_LEG) \
                and not self.source_level(CLK_IN_LEG, t):
            self.enable[CLK_IN_LEG] = True
        self.update_clkout(t)

    def settle_enables(self, t, source=None, level=None):
        """Drop every enable whose input is gone and low; open OUT's latch while OUT is low"""
        for name in self.enable:
            high = level if name == source else self.source_level(name, t)
            if self.enable[name] and name != self.target and not high:
                self.enable[name] = False
        if not self.out_level:
            self.enable[OUT] = self.target == OUT and self.others_off(OUT)

    def on_source(self, t, source, level):
        if source == OUT:
            self.out_level = level
        if not level:
            if source in LEGS and self.target == source and self.others_off(source):
                self.enable[source] = True
            self.settle_enables(t, source, level)
        self.update_clkout(t, source, level)

    # Freeze sequencer
    def disarm(self):
        self.synced = self.frozen_r = self.frozen_f = False
        self.active = self.window_closed = False
        self.d1 = self.d2 = self.d3 = False
        self.slope_r = self.slope_f = False
        self.samples, self.sample_times = {}, {}
        self.freeze_edges = [math.nan, math.nan]
        self.detector_on = {"r": False, "f": False}
        self.az_state = {"r": None, "f": None}
        self.crossing_phase = {}
        self.generation = getattr(self, "generation", 0) + 1

    def held(self, detector):
        """Level each detector compares with, in the held node's own polarity"""
        pins = self.pins
        if detector == "r":
            return crossing.held_level(self.fit, self.samples["h3"], self.slope_r, pins.trim_r, pins.offs_r,
                                       self.offsets[0])
        return crossing.held_level(self.fit, self.samples["h2"], self.slope_f, pins.trim_f, pins.offs_f,
                                   self.offsets[1])

    def near(self, t, early, late):
        """Whether a time lies in a window about the nearest CKI edge"""
        x = ((t - self.origin - self.fit.cki_lag) / self.period) % 1.0 * self.period
        distance = min((x, x - self.tri.high * self.period, x - self.period), key=abs)
        return -early < distance < late

    def on_feedback(self, t, rising):
        self.fb_high = rising
        (self.fb_rise if rising else self.fb_fall).append(t)
        if not self.pins.arm and not self.pc.clearing:
            edge = "rise" if rising else "fall"
            self.pc.near_sample(self.near(t + self.receiver_delay[rising], self.windows[f"{edge}_early"],
                                          self.windows[f"{edge}_late"]))
        if rising and self.frequency > 0:
            self.push(t + self.fit.trip_early, SAMPLE, "early")
        if not (self.pins.arm or self.pins.az):
            return

        # Synchronise ARM, freeze R, then F, then close ACTIVE
        lag = crossing.sample_lag(self.fit, "r" if rising else "f")
        if not rising and not self.synced:
            self.synced = True
        elif rising and self.synced and not self.frozen_r:
            self.frozen_r, self.freeze_edges[0] = True, t
            self.sample_times["r"] = t + lag
            self.samples["h3"] = self.node(t + lag, "c3")
            self.slope_r = True if self.pins.az else bool(self.tri.cki_high(t + lag))
            if self.pins.az:
                self.samples["h1"] = self.node(t + lag, "c1")
                self.compare_frozen("r")
            else:
                self.active = True
                self.d3 = bool(self.tri.cki_high(t + D3_SAMPLE))
                self.detector_on["r"] = True
                self.schedule_crossings("r", t + lag, self.step_end)
        elif not rising and self.frozen_r and not self.frozen_f:
            self.frozen_f, self.freeze_edges[1] = True, t
            self.sample_times["f"] = t + lag
            self.samples["h2"] = self.node(t + lag, "c2")
            self.slope_f = True if self.pins.az else not bool(self.tri.cki_high(t + lag))
            if self.pins.az:
                self.samples["h4"] = self.node(t + lag, "c4")
                self.compare_frozen("f")
            else:
                self.detector_on["f"] = True
                self.schedule_crossings("f", t + lag, self.step_end)
        elif not rising and self.frozen_f and self.active:
            self.active, self.window_closed = False, True
            self.retarget(t)

    # Detectors
    def schedule_crossings(self, detector, start, stop):
        if self.reset or self.frequency == 0 or self.tri.swing <= 0:
            return
        slope = self.slope_r if detector == "r" else self.slope_f
        held = self.held(detector)
        sample = self.sample_times.get(detector, start)
        delay = crossing.detector_delay(self.fit, slope)

        # A held level and a settled triangle give the same crossing every period
        if self.noise is None and abs(self.midlevel(start)) < 1e-7:
            key = (held, slope, self.tri, (sample - self.origin) % self.period)
            if self.crossing_phase.get(detector, (None,))[0] != key:
                found = float(crossing.detector_crossing(self.fit, self.tri, detector, held, slope, sample, start))
                self.crossing_phase[detector] = (key, (found - self.origin) % self.period)
            phase = self.crossing_phase[detector][1]
            if not math.isfinite(phase):
                return
            first = self.origin + phase + math.ceil((start - self.origin - phase) / self.period - 1e-9) * self.period
            for cycle in range(CKL_CYCLES + 2):
                time = first + cycle * self.period
                if time >= stop:
                    return
                self.push(time + delay, PULSE, "pulse", detector, self.generation)
            return

        # Otherwise solve each crossing with its own noise and mid-level
        after = start
        while after < stop:
            level = held if self.noise is None else held + self.noise.normal(0.0, self.fit.detector_noise_v)
            found = float(crossing.detector_crossing(self.fit, self.tri, detector, level, slope, sample, after,
                                                     self.midlevel(after)))
            if not math.isfinite(found) or found >= stop:
                return
            self.push(found + delay, PULSE, "pulse", detector, self.generation)
            after = found + self.period / 2

    def compare_frozen(self, detector):
        """Auto-zero: both inputs frozen, so the detector fires as the codes carry its held input across"""
        running = self.samples["h1" if detector == "r" else "h4"]
        above = running - self.held(detector) > 0
        if above and not self.az_state[detector]:
            self.fire(detector)
        self.az_state[detector] = above

    def fire(self, detector):
        if not self.pins.clrflags:
            self.fired[detector] = True

    def on_pulse(self, t, detector, generation):
        if generation != self.generation:
            return
        self.fire(detector)
        if self.pins.arm and not self.pc.clearing:
            slope = self.slope_r if detector == "r" else self.slope_f
            self.pc.near_sample(self.near(float(phasecomp.crossing_instant(self.fit, t, slope)),
                                          *self.crossing_windows[detector]))
        edge = t + crossing.crossing_latency(self.fit, detector) + self.steps_delay
        if detector == "f":
            edge += self.steps_fall_extra
        if detector == "r":
            if self.active and not self.d1:
                self.d1, self.last_out_rise, self.watchdog = True, t, [0, 0]
            if not self.out_state:
                self.out_state = True
                self.last_out_rise, self.watchdog = t, [0, 0]
                self.push(edge, SOURCE, "source", OUT, True)
        else:
            if self.active:
                self.d2 = True
            if self.out_state:
                self.out_state = False
                self.push(edge, SOURCE, "source", OUT, False)
        # D1 reaches the mux with the OUT edge it came with
        self.push(edge, DECIDE, "decide")

    # Input clock
    def on_clock(self, t, rising):
        self.last_ckp = t
        self.clk_lost = False
        if rising:
            self.clk_in_rise.append(t)
            self.pc.sign_rise_sample(self.fb_high)
            self.push(t + self.fit.trip_late, SAMPLE, "late")
            if self.pins.byp:
                self.byp_edges += 1
                if self.byp_edges == 2:
                    for name in (CLK_IN_LEG, INVERSE_LEG, OUT):
                        self.enable[name] = False
                    self.schedule_source(DIRECT, t, self.step_end)
                    self.retarget(t)
        else:
            self.clk_in_fall.append(t)
            self.pc.sign_fall_sample(self.fb_high)

        # Watch for two CKP or two CKN edges with no OUT rising edge
        if self.d1 and self.pins.arm and not self.stop and t > self.last_out_rise + CLEAR_PULSE:
            self.watchdog[0 if rising else 1] += 1
            if max(self.watchdog) >= WATCHDOG_EDGES:
                self.stop = True
                self.retarget(t)

    def clk_in_high(self, t):
        return self.frequency > 0 and (t - self.origin) % self.period < self.duty * self.period

    def on_sample(self, t, kind):
        trip2 = self.pc.trip2
        if kind == "late":
            self.pc.late_sample(not self.fb_high)
        else:
            self.pc.early_sample(not self.clk_in_high(t))
        if self.pc.trip2 != trip2:
            self.retarget(t)

    # Step
    def apply(self, pins, t):
        previous, self.pins = self.pins, pins
        saturated = max(abs(pins.trim_r), abs(pins.trim_f)) > LATENCY_CODE_MAX or \
            max(abs(pins.offs_r), abs(pins.offs_f)) > OFFSET_CODE_MAX
        if saturated and not self.saturated:
            log(f"core: codes {pins.trim_r}, {pins.trim_f}, {pins.offs_r}, {pins.offs_f} saturate at "
                f"±{LATENCY_CODE_MAX} and ±{OFFSET_CODE_MAX}")
        self.saturated = saturated

        # Apply the clock, band and integrator reset
        if self.frequency > 0:
            new_clock = self.stopped or not math.isclose(self.period * self.frequency, 1.0) \
                or self.duty != self.tri.duty
            if new_clock:
                self.origin, self.period = t, 1.0 / self.frequency
            if new_clock or pins.band != previous.band:
                self.tri = Triangle(self.fit, pins.band, self.frequency, self.duty, self.origin)
                self.replica_high = self.replica_high_time()
        self.stopped = self.frequency == 0
        if pins.rstint and not self.reset:
            self.reset = True
        elif not pins.rstint and self.reset:
            self.reset = False
            self.midlevel_start, self.midlevel_time = -float(self.tri.value(t, "c1")), t
        rise, fall = crossing.step_delays(self.fit)
        self.steps_delay, self.steps_fall_extra = float(rise[pins.steps]), float(fall[pins.steps] - rise[pins.steps])

        # Apply the flag clear, ARM and AZ
        self.pc.clear(pins.clrflags)
        if pins.clrflags:
            self.fired = dict.fromkeys(self.fired, False)
        if not (pins.arm or pins.az):
            self.disarm()
            self.stop = False
            self.last_out_rise, self.watchdog = -math.inf, [0, 0]
        if not pins.byp:
            self.byp_edges = 0
        if pins.az:
            for detector, sample in (("r", "h1"), ("f", "h4")):
                if sample in self.samples:
                    self.compare_frozen(detector)

    def swing_monitors(self, start, stop):
        if self.reset or self.frequency == 0 or self.pins.clrflags or self.tri.swing <= 0:
            return
        half_top = self.tri.swing * self.tri.high_value
        for t in (start, stop):
            middle = self.fit.vcm + self.midlevel(t)
            if middle + half_top > self.fit.vwin_hi:
                self.fired["hi"] = True
            if self.fit.vcm - self.midlevel(t) - half_top < self.fit.vwin_lo:
                self.fired["lo"] = True

    def step(self, pins):
        """Advance one CKL cycle with the logic's pins held, and return the flags at its end"""
        pins = as_pins(pins)
        start = self.time
        last_period = self.period
        self.apply(pins, start)
        length = CKL_CYCLES * (self.period if self.frequency > 0 else last_period)
        self.step_end = stop = start + length
        self.records()

        # Schedule this cycle's sources
        self.scheduled = set()
        if self.frequency > 0:
            for cycle in range(CKL_CYCLES):
                rise = self.origin + round((start - self.origin) / self.period + cycle) * self.period
                self.push(rise, CLOCK, "clock", True)
                self.push(rise + self.duty * self.period, CLOCK, "clock", False)
        for source in LEGS:
            if self.enable[source] or self.target == source:
                self.schedule_source(source, start, stop)
        for detector in ("r", "f"):
            if self.detector_on[detector]:
                self.schedule_crossings(detector, start, stop)
        self.retarget(start)

        # Run the events of this cycle in order
        while self.events and self.events[0][0] < stop:
            t, _, _, kind, data = heapq.heappop(self.events)
            if kind == "clock":
                self.on_clock(t, *data)
            elif kind == "source":
                self.on_source(t, *data)
            elif kind == "fb":
                self.on_feedback(t, *data)
            elif kind == "pulse":
                self.on_pulse(t, *data)
            elif kind == "decide":
                self.retarget(t)
            else:
                self.on_sample(t, kind)

        self.swing_monitors(start, stop)
        if self.frequency == 0 and stop - self.last_ckp >= LOST_AFTER:
            self.clk_lost = True
        self.time = stop
        return self.flags()

    def flags(self):
        return {"early": self.pc.early, "late": self.pc.late, "sign_r": self.pc.sign_r, "sign_f": self.pc.sign_f,
                "trip2": self.pc.trip2, "near": self.pc.near, "fired_r": self.fired["r"],
                "fired_f": self.fired["f"], "fired_hi": self.fired["hi"], "fired_lo": self.fired["lo"],
                "d1": self.d1, "d2": self.d2, "d3": self.d3, "active": self.active, "stop": self.stop,
                "clk_lost": self.clk_lost}

    # Records of the cycles just run
    def records(self):
        self.fb_rise, self.fb_fall, self.clk_in_rise, self.clk_in_fall = [], [], [], []
        self.clkout_edges = []

    def skews(self):
        """Each FB edge of the cycles just run against the nearest CLK_IN edge of its direction"""
        if self.frequency == 0:
            return np.array([]), np.array([])
        rise = crossing.wrap(np.array(self.fb_rise) - self.origin, self.period)
        fall = crossing.wrap(np.array(self.fb_fall) - self.origin - self.duty * self.period, self.period)
        return rise, fall
