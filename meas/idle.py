#!/usr/bin/env python3
# ==============================================================================
# idle.py -- frame-mean current drawn from the storage node
# ==============================================================================
"""Current drawn from VOUT over one sampling frame, logic included.

The bench records one pause and part of the run that follows it; the frame
of `frame_periods` clock periods holds `pause_periods` of pause and the rest
of run, so each window's mean is weighted by its share of the frame.  The
drawn current is idd - iout of the whole circuit plus the charge of the
sequencer's cells in each clock period of the window (meas/seq_energy.py),
which the whole-circuit bench lacks because it co-simulates the sequencer.
The pause comes first in the record, so the pause window must end before the
run window starts.
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasureError, clip, integral, report, run, run_path
from meas.net_power import read_logic_pair
from meas.rawfile import read_transient
from meas.seq_energy import logic_means

VECTORS = ("vout", "vdd", "iout", "idd")


def window_means(vectors, logic, pins, start, stop, label):
    """Mean drawn current of the circuit and of the logic over [start, stop]."""
    time = vectors["time"]
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window %.6g..%.6g us lies outside the record %.6g..%.6g us"
                           % (start * 1e6, stop * 1e6, time[0] * 1e6, time[-1] * 1e6))
    cut_time, (iout, idd) = clip(time, [vectors["iout"], vectors["idd"]], start, stop)
    circuit = integral(cut_time, idd - iout) / (stop - start)
    if logic is None:
        return circuit, 0.0
    _, logic_current = logic_means(logic, pins, start, stop, label)
    return circuit, logic_current


def measure(vectors, logic, pins, pause, running, pause_periods=64, frame_periods=4096, label="pins record"):
    if not 0 < pause_periods < frame_periods:
        raise MeasureError("pause of %d periods in a frame of %d; need 0 < pause < frame"
                           % (pause_periods, frame_periods))
    (pause_start, pause_stop), (run_start, run_stop) = pause, running
    if not pause_start < pause_stop:
        raise MeasureError("pause window %.6g..%.6g us is empty" % (pause_start * 1e6, pause_stop * 1e6))
    if not run_start < run_stop:
        raise MeasureError("run window %.6g..%.6g us is empty" % (run_start * 1e6, run_stop * 1e6))
    if pause_stop > run_start:
        raise MeasureError("pause window %.6g..%.6g us does not end before the run window %.6g..%.6g us; "
                           "the pause comes first" % (pause_start * 1e6, pause_stop * 1e6,
                                                      run_start * 1e6, run_stop * 1e6))

    circuit_pause, logic_pause = window_means(vectors, logic, pins, pause_start, pause_stop, label)
    circuit_run,   logic_run   = window_means(vectors, logic, pins, run_start, run_stop, label)

    run_periods = frame_periods - pause_periods
    def frame(pause_mean, run_mean):
        return (pause_periods * pause_mean + run_periods * run_mean) / frame_periods

    i_pause = circuit_pause + logic_pause
    i_run   = circuit_run + logic_run
    i_vout  = frame(i_pause, i_run)
    i_logic = frame(logic_pause, logic_run)
    figures = [
        ("ipause_ua",  i_pause * 1e6),
        ("irun_ua",    i_run * 1e6),
        ("ivout_ua",   i_vout * 1e6),
    ]
    if logic is not None:
        figures += [("ilogic_ua",  i_logic * 1e6),
                    ("ianalog_ua", (i_vout - i_logic) * 1e6)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frame-mean current drawn from the storage node.")
    parser.add_argument("--raw",           required=True, help="raw file (time vout vdd iout idd), relative to $SIGNOFF_DIR")
    parser.add_argument("--logic-raw",     default=None, help="raw file of benches/seq_tran.sp, relative to $SIGNOFF_DIR")
    parser.add_argument("--pins-raw",      default=None, help="the sequencer's pins in this run, relative to $SIGNOFF_DIR")
    parser.add_argument("--pause-us",      required=True, type=float, nargs=2, metavar=("START", "STOP"),
                        help="window inside the pause")
    parser.add_argument("--run-us",        required=True, type=float, nargs=2, metavar=("START", "STOP"),
                        help="window inside the run")
    parser.add_argument("--pause-periods", default=64, type=int, help="pause length in clock periods")
    parser.add_argument("--frame-periods", default=4096, type=int, help="frame length in clock periods")
    options = parser.parse_args(argv)

    vectors = read_transient(run_path(options.raw), VECTORS)
    logic, pins = read_logic_pair(options.logic_raw, options.pins_raw)
    pause = tuple(value * 1e-6 for value in options.pause_us)
    running = tuple(value * 1e-6 for value in options.run_us)
    report(measure(vectors, logic, pins, pause, running, options.pause_periods, options.frame_periods,
                   options.pins_raw))


if __name__ == "__main__":
    run("idle", main)
