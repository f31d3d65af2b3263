#!/usr/bin/env python3
# ==============================================================================
# run_deck.py -- bench deck with retries, and the sequencer's own energy
# ==============================================================================
"""Run a bench deck, and for whole-circuit decks the sequencer alone.

usage: run_deck.py DECK [--logic | --logic-run] -- MEASURE [ARGS ...]

ngspice stops now and then on 'timestep too small' where the power stage
switches, at one corner and not another. The deck is therefore run with the
first of OPTIONS, and again with the next set only when a run stops; the log
of every attempt is kept and the set used is printed.

With --logic the deck is a whole-circuit deck, whose sequencer runs in
Icarus (d_cosim) behind the kit's buffers. A second ngspice run at the same
corner simulates the sequencer alone on the kit's standard-cell transistors,
driven by the same clock and reset and by the comparator output recorded in
the first run, and writes seq.raw (time, vdd, idd); MEASURE is then given
--logic-raw seq.raw. With --logic-run, for measurements that start after
the pause, periods 2 to 63 of the sequencer run at 100 ns (see clock_edges).
A FIRE count of the transistor sequencer that differs
from the first run's fails the bench, as does any run that stops with every
option set.

Started by signoff as a command bench: SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST name the run folder, the corner's model lines and the cells.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from meas.rawfile import RawFileError, read_transient

MINUTES      = 40
EDGE_STEPS   = (0.5, 1, 1.5, 2, 3, 4, 6, 8)   # ns after each CLK and CMP edge
LOGIC_TMAX   = "1u"
CMP_STEP     = 0.02          # share of vdd between kept points of the CMP replay
FIRE_SLACK   = 1             # FIRE pulses by which the two runs may differ
INCLUDE      = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)", re.IGNORECASE)
FAILURES     = ("timestep too small", "simulation(s) aborted", "error:", "fatal")
BASE_OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-16"
OPTIONS      = (BASE_OPTIONS,
                ".option reltol=1e-3 abstol=1e-11 chgtol=1e-16 itl4=40",
                ".option method=gear reltol=2e-3 vntol=5e-5 abstol=1e-11 chgtol=1e-16 itl4=40 rshunt=1e11")


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; this script runs as a signoff command bench")
    return value


def expand(path, seen=()):
    """The deck's text with every .include $ROOT/... inlined."""
    if path in seen:
        raise RunError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand(ROOT / match.group(1), seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (kit / model).is_file():
            raise RunError(f"missing device model {kit / model}")
        lines.append(f"osdi {kit / model}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def attempts(folder, deck, text):
    """Run the deck with each option set in turn until one completes."""
    if BASE_OPTIONS not in text:
        raise RunError(f"{deck} does not set the bench options '{BASE_OPTIONS}'")
    errors = []
    for index, options in enumerate(OPTIONS):
        name = deck if index == 0 else deck.replace(".sp", f"_retry{index}.sp")
        try:
            ngspice(folder, name, text.replace(BASE_OPTIONS, options))
        except RunError as error:
            errors.append(str(error))
            continue
        print(f"options_set = {index}")
        return
    raise RunError("; ".join(errors))


def ngspice(folder, deck, text):
    (folder / deck).write_text(text)
    log = folder / (deck + ".log")
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise RunError(f"{deck} ran over {MINUTES} minutes; see {log}")
    report = log.read_text(errors="replace").lower()
    bad = [word for word in FAILURES if word in report]
    if result.returncode != 0 or bad:
        raise RunError(f"{deck} failed ({result.returncode}, {', '.join(bad) or 'exit'}); see {log}")


def header(title):
    return [title,
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]


def replay(times, values, vdd):
    """Corners of a logic waveform, as PWL pairs."""
    kept = [0]
    for index in range(1, len(times)):
        if abs(values[index] - values[kept[-1]]) > CMP_STEP * vdd:
            kept.append(index)
    kept.append(len(times) - 1)
    pairs = [f"{times[i]:.12e} {values[i]:.6e}" for i in kept]
    high = values > 0.5 * vdd
    crossings = [float(times[i]) for i in range(1, len(times)) if high[i] != high[i - 1]]
    return "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)), crossings


def clock_edges(stop, compress):
    """Start times of the CLK edges, rising first at 1 us, period 2 us.

    With compress, periods 2 to 63 of the pause run at 100 ns, and the clock
    then rests low until the edge before period 64, so that from period 64
    on the sequencer is in step with the whole circuit."""
    edges = []
    for microsecond in range(1, int(stop * 1e6) + 1):
        if compress and 4 < microsecond < 129:
            continue
        edges.append(microsecond * 1e-6)
    if compress:
        fast = [4e-6 + 50e-9 * k for k in range(1, 2 * 62 + 1)]
        edges = sorted(edges + fast)
    return edges


def clock_pwl(edges, vdd):
    """PWL of a 0/vdd clock with 2 ns ramps at the given edges."""
    points = ["0 0"]
    level = 0.0
    for edge in edges:
        points.append(f"{edge:.6e} {level:.4g}")
        level = vdd - level
        points.append(f"{edge + 2e-9:.6e} {level:.4g}")
    return "\n+ ".join(" ".join(points[k:k + 8]) for k in range(0, len(points), 8))


def edge_steps(edges):
    """Breakpoints over the first 8 ns after each edge: the kit's flops
    stalled Newton ('timestep too small') at clock edges reached with long
    steps."""
    points = sorted({edge + offset * 1e-9 for edge in edges for offset in EDGE_STEPS})
    corners = " ".join(f"{point:.6e} 0" for point in points)
    pairs = corners.split(" ")
    rows = [" ".join(pairs[k:k + 16]) for k in range(0, len(pairs), 16)]
    return "Vsteps steps 0 pwl(0 0 " + "\n+ ".join(rows) + ")\nRsteps steps 0 1k"


def pulses(times, values, level):
    high = values > level
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def logic_deck(whole, stop, compress):
    """The sequencer alone, fed as in the whole circuit."""
    vdd = float(environment("SIGNOFF_VDD"))
    cmp_pwl, cmp_edges = replay(whole["time"], whole["cmp"], vdd)
    edges = clock_edges(stop, compress)
    lines = header("* sequencer alone on standard-cell transistors") + [
        "Vdl   vdl   0  {vdd}",
        f"Vclk  clks  0  pwl({clock_pwl(edges, vdd)})",
        "Rclk  clks  clk  1k",
        "Vrst  rsts  0  pwl(0 0 3u 0 3.002u {vdd})",
        "Rrst  rsts  rst_n  1k",
        f"Vcmp  cmp   0  pwl({cmp_pwl})",
        "XSEQ  clk rst_n cmp fire div_en sample guard men vdl 0 seq_gates",
        "Cfire fire 0 10f",
        "Cdiv  div_en 0 10f",
        "Csmp  sample 0 10f",
        "Cgrd  guard 0 10f",
        "Cmen  men 0 10f",
        edge_steps(edges + cmp_edges + [3e-6]),
        ".control",
        "set num_threads=1",
        "save i(vdl) v(vdl) v(fire)",
        f"tran 20n {stop:.9e} 0 {LOGIC_TMAX}",
        "let idd = -i(vdl)",
        "let vdd = v(vdl)",
        "let fire = v(fire)",
        "write seq.raw vdd idd fire",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if "--" not in argv or argv.index("--") not in (2, 3):
        raise RunError("usage: run_deck.py DECK [--logic | --logic-run] -- MEASURE [ARGS ...]")
    split = argv.index("--")
    deck = ROOT / argv[1]
    with_logic = split == 3
    if with_logic and argv[2] not in ("--logic", "--logic-run"):
        raise RunError(f"unknown option {argv[2]}")
    compress = with_logic and argv[2] == "--logic-run"
    measure = argv[split + 1:]
    if not measure:
        raise RunError("no measurement command after --")
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    # the deck, with the sequencer in d_cosim where it has one
    body = expand(deck)
    raw_name = None
    for line in body:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == "write":
            raw_name = words[1]
    if raw_name is None:
        raise RunError(f"{deck} writes no raw file")
    attempts(folder, "deck.sp", "\n".join(header(body[0]) + body[1:]) + "\n")
    if not with_logic:
        return subprocess.run(measure, cwd=ROOT).returncode

    # sequencer alone, replaying the recorded comparator
    try:
        whole = read_transient(str(folder / raw_name), ("cmp", "fire", "vdd"))
    except RawFileError as error:
        raise RunError(str(error))
    stop = float(whole["time"][-1])
    ngspice(folder, "logic.sp", logic_deck(whole, stop, compress))
    try:
        alone = read_transient(str(folder / "seq.raw"), ("fire", "vdd", "idd"))
    except RawFileError as error:
        raise RunError(str(error))

    # the two sequencers must have fired alike
    level = 0.5 * float(environment("SIGNOFF_VDD"))
    fired_whole = pulses(whole["time"], whole["fire"], level)
    fired_logic = pulses(alone["time"], alone["fire"], level)
    print(f"fire_whole = {fired_whole}")
    print(f"fire_logic = {fired_logic}")
    if abs(fired_whole - fired_logic) > FIRE_SLACK:
        raise RunError(f"the transistor sequencer fired {fired_logic} times, the co-simulated one {fired_whole}")

    # measurement over both records
    return subprocess.run(measure + ["--logic-raw", "seq.raw"], cwd=ROOT).returncode


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RunError as error:
        print(f"run_deck.py: {error}", file=sys.stderr)
        sys.exit(1)
