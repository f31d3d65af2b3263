#!/usr/bin/env python3
# ==============================================================================
# zcs_delay.py -- zero-crossing delay, false trips and N-P overlap
# ==============================================================================
"""Timing of the zero-current switch over the zcs_delay cases.

A fired cycle is an N turn-off with P2 turning on within its period, from the
N turn-on ahead of it to the next one.  Its delay runs from il falling through
zero to P2 turning off, and is negative when P2 opened early.  Overlap is
counted per cycle, the cycles being split at the middle of each N on-phase so
that a cycle holds its own N turn-off and the next N turn-on.
"""

import argparse
import glob
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from meas import (MeasureError, clip, crossings, intersect, intervals_above,
                  length_within, report, run, run_path, time_mean, value_at)
from meas.rawfile import read_transient

VECTORS        = ("il", "ngate", "p2g", "pon", "lx", "vout", "vdd", "vh")
TRIP_FRACTION  = 0.20           # of the cycle's peak il
GATE_MARGIN    = 0.35           # V, N on above it, P2 on below vdd minus it


def measure_case(path, vectors, vh_from=None):
    time = vectors["time"]
    il, ngate, p2g, vdd = (vectors[name] for name in ("il", "ngate", "p2g", "vdd"))
    level = 0.5 * time_mean(time, vdd)
    if level <= 0:
        raise MeasureError("%s: vdd averages %g V, not positive" % (path, 2 * level))

    turn_offs = crossings(time, ngate, level, "fall")
    turn_ons  = crossings(time, ngate, level, "rise")
    p2_ons    = crossings(time, p2g, level, "fall")
    p2_offs   = crossings(time, p2g, level, "rise")
    zeros     = crossings(time, il, 0.0, "fall")
    if len(turn_offs) == 0:
        raise MeasureError("%s: no N turn-off (ngate falling through vdd/2)" % path)

    # fired cycles
    delays = []
    trips = 0
    for turn_off in turn_offs:
        earlier_on = turn_ons[turn_ons < turn_off]
        later_on = turn_ons[turn_ons > turn_off]
        span_start = earlier_on[-1] if len(earlier_on) else time[0]
        span_end = later_on[0] if len(later_on) else time[-1]

        # P2 closing ahead of the N turn-off still makes a fired cycle
        p2_on = p2_ons[(p2_ons > span_start) & (p2_ons < span_end)]
        if len(p2_on) == 0:
            continue
        p2_off = p2_offs[p2_offs > p2_on[0]]
        if len(p2_off) == 0:
            raise MeasureError("%s: P2 turns on at %.6g us and never off" % (path, p2_on[0] * 1e6))
        zero = zeros[(zeros > turn_off) & (zeros < span_end)]
        if len(zero) == 0:
            raise MeasureError("%s: il does not fall through zero after the N turn-off at %.6g us"
                               % (path, turn_off * 1e6))

        cut_time, (cut,) = clip(time, [il], span_start, zero[0])
        peak = float(np.max(cut))
        if float(value_at(time, il, p2_off[0])) > TRIP_FRACTION * peak:
            trips += 1
        delays.append(p2_off[0] - zero[0])
    if not delays:
        raise MeasureError("%s: no fired cycle (N turn-off followed by P2 turning on)" % path)

    # overlap per cycle
    n_conducts  = intervals_above(time, ngate - GATE_MARGIN)
    p2_conducts = intervals_above(time, (vdd - GATE_MARGIN) - p2g)
    both = intersect(n_conducts, p2_conducts)
    splits = []
    for turn_off in turn_offs[1:]:
        earlier_on = turn_ons[turn_ons < turn_off]
        phase_start = earlier_on[-1] if len(earlier_on) else time[0]
        splits.append(0.5 * (phase_start + turn_off))
    edges = np.concatenate(([time[0]], splits, [time[-1]]))
    overlap = max(length_within(both, low, high) for low, high in zip(edges[:-1], edges[1:]))

    # midpoint divider after the first N turn-off, and after its start-up
    vh_start = turn_offs[0] if vh_from is None else max(turn_offs[0], vh_from)
    if vh_start < time[-1]:
        cut_time, (vh, supply) = clip(time, [vectors["vh"], vdd], vh_start, time[-1])
    else:
        vh, supply = vectors["vh"][-1:], vdd[-1:]
    vh_error = float(np.max(np.abs(vh - supply / 2) / (supply / 2)))

    return np.array(delays), trips, overlap, vh_error


def measure(cases, vh_from=None):
    delays, trips, overlaps, vh_errors = [], 0, [], []
    for path, vectors in cases:
        case_delays, case_trips, overlap, vh_error = measure_case(path, vectors, vh_from)
        delays.extend(case_delays)
        trips += case_trips
        overlaps.append(overlap)
        vh_errors.append(vh_error)
    delays = np.array(delays)
    return [
        ("delay_ns",      np.max(delays) * 1e9),
        ("delay_min_ns",  np.min(delays) * 1e9),
        ("unarmed_trips", trips),
        ("overlap_ns",    max(overlaps) * 1e9),
        ("vh_err_pct",    max(vh_errors) * 100),
        ("cases",         len(cases)),
        ("cycles",        len(delays)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Zero-crossing delay, false trips and N-P overlap.")
    parser.add_argument("--glob", required=True, help="raw file pattern, relative to $SIGNOFF_DIR")
    parser.add_argument("--vh-from-us", type=float, default=None, help="divider judged from here on")
    options = parser.parse_args(argv)

    pattern = run_path(options.glob)
    paths = sorted(glob.glob(str(pattern)))
    if not paths:
        raise MeasureError("no raw file matches %s" % pattern)
    cases = [(path, read_transient(path, VECTORS)) for path in paths]
    vh_from = None if options.vh_from_us is None else options.vh_from_us * 1e-6
    report(measure(cases, vh_from))


if __name__ == "__main__":
    run("zcs_delay", main)
