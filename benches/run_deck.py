#!/usr/bin/env python3
# ==============================================================================
# run_deck.py -- bench deck, rerun with other options on a stop
# ==============================================================================
"""Run a bench deck, again with other options if ngspice stops.

usage: run_deck.py DECK [--logic LOGIC_DECK] -- MEASURE [ARGS ...]

ngspice stops now and then on 'timestep too small' where the power stage
switches, at one corner and not another. The deck is therefore run with the
first of OPTIONS, and again with the next set only when a run stops (a set may
also lower the maximum step of the deck's transient); the log
of every attempt is kept and the set used is printed as options_set. Any
ngspice failure with every set fails the bench. MEASURE then reads the raw
file that the deck wrote.

With --logic, the whole-circuit deck also writes the co-simulated
sequencer's pins (seq_pins.raw: clk vdd div_en men fire cmp), and LOGIC_DECK,
the sequencer's cells alone (benches/seq_tran.sp), runs next at the same
corner, so that MEASURE can add the cells' own charge, which the
co-simulation draws from no supply. A deck that sets LOGIC_OPTIONS in place
of BASE_OPTIONS gets the logic's option sets.

Started by signoff as a command bench: SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST name the run folder, the corner's model lines and the cells.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MINUTES      = 45            # one attempt: a harvest run on the extracted core took 24 minutes on a loaded machine
INCLUDE      = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)", re.IGNORECASE)
FAILURES     = ("timestep too small", "simulation(s) aborted", "error:", "fatal")
BASE_OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-16"
BASE_TRTOL   = "set xtrtol=1"
OPTIONS      = ((BASE_OPTIONS, BASE_TRTOL),
                (".option reltol=1e-3 abstol=1e-11 chgtol=1e-16 itl4=40", BASE_TRTOL),
                (".option method=gear reltol=2e-3 vntol=5e-5 abstol=1e-11 chgtol=1e-16 itl4=40 rshunt=1e11",
                 BASE_TRTOL),
                (BASE_OPTIONS, "set xtrtol=7"))

# ---- whole-circuit decks ----
# A charge tolerance of 1e-15 C in place of 1e-16 C: a third fewer time
# points, mostly at the logic edges, with the same figures at tt (79.19 %
# against 79.19 %, tracking 0.78 % against 0.78 %; doc/notes/bench-step-control.md).
# The base sets follow as retries.
# The first retry keeps these options and lowers the maximum step from the
# deck's 50 ns to 20 ns: the stops at CLK edges follow the time grid, not the
# circuit's state. At slow, 1.1 V, Voc 0.2 V every option set below had
# stopped, and on the board with 10 fF at LXL a 20 ns maximum step ran
# through in the time of a 50 ns one (doc/notes/bench-step-control.md).
WHOLE_OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-15"
WHOLE_SETS    = ((WHOLE_OPTIONS, BASE_TRTOL), (WHOLE_OPTIONS, BASE_TRTOL, "20n")) + OPTIONS

# ---- the sequencer's cells alone ----
# No rshunt here: at slow the cells leak well under a nanoampere.
LOGIC_OPTIONS = ".option reltol=1e-3 klu"
LOGIC_SETS    = ((LOGIC_OPTIONS, ""),
                 (".option reltol=1e-3 vntol=1e-5 klu", ""),
                 (".option reltol=2e-3 klu", ""),
                 (".option method=gear reltol=1e-3 klu", ""))

# ---- co-simulated sequencer's pins in a whole-circuit deck ----
PINS_RAW   = "seq_pins.raw"
PINS_SAVE  = "save v(clk) v(vdd) v(xdut.div_en) v(xdut.men) v(xdut.fire) v(xdut.cmp)"
PINS_WRITE = ("let clk = v(clk)", "let vdd = v(vdd)", "let div_en = v(xdut.div_en)",
              "let men = v(xdut.men)", "let fire = v(xdut.fire)", "let cmp = v(xdut.cmp)",
              f"write {PINS_RAW} clk vdd div_en men fire cmp")


class RunError(Exception):
    pass


# ---- probes into extracted cells ----
# A cell simulated from its layout is one flat subcircuit in which the
# schematic's inner net x1/n is named x1_n. A probe v(xdut.xcore.xpsw.gp2) is
# followed down the instances; from the first name that is no instance of the
# subcircuit it has reached, the rest of the path is joined with '_'
# (v(xdut.xcore.xpsw_gp2)). Probes that resolve as written are kept.
PROBE = re.compile(r"\bv\(([A-Za-z_][\w]*(?:\.[\w]+)+)\)", re.IGNORECASE)


def subcircuits(lines, table=None, seen=()):
    """Subcircuit name -> {instance name: subcircuit name}, both lower case, with the top level under ''."""
    table = {} if table is None else table
    current = ""
    table.setdefault(current, {})
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".include" and len(fields) > 1:
            path = Path(fields[1].strip("'\""))
            if path.is_file() and path not in seen:
                subcircuits(path.read_text(errors="replace").splitlines(), table, seen + (path,))
        elif word == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
            table.setdefault(current, {})
        elif word == ".ends":
            current = ""
        elif word.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if names:
                table[current][word] = names[-1].lower()
    return table


def probe(path, table):
    """The probe's path, its tail joined with '_' below an extracted cell."""
    parts = path.split(".")
    scope = ""
    for index, part in enumerate(parts[:-1]):
        child = table.get(scope, {}).get(part.lower())
        if child is None:
            return ".".join(parts[:index]) + ("." if index else "") + "_".join(parts[index:])
        scope = child
    return path


def map_probes(lines, netlist):
    table = subcircuits(lines + [f".include {netlist}"])
    return [PROBE.sub(lambda match: f"v({probe(match.group(1), table)})", line) for line in lines]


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


def attempts(folder, deck, text, label="options_set"):
    """Run the deck with each option set in turn until one completes."""
    if WHOLE_OPTIONS in text:
        base, sets = WHOLE_OPTIONS, WHOLE_SETS
    elif BASE_OPTIONS in text:
        base, sets = BASE_OPTIONS, OPTIONS
    elif LOGIC_OPTIONS in text:
        base, sets = LOGIC_OPTIONS, LOGIC_SETS
    else:
        raise RunError(f"{deck} sets none of the bench options '{WHOLE_OPTIONS}', '{BASE_OPTIONS}' "
                       f"or '{LOGIC_OPTIONS}'")
    errors = []
    tried = set()
    for index, (options, trtol, *step) in enumerate(sets):
        variant = text.replace(base, options)
        if trtol:
            variant = variant.replace(BASE_TRTOL, trtol)
        if step:
            variant = max_step(variant, step[0], deck)
        if variant in tried:
            continue
        tried.add(variant)
        name = deck if index == 0 else deck.replace(".sp", f"_retry{index}.sp")
        try:
            ngspice(folder, name, variant)
        except RunError as error:
            errors.append(str(error))
            continue
        print(f"{label} = {index}")
        return
    raise RunError("; ".join(errors))


def max_step(text, step, deck):
    """The deck with its one transient's maximum step set to step."""
    lines = text.splitlines()
    trans = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(trans) != 1 or len(lines[trans[0]].split()) < 5:
        raise RunError(f"{deck} has no single 'tran TSTEP TSTOP TSTART TMAX' line to set a maximum step in")
    fields = lines[trans[0]].split()
    fields[4] = step
    lines[trans[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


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


def with_pins(lines, deck):
    """The deck with the sequencer's pins saved and written to PINS_RAW."""
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(control) != 1 or len(ends) != 1 or ends[0] < control[0]:
        raise RunError(f"{deck} has no single .control block to record the sequencer's pins in")
    block = range(control[0] + 1, ends[0])
    saves = [index for index in block if lines[index].split()[:1] == ["save"]]
    writes = [index for index in block if lines[index].split()[:1] == ["write"]]
    if not writes:
        raise RunError(f"{deck} writes no raw file, so it is no whole-circuit deck")
    lines = list(lines)
    lines[writes[-1] + 1:writes[-1] + 1] = list(PINS_WRITE)
    if saves:
        lines.insert(saves[0] + 1, PINS_SAVE)
    return lines


def split(argv):
    """DECK, LOGIC_DECK or None, MEASURE."""
    usage = "usage: run_deck.py DECK [--logic LOGIC_DECK] -- MEASURE [ARGS ...]"
    if "--" not in argv:
        raise RunError(usage)
    head, measure = argv[1:argv.index("--")], argv[argv.index("--") + 1:]
    if len(head) == 1:
        return head[0], None, measure
    if len(head) == 3 and head[1] == "--logic":
        return head[0], head[2], measure
    raise RunError(usage)


def main(argv):
    deck, logic, measure = split(argv)
    if not measure:
        raise RunError("no MEASURE command after --")
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    body = expand(ROOT / deck)
    if logic is not None:
        body = with_pins(body, deck)
    body = map_probes(body, environment("SIGNOFF_NETLIST"))
    attempts(folder, "deck.sp", "\n".join(header(body[0]) + body[1:]) + "\n")
    if logic is not None:
        cells = expand(ROOT / logic)
        attempts(folder, "seq_deck.sp", "\n".join(header(cells[0]) + cells[1:]) + "\n",
                 "logic_options_set")
    return subprocess.run(measure, cwd=ROOT).returncode


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RunError as error:
        print(f"run_deck.py: {error}", file=sys.stderr)
        sys.exit(1)
