import math
import sys

import numpy as np

EDGES = ("rise", "fall")

# window ends and sample times computed from nanoseconds can miss the last
# time point by a rounding error, so ends within this are taken as inside
TIME_TOLERANCE = 1e-15


class MeasureError(Exception):
    pass


class UnknownLevelError(MeasureError):
    pass


def _check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, values


def _check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")


def _clip_to_span(time, moment):
    if moment < time[0] - TIME_TOLERANCE or moment > time[-1] + TIME_TOLERANCE:
        raise MeasureError(f"{moment:.6g} s is outside the waveform's {time[0]:.6g} to {time[-1]:.6g} s")
    return min(max(moment, time[0]), time[-1])


def covers(time, moment):
    """True when moment lies within the time span."""
    return time[0] - TIME_TOLERANCE <= moment <= time[-1] + TIME_TOLERANCE


def crossings(time, values, level, edge):
    """Times at which values cross level on the given edge, by linear interpolation.

    A point exactly at level counts as above it, so a waveform that touches
    the level from below rises and falls at that point.
    """
    _check_edge(edge)
    time, values = _check_waveform(time, values)
    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start_value = values[index]
    fraction = (level - start_value) / (values[index + 1] - start_value)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, edge, after=None):
    """First crossing on edge, later than after when given; raises if there is none."""
    found = crossings(time, values, level, edge)
    if after is not None:
        found = found[found > after]
    if found.size == 0:
        where = "" if after is None else f" after {after:.6g} s"
        raise MeasureError(f"no {edge} crossing of {level:.6g}{where}")
    return float(found[0])


def last_crossing(time, values, level, edge, after, until):
    """Last crossing on edge in the interval (after, until], or None if there is none."""
    found = crossings(time, values, level, edge)
    found = found[(found > after) & (found <= until)]
    return float(found[-1]) if found.size else None


def count_edges(time, values, level, edge, after, until):
    """Number of crossings on edge in the interval (after, until]."""
    found = crossings(time, values, level, edge)
    return int(np.count_nonzero((found > after) & (found <= until)))


def cal_cycles(time, clk, rst_n, cal_busy, supply):
    """Rising clk edges from the release of rst_n to the fall of cal_busy after it."""
    half = supply / 2
    release = first_crossing(time, rst_n, half, "rise")
    done = first_crossing(time, cal_busy, half, "fall", after=release)
    return count_edges(time, clk, half, "rise", after=release, until=done)


def sample(time, values, moments):
    """Values at the given times by linear interpolation; each must lie within the time span."""
    time, values = _check_waveform(time, values)
    moments = np.atleast_1d(np.asarray(moments, dtype=float))
    clipped = [_clip_to_span(time, moment) for moment in moments]
    return np.interp(clipped, time, values)


def to_bit(voltage, supply, low=0.3, high=0.7):
    """Logic value of a node voltage against the supply.

    A level between low and high times the supply is neither 0 nor 1 and
    raises UnknownLevelError.
    """
    if not supply > 0:
        raise MeasureError(f"supply must be positive, not {supply}")
    if not math.isfinite(voltage):
        raise UnknownLevelError(f"level {voltage} is not a number")
    if voltage <= low * supply:
        return 0
    if voltage >= high * supply:
        return 1
    raise UnknownLevelError(f"level {voltage:.4g} V is between {low:.0%} and {high:.0%} of {supply:.4g} V")


def merge_windows(windows):
    """Sorted union of (start, stop) windows."""
    merged = []
    for start, stop in sorted((float(a), float(b)) for a, b in windows):
        if not stop > start:
            raise MeasureError(f"window ({start:.6g}, {stop:.6g}) is empty or reversed")
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return [tuple(window) for window in merged]


def window_integral(time, values, start, stop):
    """Trapezoid integral from start to stop, with both ends interpolated."""
    time, values = _check_waveform(time, values)
    start = _clip_to_span(time, start)
    stop = _clip_to_span(time, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points))


def windowed_average(time, values, windows):
    """Time-weighted average over the union of the windows."""
    merged = merge_windows(windows)
    if not merged:
        raise MeasureError("no window to average over")
    area = sum(window_integral(time, values, start, stop) for start, stop in merged)
    length = sum(stop - start for start, stop in merged)
    return area / length


def worst(values):
    """The value of largest magnitude and its key (or index); the first one wins a tie."""
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick the worst from")
    for key, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"value {key!r} is {value}")
    key, value = max(items, key=lambda item: abs(item[1]))
    return value, key


def parse_supply(text):
    """Supply in V from its text, such as $SIGNOFF_VDD."""
    if text is None:
        raise MeasureError("no supply given, and SIGNOFF_VDD is not set")
    try:
        supply = float(text)
    except ValueError:
        raise MeasureError(f"supply {text!r} is not a number") from None
    if not 0 < supply < 10:
        raise MeasureError(f"supply {text!r} V is out of range")
    return supply


def print_figures(figures, program):
    """Print every figure that was measured as name = value, so the log shows it, and each one that was not as an
    error on stderr; True when one was not."""
    failed = False
    for name, value in figures.items():
        if isinstance(value, Exception):
            print(f"{program}: {name} not measured: {value}", file=sys.stderr)
            failed = True
        elif isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return failed
