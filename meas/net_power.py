#!/usr/bin/env python3
# ==============================================================================
# net_power.py -- mean power balance of the storage node
# ==============================================================================
"""Mean delivered power, controller power and drain of the storage node.

The sequencer runs as a co-simulated model in the whole-circuit benches, so
its supply current is missing from idd there.  A second run of the sequencer
alone as standard-cell transistors, on the same CLK, RST_N and CMP at the same
corner, writes its own `time vdd idd`; with --logic-raw its mean over the same
window is added to the controller's power and to the drain.  That record is
measured on its own time points, since the mean of a sum is the sum of means.
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasureError, clip, integral, report, run, run_path
from meas.rawfile import read_transient

VECTORS       = ("vout", "vdd", "iout", "idd")
LOGIC_VECTORS = ("vdd", "idd")
SUPPLY_MATCH  = 0.02            # logic run's vdd against the main run's


# ------------------------------------------------------------------------------
# Logic record
# ------------------------------------------------------------------------------
def read_logic(name):
    """The logic run's `time vdd idd`, from $SIGNOFF_DIR."""
    return read_transient(run_path(name), LOGIC_VECTORS)


def logic_means(logic, start, stop, vdd, label="logic record"):
    """Mean power and current of the logic record over [start, stop].

    `vdd` is the main run's mean supply over the same window; a logic run at
    another supply belongs to another corner.
    """
    time = logic["time"]
    if start < time[0] or stop > time[-1]:
        raise MeasureError("%s covers %.6g..%.6g us, not the window %.6g..%.6g us"
                           % (label, time[0] * 1e6, time[-1] * 1e6, start * 1e6, stop * 1e6))
    cut_time, (supply, current) = clip(time, [logic["vdd"], logic["idd"]], start, stop)
    duration = stop - start

    supply_mean = integral(cut_time, supply) / duration
    if abs(supply_mean - vdd) > SUPPLY_MATCH * abs(vdd):
        raise MeasureError("%s runs at vdd %.6g V, the main record at %.6g V; not the same corner"
                           % (label, supply_mean, vdd))

    power = integral(cut_time, supply * current) / duration
    if power < 0:
        raise MeasureError("%s draws %.6g uW over %.6g..%.6g us; logic can't return power, "
                           "so idd has the wrong sign" % (label, power * 1e6, start * 1e6, stop * 1e6))
    return power, integral(cut_time, current) / duration


# ------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------
def measure(vectors, start, stop=None, logic=None, label="logic record"):
    time = vectors["time"]
    if stop is None:
        stop = time[-1]
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window %.6g..%.6g us lies outside the record %.6g..%.6g us"
                           % (start * 1e6, stop * 1e6, time[0] * 1e6, time[-1] * 1e6))
    if not stop > start:
        raise MeasureError("window %.6g..%.6g us is empty" % (start * 1e6, stop * 1e6))

    cut_time, cut = clip(time, [vectors[name] for name in VECTORS], start, stop)
    wave = dict(zip(VECTORS, cut))
    duration = stop - start

    p_out  = integral(cut_time, wave["vout"] * wave["iout"]) / duration
    p_ctrl = integral(cut_time, wave["vdd"] * wave["idd"]) / duration
    drain  = integral(cut_time, wave["idd"] - wave["iout"]) / duration

    p_logic = i_logic = 0.0
    if logic is not None:
        vdd = integral(cut_time, wave["vdd"]) / duration
        p_logic, i_logic = logic_means(logic, start, stop, vdd, label)
    p_ctrl += p_logic
    drain  += i_logic

    figures = [
        ("pout_uw",  p_out * 1e6),
        ("pctrl_uw", p_ctrl * 1e6),
        ("net_uw",   (p_out - p_ctrl) * 1e6),
        ("drain_ua", drain * 1e6),
    ]
    if logic is not None:
        figures += [
            ("plogic_uw", p_logic * 1e6),
            ("ilogic_ua", i_logic * 1e6),
        ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mean power balance of the storage node.")
    parser.add_argument("--raw",       required=True, help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--from-us",   required=True, type=float, help="window start")
    parser.add_argument("--to-us",     type=float, default=None, help="window end (default: end of record)")
    parser.add_argument("--logic-raw", default=None, help="logic run's raw file (time vdd idd), relative to $SIGNOFF_DIR")
    options = parser.parse_args(argv)

    vectors = read_transient(run_path(options.raw), VECTORS)
    logic = None if options.logic_raw is None else read_logic(options.logic_raw)
    stop = None if options.to_us is None else options.to_us * 1e-6
    report(measure(vectors, options.from_us * 1e-6, stop, logic, options.logic_raw))


if __name__ == "__main__":
    run("net_power", main)
