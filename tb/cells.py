#!/usr/bin/env python3
"""Copy standard-cell subcircuits out of the kit's netlist"""

import sys
from pathlib import Path


def extract(text, names):
    """The .subckt blocks of the named cells, in the order asked, failing on any that is missing."""
    found = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] in names:
            current = fields[1]
            found[current] = []
        if current:
            found[current].append(line)
            if fields and fields[0].lower() == ".ends":
                current = None
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"cells: {' '.join(missing)} not in the kit's netlist")
    unfinished = [name for name in names if found[name][-1].split()[0].lower() != ".ends"]
    if unfinished:
        raise SystemExit(f"cells: {' '.join(unfinished)} has no .ends")
    return "\n".join("\n".join(found[name]) for name in names) + "\n"


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: cells.py KIT_NETLIST OUTPUT CELL...")
    source, target, names = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:]
    if not source.is_file():
        raise SystemExit(f"cells: {source} is missing")
    body = extract(source.read_text(), names)
    target.write_text(f"* {', '.join(names)}, copied from {source} by tb/cells.py\n" + body)
    print(f"cells: wrote {target}")


if __name__ == "__main__":
    main()
