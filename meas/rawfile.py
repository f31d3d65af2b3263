# ==============================================================================
# rawfile.py -- ngspice raw file reader, binary and ASCII
# ==============================================================================
"""Read ngspice raw files.

read_raw() returns every plot of a file, in file order, as a list of Plot.
read_transient() returns the vectors of the last plot, which must be a real
transient, and is what the measurement scripts use.

Names are case-insensitive. ngspice wraps a vector of voltage type as v(name)
and one of current type as i(name), even when it was made by `let name = ...`,
so a lookup of the bare name also finds v(name) or i(name), but only if exactly
one of them exists.

Every fault in the file raises RawFileError: a missing or empty file, a garbled
header, fewer points than the header declares (truncated), trailing bytes that
start no new plot, non-numeric text, and NaN or infinite values.
"""

import re
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that can't be read or holds unusable data."""


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
class Plot:
    """One plot: header fields and vectors, keyed by lower-case name."""

    def __init__(self, path, title, plotname, flags, names, types, data):
        self.path     = path
        self.title    = title
        self.plotname = plotname
        self.flags    = flags
        self.names    = names
        self.types    = types
        self.vectors  = dict(zip(names, data))

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.names[0]

    def __len__(self):
        return len(self.vectors[self.scale])

    def resolve(self, name):
        """Stored name for `name`, or RawFileError."""
        key = name.strip().lower()
        if key in self.vectors:
            return key
        wrapped = [form % key for form in ("v(%s)", "i(%s)") if form % key in self.vectors]
        if len(wrapped) == 1:
            return wrapped[0]
        if len(wrapped) > 1:
            raise RawFileError("%s: vector '%s' is ambiguous (%s)" % (self.path, name, ", ".join(wrapped)))
        raise RawFileError("%s: no vector '%s' in plot '%s' (has: %s)"
                           % (self.path, name, self.plotname, " ".join(self.names)))

    def __contains__(self, name):
        try:
            self.resolve(name)
        except RawFileError:
            return False
        return True

    def __getitem__(self, name):
        return self.vectors[self.resolve(name)]


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
HEADER_KEYS = {
    "title":         "title",
    "date":          "date",
    "command":       "command",
    "plotname":      "plotname",
    "flags":         "flags",
    "no. variables": "variables",
    "no. points":    "points",
    "option":        "option",
    "offset":        "offset",
    "dimensions":    "dimensions",
}

LINE_PATTERN = re.compile(rb"[^\n]*\n?")


def parse_header(path, blob, position):
    """Header at `position`; returns (fields, names, types, data start, data kind)."""
    fields = {}
    names  = []
    types  = []
    in_variables = False
    declared = None

    for match in LINE_PATTERN.finditer(blob, position):
        raw_line = match.group(0)
        if not raw_line:
            break
        if not raw_line.endswith(b"\n"):
            raise RawFileError("%s: header ends without a data section (truncated)" % path)
        try:
            line = raw_line.decode("utf-8").rstrip("\r\n")
        except UnicodeDecodeError:
            raise RawFileError("%s: header holds non-text bytes near offset %d (garbled)" % (path, match.start()))
        end = match.end()

        if in_variables and len(names) < declared:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawFileError("%s: bad variable line '%s' (garbled header)" % (path, line.strip()))
            names.append(parts[1].lower())
            types.append(parts[2].lower())
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon:
            if not line.strip():
                continue
            raise RawFileError("%s: unexpected header line '%s' (garbled)" % (path, line.strip()))

        if key in ("values", "binary"):
            if declared is None or len(names) != declared:
                raise RawFileError("%s: data section before all variables are listed (garbled header)" % path)
            for required in ("plotname", "flags", "points"):
                if required not in fields:
                    raise RawFileError("%s: header lacks '%s' (garbled)" % (path, required))
            return fields, names, types, end, key

        if key == "variables":
            if declared is None:
                raise RawFileError("%s: 'Variables:' before 'No. Variables:' (garbled header)" % path)
            in_variables = True
            if value:
                raise RawFileError("%s: variables on the 'Variables:' line are not supported" % path)
            continue

        if key not in HEADER_KEYS:
            raise RawFileError("%s: unknown header line '%s' (garbled)" % (path, line.strip()))
        if not fields and key != "title":
            raise RawFileError("%s: plot does not start with 'Title:' (garbled)" % path)
        fields[HEADER_KEYS[key]] = value
        if key in ("no. variables", "no. points"):
            if not value.isdigit():
                raise RawFileError("%s: '%s' is not a count: '%s' (garbled header)" % (path, key, value))
            if key == "no. variables":
                declared = int(value)
                if declared < 1:
                    raise RawFileError("%s: plot declares no variables" % path)

    raise RawFileError("%s: header ends without a data section (truncated)" % path)


# ------------------------------------------------------------------------------
# Data sections
# ------------------------------------------------------------------------------
def read_binary(path, blob, start, count, points, is_complex):
    width = 16 if is_complex else 8
    size  = count * points * width
    if len(blob) - start < size:
        have = (len(blob) - start) // (count * width)
        raise RawFileError("%s: truncated: header declares %d points, file holds %d" % (path, points, have))
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=start)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(points, count)
    return [table[:, column].copy() for column in range(count)], start + size


def is_number(text, is_complex):
    parts = text.split(",") if is_complex else [text]
    if len(parts) != (2 if is_complex else 1):
        return False
    try:
        for part in parts:
            float(part)
    except ValueError:
        return False
    return True


def parse_numbers(path, texts, is_complex):
    try:
        if not is_complex:
            return texts.astype(float)
        pairs = np.char.partition(texts, ",")
        if not np.all(pairs[..., 1] == ","):
            raise ValueError
        return pairs[..., 0].astype(float) + 1j * pairs[..., 2].astype(float)
    except ValueError:
        bad = next((text for text in np.ravel(texts) if not is_number(text, is_complex)), "?")
        raise RawFileError("%s: non-numeric value '%s'" % (path, bad))


def read_ascii(path, blob, start, count, points, is_complex):
    following = blob.find(b"\nTitle:", start - 1)
    end = len(blob) if following < 0 else following + 1

    # ngspice ends every value line with a newline; without one the last
    # number may be cut short and still parse
    if not blob[:end].endswith(b"\n"):
        raise RawFileError("%s: truncated: last value line has no newline" % path)
    try:
        tokens = blob[start:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError("%s: non-text bytes in the ASCII values (garbled)" % path)

    stride = count + 1
    if len(tokens) < points * stride:
        raise RawFileError("%s: truncated: header declares %d points, file holds %d"
                           % (path, points, len(tokens) // stride))
    if len(tokens) > points * stride:
        raise RawFileError("%s: %d values beyond the declared %d points (garbled)"
                           % (path, len(tokens) - points * stride, points))

    table = np.array(tokens, dtype=str).reshape(points, stride)
    numbering = np.char.mod("%d", np.arange(points))
    misnumbered = np.flatnonzero(table[:, 0] != numbering)
    if misnumbered.size:
        point = int(misnumbered[0])
        raise RawFileError("%s: point %d is numbered '%s' (garbled)" % (path, point, table[point, 0]))
    values = parse_numbers(path, table[:, 1:], is_complex)
    return [values[:, column].copy() for column in range(count)], end


# ------------------------------------------------------------------------------
# Public
# ------------------------------------------------------------------------------
def read_raw(path):
    """Every plot in the file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError("%s: no such raw file" % path)
    blob = path.read_bytes()
    if not blob.strip():
        raise RawFileError("%s: raw file is empty" % path)

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        fields, names, types, start, kind = parse_header(path, blob, position)
        points     = int(fields["points"])
        is_complex = "complex" in fields["flags"].lower().split()
        if points < 1:
            raise RawFileError("%s: plot '%s' has no points" % (path, fields["plotname"]))

        reader = read_binary if kind == "binary" else read_ascii
        data, position = reader(path, blob, start, len(names), points, is_complex)

        for name, vector in zip(names, data):
            if not np.all(np.isfinite(vector)):
                first = int(np.flatnonzero(~np.isfinite(vector))[0])
                raise RawFileError("%s: vector '%s' is not finite at point %d" % (path, name, first))
        if len(set(names)) != len(names):
            raise RawFileError("%s: plot '%s' repeats a vector name" % (path, fields["plotname"]))

        plots.append(Plot(path, fields.get("title", ""), fields["plotname"],
                          fields["flags"].lower(), names, types, data))

        if kind == "binary" and position < len(blob) and not blob[position:].lstrip().startswith(b"Title:"):
            if blob[position:].strip():
                raise RawFileError("%s: %d bytes after the last plot start no new plot (garbled)"
                                   % (path, len(blob) - position))
    return plots


def read_transient(path, names):
    """Vectors `names` plus 'time' from the last plot, which must be a real transient."""
    plots = read_raw(path)
    plot = plots[-1]
    if plot.is_complex or plot.scale != "time":
        raise RawFileError("%s: last plot '%s' is not a real transient (scale '%s', flags '%s')"
                           % (path, plot.plotname, plot.scale, plot.flags))
    time = plot["time"]
    if len(time) < 2:
        raise RawFileError("%s: transient holds fewer than 2 points" % path)
    if np.any(np.diff(time) < 0):
        first = int(np.flatnonzero(np.diff(time) < 0)[0])
        raise RawFileError("%s: time runs backwards after point %d (garbled)" % (path, first))
    if not time[-1] > time[0]:
        raise RawFileError("%s: transient spans no time" % path)

    vectors = {"time": time}
    for name in names:
        vectors[name] = plot[name]
    return vectors
