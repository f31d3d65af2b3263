#!/usr/bin/env python3
# ==============================================================================
# seq_preset.py -- flop states that start the cell netlist mid-frame
# ==============================================================================
"""Write .ic lines that start copies of the sequencer's cells at a period.

usage: seq_preset.py NETLIST.json NETLIST.v KIT_CELLS.spice KIT_MODELS OUT.inc COPY:PERIOD ...

The gate-level netlist runs in Icarus on the kit's cell models from reset,
with the clock of the benches and CMP high except in period 63 (so the guard
passes), and stops in the CLK-low half of each PERIOD. In the copy COPY of
the cell netlist, each flop's two storage nodes are then held by .ic (the
slave holds Q; the master holds Q while its clock is high and follows D while
it is low), and every net gets its level as a .nodeset, without which the
operating point does not converge.
"""

import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
from netlist_spice import cell_pins, instances  # noqa: E402

FLOP        = "sg13g2_dfrbpq_1"
FRAME       = 4096
SLAVE       = "net5"
MASTER      = "net6"


class PresetError(Exception):
    pass


def design(netlist, cells):
    """Flop names, and the SPICE net that each cell's output drives."""
    module = json.loads(Path(netlist).read_text())["modules"]["seq"]
    _, names, _ = instances(module, cell_pins(cells), cells)
    flops = sorted((name for name, cell in module["cells"].items() if cell["type"] == FLOP),
                   key=lambda name: (len(name), name))
    if not flops:
        raise PresetError(f"{netlist} holds no {FLOP}")
    outputs = {}
    for name, cell in module["cells"].items():
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                outputs[name, pin] = names[cell["connections"][pin][0]]
    return flops, outputs


def verilog(name):
    """A cell's name as Verilog writes it, escaped where it is no plain identifier."""
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def testbench(flops, outputs, periods):
    """A testbench that prints each flop's Q D CLK and each cell output."""
    shows = [f'        $display("%0d flop {name} %b%b%b", period, dut.{name}.Q, dut.{name}.D, dut.{name}.CLK);'
             for name in flops]
    shows += [f'        $display("%0d net {net} %b", period, dut.{verilog(cell)}.{pin});'
              for (cell, pin), net in sorted(outputs.items())]
    shows = "\n".join(shows)
    wanted = " || ".join(f"period == {period}" for period in periods)
    last = max(periods)
    return f"""`timescale 1ns / 1ps
module seq_preset_tb;
  logic CLK = 1'b0, RST_N = 1'b1, CMP = 1'b1;
  wire  FIRE, DIV_EN, SAMPLE, GUARD, MEN;
  int   period = 0;

  seq dut (.*);

  initial begin
    #1ns RST_N = 1'b0;
    #999ns CLK = 1'b1;
    #1000ns CLK = 1'b0;
    #1000ns RST_N = 1'b1;
    CLK = 1'b1;
    #1000ns;
    forever begin
      CLK = 1'b0;
      period = period + 1;
      #250ns CMP = (period % {FRAME}) != 63;
      #250ns;
      if ({wanted}) begin
{shows}
      end
      if (period == {last}) $finish;
      #500ns CLK = 1'b1;
      #1000ns;
    end
  end
endmodule
"""


def run(netlist_v, models, flops, outputs, periods):
    with tempfile.TemporaryDirectory() as work:
        bench = Path(work) / "seq_preset_tb.sv"
        image = Path(work) / "seq_preset_tb.vvp"
        bench.write_text(testbench(flops, outputs, periods))
        build = ["iverilog", "-g2012", "-gno-specify", "-DFUNCTIONAL", "-o", str(image),
                 str(bench), str(netlist_v), str(Path(models) / "sg13g2_stdcell.v"),
                 str(Path(models) / "sg13g2_udp.v")]
        for command in (build, ["vvp", "-n", str(image)]):
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode != 0:
                raise PresetError(f"{Path(command[0]).name} failed:\n{result.stderr}{result.stdout}")
    states, levels = {}, {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\d+) (flop|net) (\S+) ([01xz]+)", line.strip())
        if not match:
            continue
        period, kind, name, value = match.groups()
        if "x" in value or "z" in value:
            raise PresetError(f"{kind} {name} is unknown in period {period}: {value}")
        if kind == "flop":
            states[int(period), name] = tuple(int(bit) for bit in value)
        else:
            levels[int(period), name] = int(value)
    for period in periods:
        missing = [name for name in flops if (period, name) not in states]
        missing += [net for net in outputs.values() if (period, net) not in levels]
        if missing:
            raise PresetError(f"no state of {', '.join(missing)} in period {period}")
    return states, levels


def main(argv):
    if len(argv) < 7:
        raise PresetError(__doc__)
    netlist_json, netlist_v, cells, models, out = argv[1:6]
    copies = []
    for item in argv[6:]:
        match = re.fullmatch(r"(\w+):(\d+)", item)
        if not match:
            raise PresetError(f"'{item}' is not COPY:PERIOD")
        copies.append((match.group(1).lower(), int(match.group(2))))

    flops, outputs = design(netlist_json, cells)
    states, levels = run(netlist_v, models, flops, outputs, sorted({period for _, period in copies}))

    def level(bit):
        return "{vdd}" if bit else "0"

    lines = [f"* {Path(out).name} -- generated by benches/seq_preset.py, do not edit"]
    for copy, period in copies:
        lines.append(f"* {copy}: period {period} of the frame, CLK low")
        for name in flops:
            q, d, clk = states[period, name]
            node = f"{copy}.x{name}"
            lines.append(f".ic v({node}.{SLAVE})={level(q)} v({node}.{MASTER})={level(1 - (q if clk else d))}")
        ports = set(json.loads(Path(netlist_json).read_text())["modules"]["seq"]["ports"])
        for net in sorted(set(outputs.values()) - ports):
            lines.append(f".nodeset v({copy}.{net.lower()})={level(levels[period, net])}")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"{out}: {len(copies)} copies, {len(flops)} flops each")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PresetError as error:
        print(f"seq_preset.py: {error}", file=sys.stderr)
        sys.exit(1)
