# ==============================================================================
# logicrun.py -- synthetic sequencer supply record for tests
# ==============================================================================
"""The logic run's `time vdd idd` on a grid of its own.

The grid is uniform with a step unlike the main record's, plus the knots of
each idd triangle, so a measure that mixes up the two grids shows.
"""

import numpy as np

from rawwriter import sample


def logic_record(stop, vdd, idd, pulses=(), step=0.37e-6, sign=1.0):
    """Constant `idd`, plus triangles (start, width, peak) of charge width*peak/2.

    Triangles may come in any order; those that end after `stop` are left out.
    """
    idd_t, idd_v = [0.0], [idd]
    for start, width, peak in sorted(pulse for pulse in pulses if pulse[0] + pulse[1] < stop):
        idd_t += [start, start + width / 2, start + width]
        idd_v += [idd, idd + peak, idd]
    idd_t.append(stop)
    idd_v.append(idd)
    grid = np.append(np.arange(0.0, stop, step), stop)
    vectors = sample({
        "v(vdd)": (grid, np.full_like(grid, vdd)),
        "idd":    (idd_t, idd_v),
    })
    vectors["idd"] = sign * vectors["idd"]
    return vectors


def bare(vectors):
    return {name.split("(")[-1].rstrip(")"): values for name, values in vectors.items()}
