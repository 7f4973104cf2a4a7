"""Loop waveform measurements"""

import math
from pathlib import Path

import numpy as np


def _series(values, name):
    """Return values as a finite, non-empty 1-D float array."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _increasing(values, name):
    """Return values as a finite array that strictly increases."""
    array = _series(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v, name="v"):
    """Return a checked time axis and a sample array of the same length."""
    time = _increasing(t, "t")
    samples = _series(v, name)
    if samples.size != time.size:
        raise ValueError(f"t has {time.size} samples but {name} has {samples.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    return time, samples


def _positive(value, name):
    """Return value as a float that is finite and above zero."""
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return number


def _interval(time, t_start, t_stop):
    """Return the interval as floats after checking it lies inside the run."""
    start, stop = float(t_start), float(t_stop)
    if not (math.isfinite(start) and math.isfinite(stop)) or start >= stop:
        raise ValueError(f"bad interval {t_start} to {t_stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"interval {start} to {stop} lies outside the run {time[0]} to {time[-1]}")
    return start, stop


def read_wrdata(path, names, single_scale):
    """Read an ngspice wrdata file into a time axis and a dict of vectors."""
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError(f"vector names must be non-empty and unique, got {names}")
    columns = 1 + len(names) if single_scale else 2 * len(names)

    # Split rows and check widths
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        rows.append((number, fields))
    if not rows:
        raise ValueError(f"{path}: no data rows")

    # Convert to numbers
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise ValueError(f"{path}:{number}: '{field}' is not a number") from None
        raise
    if not np.all(np.isfinite(table)):
        row = rows[int(np.argmax(~np.all(np.isfinite(table), axis=1)))][0]
        raise ValueError(f"{path}:{row}: NaN or infinite value")

    # Split scale from vectors
    time = table[:, 0]
    vectors = {}
    for k, name in enumerate(names):
        if single_scale:
            vectors[name] = table[:, 1 + k]
        else:
            # Every vector carries its own copy of the scale. A copy that
            # differs means the names or the scale flag do not match the file.
            if not np.array_equal(table[:, 2 * k], time):
                raise ValueError(f"{path}: time column of {name} differs from the first")
            vectors[name] = table[:, 2 * k + 1]
    _increasing(time, f"{path}: time")
    return time, vectors


def crossings(t, v, level, direction):
    """Return times where v crosses level rising (+1) or falling (-1)."""
    time, samples = _waveform(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction}")

    # A sample exactly on the level counts as high, so rising and falling
    # crossings always alternate even when a sample lands on the threshold.
    high = samples >= level
    if direction == 1:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # Interpolate between samples
    fraction = (level - samples[index]) / (samples[index + 1] - samples[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_times(t, v, vdd, direction):
    """Return rising (+1) or falling (-1) edge times at half the supply."""
    return crossings(t, v, _positive(vdd, "vdd") / 2, direction)


def skew_per_edge(ref_edges, fb_edges, period):
    """Return each feedback edge's signed skew to the nearest reference edge."""
    reference = _increasing(ref_edges, "ref_edges")
    feedback = _increasing(fb_edges, "fb_edges")
    period = _positive(period, "period")

    # Pick nearest reference edge
    if reference.size == 1:
        nearest = np.zeros(feedback.size, dtype=int)
    else:
        after = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
        before = after - 1
        closer_before = (feedback - reference[before]) <= (reference[after] - feedback)
        nearest = np.where(closer_before, before, after)

    # Wrap into half a period
    skew = feedback - reference[nearest]
    return (skew + period / 2) % period - period / 2


def align_cycles(ref_edges, fb_edges, period, t_freeze, window):
    """Return input cycles from the freeze until every later feedback edge stays in window."""
    window = _positive(window, "window")
    period = _positive(period, "period")
    skew = skew_per_edge(ref_edges, fb_edges, period)
    feedback = np.asarray(fb_edges, dtype=float)
    t_freeze = float(t_freeze)
    if not math.isfinite(t_freeze):
        raise ValueError("t_freeze must be finite")

    # Keep edges after the freeze
    later = feedback > t_freeze
    if not np.any(later):
        raise ValueError(f"no feedback edge after t_freeze = {t_freeze}")
    feedback, skew = feedback[later], skew[later]

    # Find start of good run
    bad = np.flatnonzero(np.abs(skew) > window)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first == feedback.size:
        raise ValueError(f"last feedback edge is still outside +/- {window}")

    # Take a little off before rounding up, because float noise on an exact
    # number of periods would otherwise add a cycle.
    cycles = (feedback[first] - t_freeze) / period
    return math.ceil(cycles - 1e-9)


def duty(t, v, vdd, t_start, t_stop):
    """Return the mean duty cycle over the whole cycles inside the interval."""
    time, samples = _waveform(t, v)
    start, stop = _interval(time, t_start, t_stop)
    rising = edge_times(time, samples, vdd, 1)
    falling = edge_times(time, samples, vdd, -1)

    # Keep whole cycles
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise ValueError("duty needs at least two rising edges in the interval")

    # Sum high time per cycle
    fall = falling[np.searchsorted(falling, rising[:-1], side="right")]
    high = np.sum(fall - rising[:-1])
    return high / (rising[-1] - rising[0])


def min_pulse_fraction(t, v, vdd, period, t_start, t_stop):
    """Return the narrowest high or low pulse in the interval as a share of period."""
    time, samples = _waveform(t, v)
    start, stop = _interval(time, t_start, t_stop)
    period = _positive(period, "period")

    # Merge edges inside the interval
    edges = np.sort(np.concatenate([edge_times(time, samples, vdd, 1),
                                    edge_times(time, samples, vdd, -1)]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError("min_pulse_fraction needs a high and a low pulse in the interval")
    return float(np.min(np.diff(edges))) / period


def average_power(t, i_supply, vdd, t_start, t_stop):
    """Return the mean power delivered by the supply over the interval."""
    time, current = _waveform(t, i_supply, "i_supply")
    start, stop = _interval(time, t_start, t_stop)
    vdd = _positive(vdd, "vdd")

    # Clip to the interval
    inside = (time > start) & (time < stop)
    x = np.concatenate([[start], time[inside], [stop]])
    y = np.concatenate([[np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]])

    # Integrate by trapezoid
    mean_current = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (stop - start)

    # The ngspice branch current of a source is negative while it delivers power
    if mean_current > 0:
        raise ValueError(f"supply absorbs power on average (mean current {mean_current} A)")
    return -vdd * mean_current


def worst_abs(values):
    """Return the largest magnitude among values and its index."""
    array = _series(values, "values")
    index = int(np.argmax(np.abs(array)))
    return float(abs(array[index])), index


def settled_skew(ref_edges, fb_edges, period, cycles=8):
    """Return the worst skew of the last cycles, how far the mean moved and the span of those cycles.

    The drift is the mean skew of the last `cycles` feedback edges minus the mean of the
    `cycles` edges before them, so a record needs twice that many edges. The span is the
    largest less the smallest skew of the last `cycles` edges, which a ringing skew makes wide
    even where the two means agree.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number above zero, got {cycles}")
    cycles = int(cycles)
    skew = skew_per_edge(ref_edges, fb_edges, period)
    if skew.size < 2 * cycles:
        raise ValueError(f"settled_skew needs {2 * cycles} feedback edges, got {skew.size}")

    # Compare the last window with the one before
    last = skew[-cycles:]
    before = skew[-2 * cycles:-cycles]
    worst = float(last[np.argmax(np.abs(last))])
    drift = float(np.mean(last) - np.mean(before))
    span = float(np.ptp(last))
    return worst, drift, span


def cycle_means(t, v, period, t_start, cycles):
    """Return the mean of v over each of `cycles` whole periods from t_start."""
    time, samples = _waveform(t, v)
    period = _positive(period, "period")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number above zero, got {cycles}")
    _interval(time, t_start, float(t_start) + int(cycles) * period)

    # Integrate each period by trapezoid on a fine grid
    means = []
    for index in range(int(cycles)):
        start = float(t_start) + index * period
        grid = np.linspace(start, start + period, 401)
        values = np.interp(grid, time, samples)
        means.append(float(np.sum(0.5 * (values[1:] + values[:-1])) / (grid.size - 1)))
    return np.array(means)
