# ==============================================================================
# rawwriter.py -- small ngspice raw file writer for tests
# ==============================================================================
"""Write raw files the way ngspice lays them out, binary or ASCII.

`declared` overrides the point count in the header and `kept` the number of
points actually written, so a file can be made truncated on purpose.
"""

import numpy as np


def vector_type(name):
    if name == "time":
        return "time"
    if name.startswith("v("):
        return "voltage"
    if name.startswith("i("):
        return "current"
    return "notype"


def header(names, points, kind, title, plotname, flags):
    lines = [
        "Title: %s" % title,
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: rawwriter",
        "Plotname: %s" % plotname,
        "Flags: %s" % flags,
        "No. Variables: %d" % len(names),
        "No. Points: %d" % points,
        "Variables:",
    ]
    lines += ["\t%d\t%s\t%s" % (index, name, vector_type(name)) for index, name in enumerate(names)]
    lines.append("Binary:" if kind == "binary" else "Values:")
    return ("\n".join(lines) + "\n").encode("ascii")


def raw_bytes(vectors, kind="binary", title="synthetic", plotname="Transient Analysis",
              declared=None, kept=None):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name]) for name in names])
    is_complex = np.iscomplexobj(table)
    points = len(table)
    declared = points if declared is None else declared
    kept = points if kept is None else kept
    table = table[:kept]
    blob = header(names, declared, kind, title, plotname, "complex" if is_complex else "real")

    if kind == "binary":
        if is_complex:
            pairs = np.empty(table.shape + (2,))
            pairs[..., 0] = table.real
            pairs[..., 1] = table.imag
            table = pairs
        return blob + np.ascontiguousarray(table, dtype="<f8").tobytes()

    rows = []
    for index, row in enumerate(table):
        if is_complex:
            texts = ["%.15e,%.15e" % (value.real, value.imag) for value in row]
        else:
            texts = ["%.15e" % value for value in row]
        rows.append(" %d\t%s\n" % (index, "\n\t".join(texts)))
    return blob + "\n".join(rows).encode("ascii") + b"\n"


def write_raw(path, vectors, kind="binary", append=False, **options):
    with open(path, "ab" if append else "wb") as stream:
        stream.write(raw_bytes(vectors, kind, **options))
    return path


def sample(knots):
    """Piecewise-linear signals on the union of their knot times.

    `knots` maps a name to (times, values); the result holds 'time' first.
    """
    times = np.unique(np.concatenate([np.asarray(t, dtype=float) for t, _ in knots.values()]))
    result = {"time": times}
    for name, (knot_times, knot_values) in knots.items():
        result[name] = np.interp(times, knot_times, knot_values)
    return result
