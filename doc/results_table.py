#!/usr/bin/env python3
# ==============================================================================
# results_table.py -- the README's table of results from a signoff run
# ==============================================================================
"""Print the table of results of a `signoff run signoff/reuboost.toml`.

usage: results_table.py VALUES_CSV [CONFIG]

VALUES_CSV is the run's build/signoff/reuboost/spec/values.csv (one line per
row and case, with the netlist each value came from); CONFIG, by default
signoff/reuboost.toml with its include, gives each row's limit and unit. Each
corner's cell lists that corner's values with the case that gave them; the
state is met when every value keeps the limit, unmet otherwise, and not
measured for a row with no value. signoff labels every value of a bench with
its cells "schematic"; a row whose bench lists the cell core, which the
configuration simulates from its layout, is labelled "core extracted, rest
schematic". The README's table is this script's output for the run the
README names.
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


DRAWN = "core extracted, rest schematic"


def drawn_benches(config):
    """Benches that list a cell the configuration simulates from its layout."""
    data = tomllib.loads(config.read_text())
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return {bench["name"] for bench in data.get("bench", []) if drawn & set(bench.get("cell", []))}


def rows_of(config):
    """Row name -> (limit text, bound, sense, unit, bench), in the configuration's order."""
    data = tomllib.loads(config.read_text())
    specs = []
    if "include" in data:
        specs += tomllib.loads(Path(data["include"]).read_text()).get("spec", [])
    specs += data.get("spec", [])
    rows = {}
    for spec in specs:
        unit = spec.get("unit", "")
        if "max" in spec:
            rows[spec["name"]] = (f"at most {spec['max']:g} {unit}".strip(), spec["max"], "max", unit,
                                  spec["figure"].split(".")[0])
        elif "min" in spec:
            rows[spec["name"]] = (f"at least {spec['min']:g} {unit}".strip(), spec["min"], "min", unit,
                                  spec["figure"].split(".")[0])
        else:
            raise SystemExit(f"row {spec['name']} has neither min nor max")
    return rows


def corner_and_case(where):
    """'slow vdd=1.1 voc=0.2' -> ('slow', 'vdd=1.1 voc=0.2')."""
    head, _, rest = where.partition(" ")
    corner = head.rstrip(",")
    if corner not in CORNERS:
        raise SystemExit(f"unknown corner in '{where}'")
    return corner, rest.strip().lstrip(", ")


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    values = Path(argv[1])
    config = Path(argv[2] if len(argv) == 3 else "signoff/reuboost.toml")
    rows = rows_of(config)
    drawn = drawn_benches(config)
    found = {name: {corner: [] for corner in CORNERS} for name in rows}
    netlists = {name: set() for name in rows}
    with open(values, newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] not in rows:
                raise SystemExit(f"row {line['row']} of {values} is not in {config}")
            if "sample" in line["where"] and "samples" not in line["where"]:
                continue
            corner, case = corner_and_case(line["where"])
            found[line["row"]][corner].append((case, float(line["value"])))
            netlists[line["row"]].add(line["netlist"])
    print("| row | limit | tt | slow | fast | from | state |")
    print("|---|---|---|---|---|---|---|")
    for name, (limit, bound, sense, unit, bench) in rows.items():
        cells, every = [], []
        for corner in CORNERS:
            parts = []
            for case, value in found[name][corner]:
                every.append(value)
                parts.append(f"{value:.4g}" + (f" ({case})" if case else ""))
            cells.append("; ".join(parts))
        if not every:
            state = "not measured"
        elif all((value <= bound) if sense == "max" else (value >= bound) for value in every):
            state = "met"
        else:
            state = "unmet"
        labels = {DRAWN if bench in drawn and label == "schematic" else label for label in netlists[name]}
        source = ", ".join(sorted(labels)) or "-"
        print(f"| {name} | {limit} | {cells[0]} | {cells[1]} | {cells[2]} | {source} | {state} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
