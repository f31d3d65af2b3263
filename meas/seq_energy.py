#!/usr/bin/env python3
# ==============================================================================
# seq_energy.py -- sequencer cells' charge per clock period, by kind
# ==============================================================================
"""The sequencer's cells on transistors: function and charge per period.

benches/seq_tran.sp starts two copies of the cell netlist in period 59 of
the pause. xfail fails the guard and skips the run; xpass passes it, with CMP
rising in period 65 and falling in 68, so FIRE is high in 66-68. A period
runs from one CLK fall to the next, and its charge is read off the copy's
meter 0.1 period before each fall, where nothing switches.

Each period's outputs, read in the middle of its CLK-high half, must be the
sequencer's and sit at a rail. The charges of the kinds of period are:

    pause         xfail, periods 60-63
    skip          xfail, periods 65-68
    passed run    skip + c0, where d(p) = xpass - xfail in period p and
                  c0 = d(70); CMP rise d(65)-c0; FIRE high h = d(67)-c0;
                  FIRE rise d(66)-c0-h; CMP fall d(68)-c0-h; FIRE fall d(69)-c0
    guard edge    period 64 of each copy, less xfail's CMP fall there

Pause and skip span four periods that hold one carry into the second counter
pair, as a quarter of all periods do.

A whole-circuit run that co-simulates the sequencer records its pins (CLK,
DIV_EN, MEN, FIRE, CMP). Each of its periods gets the charge of its kind, plus
one CMP edge charge per crossing; a period that starts with DIV_EN or MEN
changing is a guard edge if it enters the run and has no measured kind
otherwise, which fails any window that holds it. Periods cut by a window's
end count pro rata.

As a bench, prints the figures below; with --pins it charges the logic to
the windows of a whole-circuit run (see charge_window).
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from meas import MeasureError, crossings, report, run, run_path, time_mean, value_at
from meas.rawfile import read_transient

COPIES        = ("fail", "pass")
PINS          = ("div_en", "sample", "guard", "men", "fire")
FIRST_PERIOD  = 59
FRAME         = 4096
PAUSE         = 64
RAIL_SHARE    = 0.10            # a pin read within 10 % of vdd of a rail
MARK_SHARE    = 0.10            # meter read this share of a period before a fall
PERIOD_MATCH  = 0.01            # main run's clock period against the logic run's
SUPPLY_MATCH  = 0.02            # main run's vdd against the logic run's

# DIV_EN SAMPLE GUARD MEN FIRE, by frame period
PAUSE_OUT = (1, 1, 0, 1, 0)
EXPECTED = {
    "fail": {**{p: PAUSE_OUT for p in range(59, 63)}, 63: (1, 0, 1, 1, 0),
             **{p: (0, 0, 0, 0, 0) for p in range(64, 71)}},
    "pass": {**{p: PAUSE_OUT for p in range(59, 63)}, 63: (1, 0, 1, 1, 0),
             64: (0, 0, 0, 1, 0), 65: (0, 0, 0, 1, 0), 66: (0, 0, 0, 1, 1), 67: (0, 0, 0, 1, 1),
             68: (0, 0, 0, 1, 1), 69: (0, 0, 0, 1, 0), 70: (0, 0, 0, 1, 0)},
}
CMP_EDGES = {"fail": {"rise": [], "fall": [64]}, "pass": {"rise": [65], "fall": [68]}}
LAST_PERIOD = 70

LOGIC_VECTORS = ("clk", "vdd", "q_fail", "q_pass", "cmp_fail", "cmp_pass") \
    + tuple(f"{pin}_{copy}" for copy in COPIES for pin in PINS)
PIN_VECTORS   = ("clk", "vdd", "div_en", "men", "fire", "cmp")


# ------------------------------------------------------------------------------
# Logic run
# ------------------------------------------------------------------------------
class LogicCharges:
    """Charge per period of each kind, from one run of benches/seq_tran.sp."""

    def __init__(self, period, vdd, charges, errors, messages):
        self.period   = period
        self.vdd      = vdd
        self.charges  = charges
        self.errors   = errors
        self.messages = messages

    def __getitem__(self, kind):
        return self.charges[kind]

    def frame_idle(self):
        """Frame-mean current with every run skipped: the pause, the guard
        edge and the skipped run; periods 0 and 1 count as pause."""
        charge = PAUSE * self["pause"] + self["edge_skip"] + (FRAME - PAUSE - 1) * self["skip"]
        return charge / (FRAME * self.period)


def clock_periods(time, clk, vdd, last=False):
    """CLK falls, and per period between falls the middle of its high half.

    With last, a period that the record cuts after its CLK rise counts too:
    it ends a median period after its fall, and is read up to the record's end.
    """
    falls = crossings(time, clk, vdd / 2, "fall")
    rises = crossings(time, clk, vdd / 2, "rise")
    if len(falls) < 2:
        raise MeasureError("clk falls through vdd/2 %d times; no whole period" % len(falls))
    ends = list(falls[1:])
    if last and rises[-1] > falls[-1]:
        ends.append(falls[-1] + np.median(np.diff(falls)))
    reads = []
    for start, stop in zip(falls, ends):
        inside = rises[(rises > start) & (rises < stop)]
        if len(inside) != 1:
            raise MeasureError("clk rises %d times between the falls at %.6g and %.6g us; clk is garbled"
                               % (len(inside), start * 1e6, stop * 1e6))
        reads.append(0.5 * (inside[0] + min(stop, time[-1])))
    return np.append(falls[:1], ends), np.array(reads)


def read_logic(name):
    """The kinds' charges and the function check of a benches/seq_tran.sp run."""
    vectors = read_transient(run_path(name), LOGIC_VECTORS)
    time = vectors["time"]
    vdd = time_mean(time, vectors["vdd"])
    if vdd <= 0:
        raise MeasureError("%s: vdd averages %g V, not positive" % (name, vdd))
    falls, _ = clock_periods(time, vectors["clk"], vdd)
    rises = crossings(time, vectors["clk"], vdd / 2, "rise")
    first_reads = rises[rises < falls[0]]
    if len(first_reads) != 1:
        raise MeasureError("%s: clk does not rise once before its first fall" % name)
    # the preset period ends at the first fall
    starts = np.concatenate(([time[0]], falls))
    ends   = np.concatenate((falls, [time[-1]]))
    highs  = np.concatenate((first_reads, rises[rises > falls[0]]))
    count  = LAST_PERIOD - FIRST_PERIOD + 1
    if len(falls) < count - 1:
        raise MeasureError("%s: %d CLK falls, need %d; the record is short"
                           % (name, len(falls), count - 1))
    period = float(np.median(np.diff(falls)))
    if np.any(np.abs(np.diff(falls) - period) > PERIOD_MATCH * period):
        raise MeasureError("%s: clock periods from %.6g to %.6g us; clk is garbled"
                           % (name, np.min(np.diff(falls)) * 1e6, np.max(np.diff(falls)) * 1e6))
    if time[-1] < falls[count - 2] + (1 - MARK_SHARE) * period:
        raise MeasureError("%s ends at %.6g us, before the last period's meter reading"
                           % (name, time[-1] * 1e6))

    # ---- function ----
    errors = 0
    messages = []
    for copy in COPIES:
        for index in range(count):
            frame_period = FIRST_PERIOD + index
            read = 0.5 * (highs[index] + (ends[index] if index < len(ends) else time[-1]))
            levels = [float(value_at(time, vectors[f"{pin}_{copy}"], read)) for pin in PINS]
            got = tuple(int(level > vdd / 2) for level in levels)
            mid = [pin for pin, level in zip(PINS, levels)
                   if RAIL_SHARE * vdd < level < (1 - RAIL_SHARE) * vdd]
            if got != EXPECTED[copy][frame_period] or mid:
                errors += 1
                messages.append("x%s period %d: %s = %s, want %s%s" % (
                    copy, frame_period, " ".join(pin.upper() for pin in PINS),
                    "".join(map(str, got)), "".join(map(str, EXPECTED[copy][frame_period])),
                    ", %s at mid-rail" % ", ".join(mid) if mid else ""))
        for edge, wanted in CMP_EDGES[copy].items():
            where = [FIRST_PERIOD + int(np.searchsorted(falls, at))
                     for at in crossings(time, vectors[f"cmp_{copy}"], vdd / 2, edge)]
            if where != wanted:
                errors += 1
                messages.append("x%s: CMP %ss in periods %s, want %s" % (copy, edge, where, wanted))

    # ---- charges per period ----
    marks = np.append(falls[:count - 1], falls[count - 2] + period) - MARK_SHARE * period
    charge = {}
    for copy in COPIES:
        meter = value_at(time, vectors[f"q_{copy}"], marks)
        steps = np.diff(meter)
        if np.any(steps <= 0):
            bad = FIRST_PERIOD + 1 + int(np.argmax(steps <= 0))
            raise MeasureError("%s: x%s's meter does not rise through period %d; "
                               "the cells can't return charge, so q has the wrong sign" % (name, copy, bad))
        # steps[i] is period FIRST_PERIOD + 1 + i
        charge[copy] = {FIRST_PERIOD + 1 + i: float(step) for i, step in enumerate(steps)}

    fail, passed = charge["fail"], charge["pass"]
    d = {p: passed[p] - fail[p] for p in range(65, 71)}
    c0 = d[70]
    high = d[67] - c0
    kinds = {
        "pause":      float(np.mean([fail[p] for p in range(60, 64)])),
        "skip":       float(np.mean([fail[p] for p in range(65, 69)])),
        "c0":         c0,
        "cmp_rise":   d[65] - c0,
        "fire_high":  high,
        "fire_rise":  d[66] - c0 - high,
        "cmp_fall":   d[68] - c0 - high,
        "fire_fall":  d[69] - c0,
    }
    kinds["edge_skip"] = fail[64] - kinds["cmp_fall"]
    kinds["edge_pass"] = passed[64]
    return LogicCharges(period, vdd, kinds, errors, messages)


# ------------------------------------------------------------------------------
# Whole-circuit run
# ------------------------------------------------------------------------------
def read_pins(name):
    """The sequencer's pins of a whole-circuit run."""
    return read_transient(run_path(name), PIN_VECTORS)


def run_periods(pins, logic, label="pins record"):
    """Start, stop and logic charge of every period of a whole-circuit run.

    A period whose kind the logic run did not measure has charge NaN.
    """
    time = pins["time"]
    vdd = time_mean(time, pins["vdd"])
    if abs(vdd - logic.vdd) > SUPPLY_MATCH * abs(logic.vdd):
        raise MeasureError("%s runs at vdd %.6g V, the logic run at %.6g V; not the same corner"
                           % (label, vdd, logic.vdd))
    falls, reads = clock_periods(time, pins["clk"], vdd, last=True)
    periods = np.diff(falls)
    if np.any(np.abs(periods - logic.period) > PERIOD_MATCH * logic.period):
        worst = periods[np.argmax(np.abs(periods - logic.period))]
        raise MeasureError("%s has a clock period of %.6g us, the logic run %.6g us"
                           % (label, worst * 1e6, logic.period * 1e6))

    level = {pin: value_at(time, pins[pin], reads) > vdd / 2 for pin in ("div_en", "men", "fire")}
    cmp_edges = {edge: np.histogram(crossings(time, pins["cmp"], vdd / 2, edge), bins=falls)[0]
                 for edge in ("rise", "fall")}

    charges = np.full(len(reads), np.nan)
    for index in range(1, len(reads)):
        pause, men, fire = (level[pin][index] for pin in ("div_en", "men", "fire"))
        was_pause, was_men, was_fire = (level[pin][index - 1] for pin in ("div_en", "men", "fire"))
        if pause == was_pause and men == was_men:
            if pause:
                charge = logic["pause"] if men else np.nan
            elif not men:
                charge = logic["skip"]
            else:
                charge = logic["skip"] + logic["c0"]
                charge += logic["fire_high"] * fire
                charge += logic["fire_rise"] * (fire and not was_fire)
                charge += logic["fire_fall"] * (was_fire and not fire)
        elif was_pause and not pause and was_men:
            charge = logic["edge_pass"] if men else logic["edge_skip"]
        else:
            charge = np.nan
        if not (pause or men) and fire:
            raise MeasureError("%s: FIRE high in the skipped period from %.6g us" % (label, falls[index] * 1e6))
        charges[index] = charge + logic["cmp_rise"] * cmp_edges["rise"][index] \
            + logic["cmp_fall"] * cmp_edges["fall"][index]
    return falls[:-1], falls[1:], charges


def charge_window(periods, start, stop, label="pins record"):
    """The logic's charge over [start, stop]; cut periods count pro rata."""
    starts, stops, charges = periods
    if not start < stop:
        raise MeasureError("empty window %.6g..%.6g us" % (start * 1e6, stop * 1e6))
    if len(starts) == 0 or start < starts[0] or stop > stops[-1]:
        raise MeasureError("%s's whole periods do not cover the window %.6g..%.6g us"
                           % (label, start * 1e6, stop * 1e6))
    overlap = np.clip(np.minimum(stops, stop) - np.maximum(starts, start), 0, None) / (stops - starts)
    inside = overlap > 0
    unknown = inside & np.isnan(charges)
    if np.any(unknown):
        at = starts[np.argmax(unknown)]
        raise MeasureError("%s: the period from %.6g us in the window %.6g..%.6g us is a frame edge "
                           "of no measured kind" % (label, at * 1e6, start * 1e6, stop * 1e6))
    return float(np.sum(charges[inside] * overlap[inside]))


def logic_means(logic, pins, start, stop, label="pins record"):
    """Mean power and current of the logic over [start, stop] of a whole-circuit run."""
    periods = run_periods(pins, logic, label)
    current = charge_window(periods, start, stop, label) / (stop - start)
    return logic.vdd * current, current


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def figures(logic):
    period = logic.period
    return [
        ("errors",        logic.errors),
        ("idle_ua",       logic.frame_idle() * 1e6),
        ("iskip_ua",      logic["skip"] / period * 1e6),
        ("ipause_ua",     logic["pause"] / period * 1e6),
        ("ipass_ua",      (logic["skip"] + logic["c0"]) / period * 1e6),
        ("qfire_rise_fc", logic["fire_rise"] * 1e15),
        ("qfire_fall_fc", logic["fire_fall"] * 1e15),
        ("ifire_high_na", logic["fire_high"] / period * 1e9),
        ("qcmp_rise_fc",  logic["cmp_rise"] * 1e15),
        ("qcmp_fall_fc",  logic["cmp_fall"] * 1e15),
        ("qedge_skip_fc", logic["edge_skip"] * 1e15),
        ("qedge_pass_fc", logic["edge_pass"] * 1e15),
    ]


def read_checked(name):
    """read_logic, failing when the cells did not do the sequencer's job."""
    logic = read_logic(name)
    if logic.errors:
        raise MeasureError("%s: the cells' outputs are wrong in %d places: %s"
                           % (name, logic.errors, "; ".join(logic.messages[:5])))
    return logic


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer cells' function and charge per period.")
    parser.add_argument("--raw", required=True, help="raw file of benches/seq_tran.sp, relative to $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    logic = read_logic(options.raw)
    for message in logic.messages:
        print("seq_energy: %s" % message, file=sys.stderr)
    report(figures(logic))


if __name__ == "__main__":
    run("seq_energy", main)
