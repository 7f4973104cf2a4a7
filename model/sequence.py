"""The logic's sequences on the model's core"""
from collections import deque
from dataclasses import dataclass

from model.params import BANDS, LATENCY_CODE_MAX, OFFSET_CODE_MAX, OFFSET_STEPS

SYNC_STAGES = 2
AUTOZERO_START = 28
# SIGN high means the feedback edge was still low when CLK_IN moved (leaf late), and a negative
# latency code makes the output edge earlier
LATE_STEP = -1


@dataclass
class Waits:
    """Waits and counts of the sequencer, in CKL cycles"""
    capacitor_reset: int = 64
    servo_settle: int = 16
    band_settle: int = 8
    band_look: int = 2
    legs_back: int = 2
    escape_flush: int = 3
    escape_look: int = 1
    clear: int = 1
    autozero_settle: int = 2
    autozero_limit: int = 2 * OFFSET_CODE_MAX
    retrack: int = 5
    acquire: int = 4
    refire_limit: int = 8
    agree: int = 3
    majority: int = 8
    walk_limit: int = 2 * LATENCY_CODE_MAX
    clean: int = 3
    track_every: int = 16
    reversal_factor: int = 4
    probe_every: int = 256


class SequenceError(RuntimeError):
    """A sequence that ended where the logic would stop in a failed state"""


class Driver:
    """Holds the logic's pins and reads the core's flags through two-flop synchronisers"""

    def __init__(self, core):
        self.core = core
        self.pins = {"arm": 0, "az": 0, "byp": 1, "tripen": 0, "steps": 0, "band": BANDS - 1,
                     "rstint": 0, "clrflags": 0, "trim_r": 0, "trim_f": 0, "offs_r": 0, "offs_f": 0}
        self.cycles = 0
        self.history = deque(maxlen=SYNC_STAGES + 1)
        self.log = []
        # step counts at which a crossing was lost, blocked to the escape check, and how often
        self.banned = set()
        self.losses = 0

    def step(self, count=1, **pins):
        self.pins.update(pins)
        for _ in range(count):
            self.history.append(dict(self.core.step(dict(self.pins))))
            self.cycles += 1
        return self.flags()

    def flags(self):
        """Flags as the logic sees them, two CKL cycles late"""
        if len(self.history) > SYNC_STAGES:
            return self.history[0]
        return dict.fromkeys(self.history[-1], False) if self.history else {}

    def clear(self, waits):
        self.step(waits.clear, clrflags=1)
        self.pins["clrflags"] = 0

    def note(self, text):
        self.log.append((self.cycles, text))


def cold_start(driver, waits):
    driver.step(waits.capacitor_reset, rstint=1, arm=0, az=0, byp=1, tripen=0)
    driver.step(waits.servo_settle, rstint=0)
    driver.note("capacitor reset released")


def band_search(driver, waits):
    """Highest band whose swing stays below VWIN_HI and reaches VWIN_LO, or None"""
    for band in range(BANDS - 1, -1, -1):
        driver.step(waits.band_settle, band=band)
        driver.clear(waits)
        flags = driver.step(waits.band_look + driver_delay())
        if flags["fired_hi"]:
            continue
        if flags["fired_lo"]:
            driver.note(f"band {band}")
            return band
        break
    driver.note("band search failed")
    return None


def driver_delay():
    return SYNC_STAGES


def escape_order(start=0):
    """Step counts read in turn: one at a time up to four, then wrapping to none"""
    if not 0 <= start <= OFFSET_STEPS:
        raise ValueError(f"no step count {start}")
    return list(range(start, OFFSET_STEPS + 1)) + list(range(start - 1, -1, -1))


def legs_back(driver, waits):
    """Register bypass released, so CLKOUT follows CLK_IN through the replica legs"""
    driver.step(waits.legs_back, byp=0, arm=0)


def escape_check(driver, waits, start=0):
    """Fewest offset steps from start that keep both FB edges out of NEAR's windows

    A count at which a crossing was lost counts as blocked. Where every count is blocked the
    acquisition goes ahead at start, as the logic's does.
    """
    blocked = []
    for steps in escape_order(start):
        driver.step(waits.escape_flush, steps=steps, clrflags=1, arm=0)
        driver.pins["clrflags"] = 0
        flags = driver.step(waits.escape_look + driver_delay())
        if not flags["near"] and steps not in driver.banned:
            driver.note(f"escape check: {steps} steps, blocked {blocked}")
            return steps, blocked
        blocked.append(steps)
    driver.step(waits.escape_flush, steps=start, clrflags=1, arm=0)
    driver.pins["clrflags"] = 0
    driver.note(f"escape check: every count blocked {blocked}, {start} steps taken")
    return start, blocked


def auto_zero(driver, waits):
    """Offset codes at which each detector's FIRED sets, walking down from AUTOZERO_START"""
    driver.step(1, offs_r=AUTOZERO_START, offs_f=AUTOZERO_START)
    driver.step(waits.autozero_settle + driver_delay(), az=1, arm=1)
    driver.clear(waits)
    flags = driver.step(driver_delay() + 1)
    found = {}
    for name in ("r", "f"):
        if flags[f"fired_{name}"]:
            raise SequenceError(f"FIRED_{name.upper()} set before the auto-zero's first step")
    for _ in range(waits.autozero_limit):
        moves = {}
        for name in ("r", "f"):
            if name not in found:
                code = driver.pins[f"offs_{name}"] - 1
                if code < -OFFSET_CODE_MAX:
                    raise SequenceError(f"the auto-zero of {name.upper()} left the code range")
                moves[f"offs_{name}"] = code
        if not moves:
            break
        driver.step(1, **moves)
        flags = driver.step(driver_delay())
        for name in ("r", "f"):
            if name not in found and flags[f"fired_{name}"]:
                found[name] = driver.pins[f"offs_{name}"]
    else:
        raise SequenceError(f"the auto-zero found {found} within its step limit")
    driver.step(waits.retrack, az=0, arm=0, offs_r=found["r"], offs_f=found["f"])
    driver.note(f"auto-zero: offset codes {found['r']}, {found['f']}")
    return found["r"], found["f"]


def acquire(driver, waits):
    """ARM with TRIP2 masked, until both detectors have fired"""
    driver.step(1, arm=1, tripen=0)
    for _ in range(waits.acquire + waits.refire_limit):
        flags = driver.step(1)
        if flags and flags["fired_r"] and flags["fired_f"] and flags["d1"]:
            return True
    return False


def majority(samples, waits):
    """Step direction from a full window of SIGN samples, or 0 on a tie"""
    if len(samples) < waits.majority:
        return 0
    late = sum(samples[-waits.majority:])
    if 2 * late == waits.majority:
        return 0
    return LATE_STEP if 2 * late > waits.majority else -LATE_STEP


def vote(samples, waits):
    """Step direction from SIGN samples since the last step: 3 that agree, or a majority of 8"""
    if len(samples) >= waits.agree and len(set(samples[-waits.agree:])) == 1:
        return LATE_STEP if samples[-1] else -LATE_STEP
    return majority(samples, waits)


def latency_walk(driver, waits):
    """Latency codes stepped one LSB at a time on SIGN until each edge's sign reverses

    STOP, or a detector that stays silent after a step, takes that step back, adds one fine
    offset step and relocks with the codes in hand before the walk goes on.
    """
    samples = {"r": [], "f": []}
    last = {"r": 0, "f": 0}
    done = {"r": False, "f": False}
    previous = {}
    refire = retries = 0
    for _ in range(waits.walk_limit * waits.majority):
        if all(done.values()):
            break
        flags = driver.step(1)

        # step back, one more offset step and a relock where the crossing was lost
        lost = flags["stop"] or flags["near"] or refire > waits.refire_limit
        if lost:
            retries += 1
            if retries > OFFSET_STEPS:
                raise SequenceError("the crossing was lost after every offset step")
            why = "STOP" if flags["stop"] else "NEAR" if flags["near"] else "a detector stayed silent"
            driver.banned.add(driver.pins["steps"])
            driver.losses += 1
            driver.note(f"walk: {why} at codes {driver.pins['trim_r']}, {driver.pins['trim_f']}; step back, "
                        f"one more offset step, relock")
            driver.pins.update(previous)
            driver.pins["steps"] = (driver.pins["steps"] + 1) % (OFFSET_STEPS + 1)
            relock(driver, waits, locking=False)
            samples = {"r": [], "f": []}
            refire = 0
            continue

        # count SIGN only once both detectors have fired again after a step
        if not (flags["fired_r"] and flags["fired_f"]):
            refire += 1
            continue
        refire = 0
        moves = {}
        for name in ("r", "f"):
            if done[name]:
                continue
            samples[name].append(int(flags[f"sign_{name}"]))
            direction = vote(samples[name], waits)
            if not direction:
                continue
            if last[name] and direction != last[name]:
                done[name] = True
                continue
            code = driver.pins[f"trim_{name}"] + direction
            if abs(code) > LATENCY_CODE_MAX:
                raise SequenceError(f"the latency walk of {name.upper()} left the code range")
            moves[f"trim_{name}"] = code
            last[name] = direction
            driver.note(f"walk {name.upper()}: SIGN {samples[name]}, code {code}")
            samples[name] = []
        if moves:
            previous = {key: driver.pins[key] for key in moves}
            driver.step(1, **moves)
            driver.clear(waits)
    else:
        raise SequenceError("the latency walk did not end within its step limit")
    driver.note(f"latency codes {driver.pins['trim_r']}, {driver.pins['trim_f']}")
    return driver.pins["trim_r"], driver.pins["trim_f"]


def lock(driver, waits, limit=32):
    """TRIP2 unmasked and LOCK after three clean samples; the CKL cycles it took"""
    driver.step(1, tripen=1)
    driver.clear(waits)
    clean = 0
    for cycle in range(limit):
        flags = driver.step(1)
        clean = clean + 1 if not (flags["early"] or flags["late"]) else 0
        if clean >= waits.clean:
            driver.note("LOCK")
            return cycle + 1
    return None


def track_wait(edge, direction, waits):
    """CKL cycles since the last step before the next: same way, a reversal, or a probe out of a park"""
    if not edge["last"] or direction == edge["last"] or edge["mode"] == "probing":
        return waits.track_every
    if edge["mode"] == "parked":
        return waits.probe_every
    return waits.track_every * waits.reversal_factor


def track_mode(edge, direction):
    if not edge["last"] or direction == edge["last"]:
        return "normal"
    return "probing" if edge["mode"] == "parked" else "parked"


def track(driver, waits, cycles, state=None):
    """Lock mode's refinement: one LSB on a majority of SIGN, at most once in 64 input cycles

    A step against the previous one waits four times as long and parks the code; from a park a
    step back into the bracket just left is a probe, taken once in PROBE_EVERY and undone at the
    next step, so the code does not dither around lock. Returns at the first TRIP2, or after
    cycles CKL cycles.
    """
    state = state or {name: {"samples": [], "since": 0, "last": 0, "mode": "normal"} for name in ("r", "f")}
    for _ in range(cycles):
        flags = driver.step(1)
        if flags.get("trip2"):
            return "trip2", state
        moves = {}
        for name in ("r", "f"):
            edge = state[name]
            edge["since"] += 1
            edge["samples"] = (edge["samples"] + [int(flags[f"sign_{name}"])])[-waits.majority:]
            direction = majority(edge["samples"], waits)
            if direction and edge["since"] >= track_wait(edge, direction, waits):
                code = driver.pins[f"trim_{name}"] + direction
                if abs(code) <= LATENCY_CODE_MAX:
                    moves[f"trim_{name}"] = code
                    edge.update(samples=[], since=0, mode=track_mode(edge, direction), last=direction)
        if moves:
            driver.step(1, **moves)
    return "held", state


def relock(driver, waits, locking=True):
    """Relock with the codes in hand after a trip: bypass, re-tracking, checks, ARM, LOCK"""
    driver.step(1, byp=1, tripen=0, arm=0)
    driver.clear(waits)
    driver.step(waits.retrack)
    legs_back(driver, waits)
    band = driver.pins["band"]
    driver.clear(waits)
    flags = driver.step(waits.band_look + driver_delay())
    if flags["fired_hi"] or not flags["fired_lo"]:
        band = band_search(driver, waits)
        if band is None:
            raise SequenceError("the band check after a trip found no band")
        legs_back(driver, waits)
    steps, blocked = escape_check(driver, waits, driver.pins["steps"])
    if not acquire(driver, waits):
        raise SequenceError("no acquisition on relock: a detector did not fire")
    # inside the start-up walk TRIP2 stays masked and LOCK waits for the walk's end
    locked_after = lock(driver, waits) if locking else None
    driver.note(f"relock: band {band}, {steps} steps, LOCK after {locked_after} CKL cycles")
    return {"band": band, "steps": steps, "blocked": blocked, "lock_cycles": locked_after}


def calibrate(core, waits=None, driver=None):
    """The start-up sequence: the band, offset steps, offset codes and latency codes it finds"""
    waits = waits or Waits()
    driver = driver or Driver(core)
    cold_start(driver, waits)
    band = band_search(driver, waits)
    if band is None:
        driver.step(1, byp=1, arm=0)
        return {"band": None, "failed": True, "log": driver.log, "cycles": driver.cycles}
    legs_back(driver, waits)
    steps, first_blocked = escape_check(driver, waits)
    offsets = auto_zero(driver, waits)
    steps, blocked = escape_check(driver, waits, steps)
    if not acquire(driver, waits):
        raise SequenceError("no acquisition: a detector did not fire")
    codes = latency_walk(driver, waits)
    # The logic raises LOCK during the walk once three samples are clean; the model's walk leaves
    # that out, and this is the clean wait after the walk that unmasks TRIP2.
    locked_after = lock(driver, waits)
    return {"band": band, "failed": False, "steps": driver.pins["steps"], "blocked": blocked,
            "first_blocked": first_blocked, "losses": driver.losses, "offsets": offsets, "codes": codes,
            "lock_cycles": locked_after, "log": driver.log, "cycles": driver.cycles}
