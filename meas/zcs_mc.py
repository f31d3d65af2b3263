#!/usr/bin/env python3
# ==============================================================================
# zcs_mc.py -- forward and reverse inductor charge per run
# ==============================================================================
"""Zero-current switching check of a zcs_mc run.

Forward charge counts only the transfer phase of each cycle, from the N
turn-off to the output switch's opening (P2's gate rising through vdd/2) or
il's fall through zero, whichever comes first, because the on-time charge
flows to ground through N and would hide a late P opening.  A current that
decays to zero through the damper without crossing is a good cycle: its
transfer ends at the opening.  Reverse charge is every negative il over the
record.
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import (MeasureError, clip, crossings, integral, integral_between,
                  positive_integral, report, run, run_path, time_mean,
                  value_at)
from meas.rawfile import read_transient

VECTORS       = ("il", "ngate", "p2g", "vdd", "vout", "iout", "idd")
REVERSE_LIMIT = 0.05            # of forward charge


def measure(vectors, start=None):
    time = vectors["time"]
    names = ("il", "ngate", "p2g", "vdd", "iout", "idd")
    if start is not None:
        time, cut = clip(time, [vectors[name] for name in names], start, time[-1])
        vectors = dict(zip(names, cut))

    il = vectors["il"]
    level = 0.5 * time_mean(time, vectors["vdd"])
    if level <= 0:
        raise MeasureError("vdd averages %g V, not positive" % (2 * level))

    turn_offs = crossings(time, vectors["ngate"], level, "fall")
    if len(turn_offs) == 0:
        raise MeasureError("no N turn-off (ngate falling through vdd/2)")
    turn_ons = crossings(time, vectors["ngate"], level, "rise")
    zeros = crossings(time, il, 0.0, "fall")
    openings = crossings(time, vectors["p2g"], level, "rise")

    forward = 0.0
    for turn_off in turn_offs:
        current = float(value_at(time, il, turn_off))
        if current <= 0:
            raise MeasureError("il is %.6g mA at the N turn-off at %.6g us, not positive; "
                               "is the sign of il reversed?" % (current * 1e3, turn_off * 1e6))
        next_on = turn_ons[turn_ons > turn_off]
        limit = next_on[0] if len(next_on) else time[-1]
        ends = [edge for edge in (zeros[zeros > turn_off], openings[openings > turn_off])
                if len(edge) and edge[0] <= limit]
        if not ends:
            raise MeasureError("neither does il fall through zero nor does P2 open between the N turn-off at "
                               "%.6g us and the next N turn-on or the end of the record" % (turn_off * 1e6))
        forward += integral_between(time, il, turn_off, min(edge[0] for edge in ends))

    reverse = positive_integral(time, -il)
    net = integral(time, vectors["iout"] - vectors["idd"])

    return [
        ("zcs_ok",  1 if net > 0 and reverse < REVERSE_LIMIT * forward else 0),
        ("rev_pct", 100 * reverse / forward),
        ("net_nc",  net * 1e9),
        ("fwd_nc",  forward * 1e9),
        ("rev_nc",  reverse * 1e9),
        ("cycles",  len(turn_offs)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Forward and reverse inductor charge of a zcs_mc run.")
    parser.add_argument("--raw",     required=True, help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--from-us", type=float, default=None, help="start of the measured record")
    options = parser.parse_args(argv)

    vectors = read_transient(run_path(options.raw), VECTORS)
    start = None if options.from_us is None else options.from_us * 1e-6
    report(measure(vectors, start))


if __name__ == "__main__":
    run("zcs_mc", main)
