#!/usr/bin/env python3
# ============================================================================
# seq_bench.py -- sequencer self-check and reset test
# ============================================================================
"""Run the self-checking testbench and the reset test.

The testbench runs on the RTL in Verilator and on the mapped netlist with
the kit's cell models in Icarus (zero delay), since the decodes are placed
as cells whose RTL twins the first run uses. The reset test runs on the RTL
in Icarus. Prints 'failures' (both testbench runs and any output not at its
period-0 level in reset), 'gate_failures' and 'reset_unknowns'. Exits
non-zero when a tool is missing, a build or a simulation fails, or a figure
is not printed.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = [ROOT / "rtl" / "seq.sv"]
SELF_CHECK = ROOT / "tb" / "seq_tb.sv"
RESET_TEST = ROOT / "tb" / "seq_reset_tb.sv"
GATES      = ROOT / "build" / "seq" / "seq_netlist.v"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MINUTES = 10


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, log, cwd):
    """Run one step, keeping its output in log; fail on a non-zero exit."""
    start = time.monotonic()
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{Path(command[0]).name} took over {MINUTES} minutes; see {log}")
    seconds = time.monotonic() - start
    print(f"{Path(command[0]).name}: {seconds:.1f} s", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def figure(text, name, log):
    """The last value printed as 'name = N'; missing is an error."""
    values = re.findall(rf"(?m)^\s*{name} = (\d+)\s*$", text)
    if not values:
        raise BenchError(f"no '{name} = N' line in {log}")
    return int(values[-1])


def self_check(work):
    folder = work / "verilator"
    if folder.exists():
        shutil.rmtree(folder)
    build = [tool("verilator"), "--binary", "--timing", "-j", "2",
             "--top-module", "seq_tb", "--Mdir", str(folder), "-o", "seq_tb",
             str(SELF_CHECK), *map(str, DESIGN)]
    run(build, work / "verilator_build.log", work)
    log = work / "seq_tb.log"
    text = run([str(folder / "seq_tb")], log, work)
    return figure(text, "failures", log)


def gate_check(work):
    """The testbench on the mapped netlist; the kit's models need no specify blocks."""
    sources = [GATES, KIT_MODELS / "sg13g2_stdcell.v", KIT_MODELS / "sg13g2_udp.v"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing; run make all first")
    image = work / "seq_gates.vvp"
    run([tool("iverilog"), "-g2012", "-gno-specify", "-DFUNCTIONAL", "-o", str(image),
         str(SELF_CHECK), *map(str, sources)], work / "gates_build.log", work)
    log = work / "seq_gates.log"
    text = run([tool("vvp"), "-n", str(image)], log, work)
    return figure(text, "failures", log)


def reset_test(work):
    image = work / "seq_reset_tb.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), str(RESET_TEST), *map(str, DESIGN)],
        work / "iverilog_build.log", work)
    log = work / "seq_reset_tb.log"
    text = run([tool("vvp"), "-n", str(image)], log, work)
    return figure(text, "reset_unknowns", log), figure(text, "reset_wrong", log)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq" / "bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = self_check(work)
        gate_failures = gate_check(work)
        unknowns, wrong = reset_test(work)
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures + gate_failures + wrong}")
    print(f"gate_failures = {gate_failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
