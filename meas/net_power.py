#!/usr/bin/env python3
# ==============================================================================
# net_power.py -- mean power balance of the storage node
# ==============================================================================
"""Mean delivered power, controller power and drain of the storage node.

The sequencer runs as a co-simulated model in the whole-circuit benches, so
its cells draw no supply current there. With --logic-raw (the cells' own run
at the same corner, benches/seq_tran.sp) and --pins-raw (the sequencer's pins
in this run), each clock period of the window gets the cells' charge for its
kind (meas/seq_energy.py), which adds to the controller's power and to the
drain.
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasureError, clip, integral, report, run, run_path
from meas.rawfile import read_transient
from meas.seq_energy import logic_means, read_checked, read_pins

VECTORS = ("vout", "vdd", "iout", "idd")


def read_logic_pair(logic_raw, pins_raw):
    """The logic run and the pins record, both or neither."""
    if (logic_raw is None) != (pins_raw is None):
        raise MeasureError("--logic-raw and --pins-raw go together")
    if logic_raw is None:
        return None, None
    return read_checked(logic_raw), read_pins(pins_raw)


# ------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------
def measure(vectors, start, stop=None, logic=None, pins=None, label="pins record"):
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
        p_logic, i_logic = logic_means(logic, pins, start, stop, label)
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
    parser.add_argument("--logic-raw", default=None, help="raw file of benches/seq_tran.sp, relative to $SIGNOFF_DIR")
    parser.add_argument("--pins-raw",  default=None, help="the sequencer's pins in this run, relative to $SIGNOFF_DIR")
    options = parser.parse_args(argv)

    vectors = read_transient(run_path(options.raw), VECTORS)
    logic, pins = read_logic_pair(options.logic_raw, options.pins_raw)
    stop = None if options.to_us is None else options.to_us * 1e-6
    report(measure(vectors, options.from_us * 1e-6, stop, logic, pins, options.pins_raw))


if __name__ == "__main__":
    run("net_power", main)
