# ==============================================================================
# logicrun.py -- synthetic sequencer cell runs and pin records for tests
# ==============================================================================
"""A benches/seq_tran.sp raw with chosen charges, and a whole-circuit run's
sequencer pins with chosen levels, both on the benches' clock.

CLK rises at 1 us + 2k us and falls at 2k us, with 2 ns edges. Pins change
5 ns after a fall, CMP 0.5 us after it.
"""

import numpy as np

from meas.seq_energy import EXPECTED, FIRST_PERIOD, LAST_PERIOD, PINS
from rawwriter import sample

PERIOD = 2e-6
EDGE   = 2e-9
VDD    = 1.3

# Charges of xfail per frame period, C; the kinds are chosen apart.
FAIL = {60: 1.10e-12, 61: 1.00e-12, 62: 1.05e-12, 63: 1.25e-12, 64: 1.40e-12,
        65: 0.95e-12, 66: 1.00e-12, 67: 0.97e-12, 68: 1.08e-12, 69: 0.96e-12, 70: 1.01e-12}
C0, CMP_RISE, FIRE_RISE, FIRE_HIGH, CMP_FALL, FIRE_FALL = 50e-15, 30e-15, 20e-15, 10e-15, 15e-15, 12e-15
DIFF = {64: -30e-15, 65: C0 + CMP_RISE, 66: C0 + FIRE_RISE + FIRE_HIGH, 67: C0 + FIRE_HIGH,
        68: C0 + FIRE_HIGH + CMP_FALL, 69: C0 + FIRE_FALL, 70: C0}
PASS = {period: FAIL[period] + DIFF.get(period, 0.0) for period in FAIL}

KINDS = {"pause": 1.10e-12, "skip": 1.00e-12, "c0": C0, "cmp_rise": CMP_RISE, "fire_high": FIRE_HIGH,
         "fire_rise": FIRE_RISE, "cmp_fall": CMP_FALL, "fire_fall": FIRE_FALL,
         "edge_skip": 1.40e-12 - CMP_FALL, "edge_pass": 1.37e-12}


def clock(stop, period=PERIOD, vdd=VDD):
    times, values = [0.0], [0.0]
    for start in np.arange(0.0, stop, period):
        for at, value in ((start + period / 2, 0.0), (start + period / 2 + EDGE, vdd),
                          (start + period, vdd), (start + period + EDGE, 0.0)):
            if at <= stop:
                times.append(at)
                values.append(value)
    return times, values


def steps(levels, stop, delay=5e-9, period=PERIOD, vdd=VDD):
    """A pin at levels[k] from the fall at k periods (+delay); levels[0] from 0."""
    times, values = [0.0], [vdd * levels[0]]
    for index, level in enumerate(levels[1:], start=1):
        at = index * period + delay
        if at >= stop:
            break
        times += [at, at + EDGE]
        values += [values[-1], vdd * level]
    times.append(stop)
    values.append(values[-1])
    return times, values


def meter(charges, stop, sign=1.0, period=PERIOD):
    """A charge meter that gains charges[k] in the period from the fall at k periods."""
    times, values = [0.0], [0.0]
    total = 0.0
    for index in range(1, len(charges) + 1):
        fall = index * period
        if fall >= stop:
            break
        charge = charges[index - 1]
        # most at the edge, the rest spread over the period
        times += [fall, fall + 5e-9, min(fall + period * 0.85, stop)]
        values += [total, total + 0.8 * charge, total + charge]
        total += charge
    times.append(stop)
    values.append(total)
    return times, [sign * value for value in values]


def seq_tran_record(stop=23.9e-6, sign=1.0, levels=None, fail=FAIL, passed=PASS, vdd=VDD, glitch=None):
    """Vectors as benches/seq_tran.sp writes them; glitch adds a 0.2 us CLK pulse."""
    count = LAST_PERIOD - FIRST_PERIOD + 1
    frames = [FIRST_PERIOD + index for index in range(count)]
    levels = levels or {}
    knots = {"clk": clock(stop, vdd=vdd), "vdd": ([0, stop], [vdd, vdd])}
    if glitch is not None:
        times, values = knots["clk"]
        at = int(np.searchsorted(times, glitch))
        times[at:at] = [glitch, glitch + EDGE, glitch + 0.2e-6, glitch + 0.2e-6 + EDGE]
        values[at:at] = [0.0, vdd, vdd, 0.0]
    for copy, charges in (("fail", fail), ("pass", passed)):
        for position, pin in enumerate(PINS):
            wanted = levels.get(copy, EXPECTED[copy])
            knots[f"v({pin}_{copy})"] = steps([wanted[frame][position] for frame in frames], stop, vdd=vdd)
        knots[f"q_{copy}"] = meter([charges[frame] for frame in frames[1:]], stop, sign)
    # CMP: xfail falls in 64, xpass rises in 65 and falls in 68
    fall_64 = (64 - FIRST_PERIOD) * PERIOD + PERIOD / 4
    knots["v(cmp_fail)"] = ([0, fall_64, fall_64 + EDGE, stop], [vdd, vdd, 0, 0])
    rise_65 = (65 - FIRST_PERIOD) * PERIOD + PERIOD / 4
    fall_68 = (68 - FIRST_PERIOD) * PERIOD + PERIOD / 4
    knots["v(cmp_pass)"] = ([0, rise_65, rise_65 + EDGE, fall_68, fall_68 + EDGE, stop], [0, 0, vdd, vdd, 0, 0])
    vectors = sample(knots)
    vectors["vdd"] = np.full_like(vectors["time"], vdd)
    return vectors


def pins_record(states, cmp_edges=(), stop=None, period=PERIOD, vdd=VDD):
    """A whole-circuit run's pins: states[k] = (div_en, men, fire) from the fall at k periods;
    cmp_edges are times at which CMP toggles, starting low."""
    stop = stop if stop is not None else (len(states) + 0.6) * period
    cmp_t, cmp_v = [0.0], [0.0]
    for at in sorted(cmp_edges):
        cmp_t += [at, at + EDGE]
        cmp_v += [cmp_v[-1], vdd - cmp_v[-1]]
    cmp_t.append(stop)
    cmp_v.append(cmp_v[-1])
    knots = {"v(clk)": clock(stop, period, vdd), "v(vdd)": ([0, stop], [vdd, vdd]), "v(cmp)": (cmp_t, cmp_v)}
    for position, pin in enumerate(("div_en", "men", "fire")):
        knots[f"v({pin})"] = steps([state[position] for state in states], stop, period=period, vdd=vdd)
    return sample(knots)


def bare(vectors):
    return {name.split("(")[-1].rstrip(")"): values for name, values in vectors.items()}
