#!/usr/bin/env python3
"""Datasheet results table

Generates the results tables of doc/datasheet.md from the values.csv that a signoff run
of signoff/mikshape.toml leaves (build/signoff/mikshape/spec/values.csv by default) and
the rows of signoff/mikshape.limits.toml and signoff/mikshape.toml. It prints Markdown,
which is pasted into the datasheet.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
ONE_RUN = ("logic", "flow")

# Where each bench's figure comes from
EXTRACTED = "schematic blocks, extracted array"
SOURCE = {
    "amp_dc": EXTRACTED, "amp_loop": EXTRACTED, "amp_settle": EXTRACTED, "amp_offset": EXTRACTED,
    "noise": EXTRACTED, "aperture": f"{EXTRACTED}, in the package", "decision": f"{EXTRACTED}, in the package",
    "conversions": "transistors in the package, extracted array, co-simulated logic",
    "dc_codes": "transistors in the package, extracted array, co-simulated logic",
    "comparator_offset": "schematic", "bias_startup": "schematic", "sample_boost": "schematic",
    "model": "model, from block runs on schematic blocks with the extracted array",
    "logic": "RTL in Icarus against the model", "flow": "routed logic (OpenROAD, sky130hd)",
}


def rows():
    """Spec rows of the locked limits first, then the project's own."""
    locked = tomllib.loads((ROOT / "signoff" / "mikshape.limits.toml").read_text())["spec"]
    project = tomllib.loads((ROOT / "signoff" / "mikshape.toml").read_text()).get("spec", [])
    return locked, project


def values(path):
    table = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            table[(record["row"], corner)] = (float(record["value"]), record["where"])
    if not table:
        raise SystemExit(f"datasheet_table: {path} holds no values")
    return table


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def margin(row, value):
    if "min" in row and "max" in row:
        return min(value - row["min"], row["max"] - value)
    if "min" in row:
        return value - row["min"]
    return row["max"] - value


def worst_margin(row, measured):
    """Least margin over the corners, negative where the limit is missed."""
    if not measured:
        raise ValueError(f"{row['name']} has no value")
    return min(margin(row, value) for value in measured)


def table(spec_rows, found):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Source |", "|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        cells = []
        measured = []
        for corner in CORNERS:
            entry = found.get((row["name"], corner))
            if entry is None:
                cells.append("")
                continue
            value, where = entry
            text = f"{value:.4g}"
            if "sample" in where:
                text += " (sigma of 30 samples)"
            if row["figure"].split(".")[0] in ONE_RUN:
                text += " (one run, no corner)"
            cells.append(text)
            measured.append(value)
        if not measured:
            worst = "not measured"
        else:
            least = worst_margin(row, measured)
            worst = f"{least:.4g}" + (", not met" if least < 0 else "")
        if row.get("stretch"):
            worst += " (stretch)"
        bench = row["figure"].split(".")[0]
        lines.append(f"| {row['name']} | {limit_text(row)} | {' | '.join(cells)} | {worst} | {SOURCE.get(bench, bench)} |")
    return "\n".join(lines)


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "mikshape" / "spec" / "values.csv"
    found = values(path)
    locked, project = rows()
    print("Rows of the specification\n")
    print(table(locked, found))
    print("\nRows of the project\n")
    print(table(project, found))


if __name__ == "__main__":
    main()
