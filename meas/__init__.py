# ==============================================================================
# __init__.py -- shared waveform measures for the post scripts
# ==============================================================================
"""Waveform measures shared by the post scripts.

Waveforms are sampled at the simulator's own, non-uniform time points and are
taken as linear between them, so every integral is a trapezoid over the actual
points and every crossing or window edge is linearly interpolated.
"""

import os
import sys
from pathlib import Path

import numpy as np

from meas.rawfile import RawFileError


class MeasureError(Exception):
    """A measurement that can't be made from the data it was given."""


# ------------------------------------------------------------------------------
# Environment and files
# ------------------------------------------------------------------------------
def run_path(name):
    """A raw file path; relative names are taken in $SIGNOFF_DIR."""
    path = Path(name)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so '%s' can't be found" % name)
    return Path(folder) / path


def env_float(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasureError("%s is not set" % name)
    try:
        value = float(text)
    except ValueError:
        raise MeasureError("%s is not a number: '%s'" % (name, text))
    if not np.isfinite(value):
        raise MeasureError("%s is not finite: '%s'" % (name, text))
    return value


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------
def value_at(time, values, when):
    """Linear interpolation of `values` at `when` (scalar or array)."""
    when = np.asarray(when, dtype=float)
    outside = when[(when < time[0]) | (when > time[-1])]
    if outside.size:
        raise MeasureError("time %.6g s lies outside the record %.6g..%.6g s"
                           % (float(outside.flat[0]), time[0], time[-1]))
    index = np.clip(np.searchsorted(time, when, side="right") - 1, 0, len(time) - 2)
    span  = time[index + 1] - time[index]
    slope = np.divide(values[index + 1] - values[index], span, out=np.zeros_like(span), where=span > 0)
    return values[index] + slope * (when - time[index])


def clip(time, values, start, stop):
    """`time` and each of `values` cut to [start, stop], with interpolated ends."""
    if not start < stop:
        raise MeasureError("empty window %.6g..%.6g s" % (start, stop))
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window %.6g..%.6g s lies outside the record %.6g..%.6g s"
                           % (start, stop, time[0], time[-1]))
    first = np.searchsorted(time, start, side="right")
    last  = np.searchsorted(time, stop, side="left")
    cut_time = np.concatenate(([start], time[first:last], [stop]))
    cut = [np.concatenate(([value_at(time, y, start)], y[first:last], [value_at(time, y, stop)]))
           for y in values]
    return cut_time, cut


# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------
def integral(time, values):
    """Trapezoid integral over the actual time points."""
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def integral_between(time, values, start, stop):
    cut_time, (cut,) = clip(time, [values], start, stop)
    return integral(cut_time, cut)


def mean_between(time, values, start, stop):
    return integral_between(time, values, start, stop) / (stop - start)


def time_mean(time, values):
    return integral(time, values) / (time[-1] - time[0])


def positive_integral(time, values):
    """Integral of max(values, 0); exact for a waveform linear between points."""
    left, right = values[:-1], values[1:]
    step = np.diff(time)
    both = (left >= 0) & (right >= 0)
    area = np.where(both, 0.5 * (left + right) * step, 0.0)
    mixed = (left > 0) != (right > 0)
    mixed &= ~both
    high = np.maximum(left, right)
    drop = np.abs(right - left)
    area += np.where(mixed, 0.5 * high * step * np.divide(high, drop, out=np.zeros_like(drop), where=drop > 0), 0.0)
    return float(np.sum(area))


# ------------------------------------------------------------------------------
# Crossings and intervals
# ------------------------------------------------------------------------------
def crossings(time, values, level, edge):
    """Times where `values` crosses `level` (scalar or per point).

    A rise goes from below the level to at or above it, a fall from above it to
    at or below it.
    """
    offset = values - level
    left, right = offset[:-1], offset[1:]
    if edge == "rise":
        index = np.flatnonzero((left < 0) & (right >= 0))
    elif edge == "fall":
        index = np.flatnonzero((left > 0) & (right <= 0))
    else:
        raise ValueError(edge)
    fraction = -left[index] / (right[index] - left[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def intervals_above(time, values):
    """(start, stop) pairs where `values` > 0, with interpolated ends."""
    positive = values > 0
    step = np.diff(time)
    rise = np.flatnonzero(~positive[:-1] & positive[1:])
    fall = np.flatnonzero(positive[:-1] & ~positive[1:])
    starts = time[rise] - values[rise] * step[rise] / (values[rise + 1] - values[rise])
    stops  = time[fall] + values[fall] * step[fall] / (values[fall] - values[fall + 1])
    if positive[0]:
        starts = np.concatenate(([time[0]], starts))
    if positive[-1]:
        stops = np.concatenate((stops, [time[-1]]))
    return np.column_stack((starts, stops))


def intersect(first, second):
    """Overlap of two sorted interval lists."""
    pieces = []
    i = j = 0
    while i < len(first) and j < len(second):
        start = max(first[i][0], second[j][0])
        stop  = min(first[i][1], second[j][1])
        if stop > start:
            pieces.append((start, stop))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return np.array(pieces, dtype=float).reshape(-1, 2)


def length_within(intervals, start, stop):
    if len(intervals) == 0:
        return 0.0
    low  = np.maximum(intervals[:, 0], start)
    high = np.minimum(intervals[:, 1], stop)
    return float(np.sum(np.maximum(high - low, 0.0)))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def format_figure(value):
    if not np.isfinite(value):
        raise MeasureError("figure is not finite: %r" % value)
    return np.format_float_positional(float(value), precision=8, unique=False, fractional=False, trim="-")


def report(figures):
    """Print `name = number` lines, only once every figure is known to be finite."""
    lines = ["%s = %s" % (name, format_figure(value)) for name, value in figures]
    print("\n".join(lines))


def run(tool, main):
    """Run `main`; any fault goes to stderr with a non-zero exit."""
    try:
        main()
    except (MeasureError, RawFileError) as fault:
        print("%s: error: %s" % (tool, fault), file=sys.stderr)
        sys.exit(1)
