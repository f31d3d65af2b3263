#!/usr/bin/env python3
# ============================================================================
# seq_bench.py -- sequencer self-check and reset test
# ============================================================================
"""Run the self-checking testbench in Verilator and the reset test in Icarus.

Prints the figures 'failures' and 'reset_unknowns'. Exits non-zero when a
tool is missing, a build or a simulation fails, or a figure is not printed.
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


def reset_test(work):
    image = work / "seq_reset_tb.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), str(RESET_TEST), *map(str, DESIGN)],
        work / "iverilog_build.log", work)
    log = work / "seq_reset_tb.log"
    text = run([tool("vvp"), "-n", str(image)], log, work)
    return figure(text, "reset_unknowns", log)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq" / "bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = self_check(work)
        unknowns = reset_test(work)
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
