#!/usr/bin/env python3
# ==============================================================================
# harvest.py -- harvesting efficiency over whole loop cycles
# ==============================================================================
"""Efficiency, tracking and controller power of a harvest run.

The window starts and ends on the same loop event, the CLK fall that ends a
skipped high half, so the input capacitor holds nearly the same charge at both
ends and its stored energy drops out of the balance.  The drift guard compares
the mean of vin over the 10 clock periods that end at the window's first event
with the mean over the 10 periods that end at its last event, so both means see
the same phase of the limit cycle.

With --logic-raw and --pins-raw, the charge of the sequencer's cells in each
clock period of the window (meas/seq_energy.py: the cells' own run at the same
corner, benches/seq_tran.sp, by kind of period) adds to the controller's
power, since the whole-circuit bench co-simulates the sequencer and draws no
supply current for it.
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from meas import (MeasureError, clip, crossings, env_float, integral,
                  mean_between, report, run, run_path, time_mean, value_at)
from meas.net_power import read_logic_pair
from meas.rawfile import read_transient
from meas.seq_energy import logic_means

VECTORS         = ("vin", "clk", "fire", "vout", "vdd", "iout", "idd")
DRIFT_PERIODS   = 10
DRIFT_LIMIT     = 0.02          # of Voc
PERIOD_SPREAD   = 0.10          # allowed deviation from the median period


# ------------------------------------------------------------------------------
# Clock and loop events
# ------------------------------------------------------------------------------
def clock_halves(time, clk, fire, level):
    """CLK falls, and per fall whether it ends a fired, skipped or no high half."""
    rises = crossings(time, clk, level, "rise")
    falls = crossings(time, clk, level, "fall")
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError("clk crosses vdd/2 only %d times rising, %d falling" % (len(rises), len(falls)))

    # state per fall: 1 fired, 0 skipped, -1 no whole high half before it
    state = np.full(len(falls), -1)
    previous = np.concatenate(([-np.inf], falls[:-1]))
    rise_before = np.searchsorted(rises, falls, side="left") - 1
    for index, fall in enumerate(falls):
        if rise_before[index] < 0:
            continue
        rise = rises[rise_before[index]]
        if rise <= previous[index]:
            continue
        middle = 0.5 * (rise + fall)
        state[index] = 1 if value_at(time, fire, middle) >= level else 0
    return falls, state


def choose_window(falls, state, start, min_cycles):
    events = np.flatnonzero((state == 0) & (falls >= start))
    if len(events) == 0:
        raise MeasureError("no loop event (CLK fall after a skipped cycle) at or after %.6g us" % (start * 1e6))
    first = events[0]
    later = events[events - first >= min_cycles]
    if len(later) == 0:
        raise MeasureError("no loop event %d or more periods after the one at %.6g us; record too short"
                           % (min_cycles, falls[first] * 1e6))
    return first, later[0]


# ------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------
def measure(vectors, voc, start, min_cycles, rth, logic=None, pins=None, label="pins record"):
    if voc <= 0:
        raise MeasureError("Voc must be positive, got %g V" % voc)
    if rth <= 0:
        raise MeasureError("Rth must be positive, got %g ohm" % rth)
    if min_cycles < 1:
        raise MeasureError("min-cycles must be at least 1")

    time = vectors["time"]
    level = 0.5 * time_mean(time, vectors["vdd"])
    if level <= 0:
        raise MeasureError("vdd averages %g V, not positive" % (2 * level))

    falls, state = clock_halves(time, vectors["clk"], vectors["fire"], level)
    first, last = choose_window(falls, state, start, min_cycles)
    if first < DRIFT_PERIODS:
        raise MeasureError("fewer than %d clock periods before the window start at %.6g us"
                           % (DRIFT_PERIODS, falls[first] * 1e6))

    periods = np.diff(falls[first - DRIFT_PERIODS:last + 1])
    median = np.median(periods)
    if np.any(np.abs(periods - median) > PERIOD_SPREAD * median):
        worst = periods[np.argmax(np.abs(periods - median))]
        raise MeasureError("clock period %.6g us against a median of %.6g us; clk is garbled"
                           % (worst * 1e6, median * 1e6))
    halves = state[first + 1:last + 1]
    if np.any(halves < 0):
        raise MeasureError("a clock period in the window has no high half")

    window_start, window_stop = falls[first], falls[last]
    names = ("vin", "vout", "iout", "vdd", "idd")
    cut_time, cut = clip(time, [vectors[name] for name in names], window_start, window_stop)
    wave = dict(zip(names, cut))
    duration = window_stop - window_start

    p_out   = integral(cut_time, wave["vout"] * wave["iout"]) / duration
    p_ctrl  = integral(cut_time, wave["vdd"] * wave["idd"]) / duration
    p_avail = voc ** 2 / (4 * rth)
    vin_mean = integral(cut_time, wave["vin"]) / duration

    p_logic = i_logic = 0.0
    if logic is not None:
        p_logic, i_logic = logic_means(logic, pins, window_start, window_stop, label)
    p_ctrl += p_logic

    vin = vectors["vin"]
    drift_start = mean_between(time, vin, falls[first - DRIFT_PERIODS], falls[first])
    drift_stop  = mean_between(time, vin, falls[last - DRIFT_PERIODS], falls[last])
    if abs(drift_stop - drift_start) > DRIFT_LIMIT * voc:
        raise MeasureError("vin drifting: %d-period mean %.6g mV at the window start, %.6g mV at its end "
                           "(limit %.6g mV)" % (DRIFT_PERIODS, drift_start * 1e3, drift_stop * 1e3,
                                                DRIFT_LIMIT * voc * 1e3))

    cycles = last - first
    figures = [
        ("eff_pct",          100 * (p_out - p_ctrl) / p_avail),
        ("track_err_pct",    100 * abs(vin_mean - voc / 2) / (voc / 2)),
        ("pctrl_uw",         p_ctrl * 1e6),
        ("vin_mean_mv",      vin_mean * 1e3),
        ("window_cycles",    cycles),
        ("pout_uw",          p_out * 1e6),
        ("pulses_per_cycle", np.count_nonzero(halves == 1) / cycles),
    ]
    if logic is not None:
        figures[3:3] = [("plogic_uw", p_logic * 1e6), ("ilogic_ua", i_logic * 1e6)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Harvesting efficiency over whole loop cycles.")
    parser.add_argument("--raw",        required=True, help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--start-us",   required=True, type=float, help="earliest window start")
    parser.add_argument("--min-cycles", required=True, type=int, help="least window length in periods")
    parser.add_argument("--rth",        default=100.0, type=float, help="source resistance in ohm")
    parser.add_argument("--logic-raw",  default=None, help="raw file of benches/seq_tran.sp, relative to $SIGNOFF_DIR")
    parser.add_argument("--pins-raw",   default=None, help="the sequencer's pins in this run, relative to $SIGNOFF_DIR")
    options = parser.parse_args(argv)

    voc = env_float("SIGNOFF_VOC")
    vectors = read_transient(run_path(options.raw), VECTORS)
    logic, pins = read_logic_pair(options.logic_raw, options.pins_raw)
    report(measure(vectors, voc, options.start_us * 1e-6, options.min_cycles, options.rth,
                   logic, pins, options.pins_raw))


if __name__ == "__main__":
    run("harvest", main)
