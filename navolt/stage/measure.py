# ------------------------------------------------------------------------------
# measure.py    crossing times, delays and slews
# ------------------------------------------------------------------------------

import numpy as np

from ..kit import check_edge


class MeasureError(ValueError):
    pass


def waveform(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two samples or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(times) <= 0.0):
        raise MeasureError("waveform times must increase")
    return times, values


def crossing(times, values, level, edge, after=None):
    """First time the waveform passes the level in the direction of its edge.

    Linear between the two samples around the level. Samples before `after` are skipped.
    """
    check_edge(edge)
    times, values = waveform(times, values)
    if edge == "rise":
        hits = np.flatnonzero((values[1:] >= level) & (values[:-1] < level))
    else:
        hits = np.flatnonzero((values[1:] <= level) & (values[:-1] > level))
    for index in hits:
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or time >= after:
            return time
    raise MeasureError(f"waveform never {'rises' if edge == 'rise' else 'falls'} through {level:.4g} V")


def crossings(times, values, level):
    """Every pass through the level in either direction, as (time, edge) in time order.

    A sample exactly on the level belongs to the side it came from, so that a waveform
    which only touches the level does not cross it, and rises and falls alternate.
    """
    times, values = waveform(times, values)
    side = np.sign(values - level)
    off = np.flatnonzero(side)
    if not len(off):
        return []
    last_off = np.maximum.accumulate(np.where(side != 0.0, np.arange(len(side)), -1))
    held = side[np.where(last_off < 0, off[0], last_off)]
    found = []
    for index in np.flatnonzero(held[1:] != held[:-1]):
        start = last_off[index]
        t0, t1 = times[start], times[start + 1]
        v0, v1 = values[start], values[start + 1]
        time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        found.append((float(time), "rise" if held[index + 1] > 0.0 else "fall"))
    return found


def edge_times(times, values, header, edge, side, vdd, after=None):
    """Crossings of the delay threshold and of both slew thresholds, in seconds."""
    delay_level = header.delay_level(side, edge) * vdd
    first, second = header.slew_levels(edge)
    return {
        "delay": crossing(times, values, delay_level, edge, after),
        "slew_first": crossing(times, values, first * vdd, edge, after),
        "slew_second": crossing(times, values, second * vdd, edge, after),
    }


def slew(times, values, header, edge, vdd, after=None):
    """Library slew: the time between the ordered slew thresholds, over the derate."""
    marks = edge_times(times, values, header, edge, "output", vdd, after)
    return (marks["slew_second"] - marks["slew_first"]) / header.slew_derate_from_library


def delay(in_times, in_values, in_edge, out_times, out_values, out_edge, header, vdd):
    """Output delay-threshold crossing less the input's, each by its own threshold."""
    start = crossing(in_times, in_values, header.delay_level("input", in_edge) * vdd, in_edge)
    end = crossing(out_times, out_values, header.delay_level("output", out_edge) * vdd, out_edge)
    return end - start


def ramp(start, slew_value, edge, header, vdd):
    """Corner times and voltages of a straight full-swing ramp with a library slew."""
    duration = header.ramp_time(slew_value, edge)
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return np.array([start, start + duration]), np.array([low, high])
