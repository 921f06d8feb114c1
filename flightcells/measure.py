"""Figures read off simulated waveforms: crossings, edges, charge and the slowest case.

Every function takes plain lists of times and values, as ngspice.waveform
returns them, and raises MeasureError when the waveform does not hold what
is asked for, so that a missing edge never reads as a zero.
"""

import math

from .ngspice import SpiceError

# thresholds of the Liberty files, as shares of the supply
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# an edge starts and ends within this share of the supply from its rails
RAIL_BAND = 0.1


class MeasureError(SpiceError):
    pass


def _check(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times for {len(values)} values")
    if len(times) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("the waveform holds a value that is not a number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the times of the waveform do not increase")


def crossing(times, values, level, rising, after=None):
    """First time after `after` that the waveform passes level in one direction, interpolated."""
    _check(times, values)
    for i in range(1, len(times)):
        if after is not None and times[i] <= after:
            continue
        before, now = values[i - 1], values[i]
        if (before < level <= now) if rising else (before > level >= now):
            at = times[i - 1] + (level - before) / (now - before) * (times[i] - times[i - 1])
            if after is None or at >= after:
                return at
    way = "rises" if rising else "falls"
    where = "" if after is None else f" after {after:.6g} s"
    raise MeasureError(f"the waveform never {way} through {level:.6g}{where}")


def value_at(times, values, at):
    _check(times, values)
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"{at:.6g} s lies outside the waveform, {times[0]:.6g} to {times[-1]:.6g} s")
    for i in range(1, len(times)):
        if times[i] >= at:
            share = (at - times[i - 1]) / (times[i] - times[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def integral(times, values, start, stop):
    """Trapezoidal integral from start to stop, with the ends interpolated."""
    _check(times, values)
    if stop <= start:
        raise MeasureError(f"an integral from {start:.6g} to {stop:.6g} s is empty")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"{start:.6g} to {stop:.6g} s is not inside the waveform, "
                           f"{times[0]:.6g} to {times[-1]:.6g} s")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def edge(times, values, vdd, rising, after):
    """Times of the 20%, 50% and 80% points of a full-swing edge that starts after `after`.

    The waveform must sit at its starting rail at `after` and end at the
    other rail, so a half swing or an edge already under way fails.
    """
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    first = value_at(times, values, after)
    if abs(first - start) > RAIL_BAND * vdd:
        raise MeasureError(f"the edge should start at {start:.4g} V but the waveform is at {first:.4g} V")
    if abs(values[-1] - end) > RAIL_BAND * vdd:
        raise MeasureError(f"the edge should end at {end:.4g} V but the waveform ends at {values[-1]:.4g} V")
    low, middle, high = (level * vdd for level in (SLEW_LOW, DELAY_LEVEL, SLEW_HIGH))
    if rising:
        t20 = crossing(times, values, low, True, after)
        t50 = crossing(times, values, middle, True, t20)
        t80 = crossing(times, values, high, True, t50)
    else:
        t80 = crossing(times, values, high, False, after)
        t50 = crossing(times, values, middle, False, t80)
        t20 = crossing(times, values, low, False, t50)
    return t20, t50, t80


def delay_and_slew(times, driven, output, vdd, input_rising, output_rising, after):
    """Delay from the input's 50% point to the output's, and the output's 20-80% time."""
    t_in = edge(times, driven, vdd, input_rising, after)[1]
    t20, t50, t80 = edge(times, output, vdd, output_rising, after)
    return t50 - t_in, abs(t80 - t20)

