#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# icp_table_flat.py    flat copy of the pump code table for Icarus
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ENTRY = re.compile(r"4'd(\d+)")
TABLE = re.compile(r"ICP_TABLE\s*\[\s*16\s*\]\s*=\s*'\{([^}]*)\}", re.S)


def codes(text):
    """The 16 codes of ICP_TABLE, band 0 first."""
    match = TABLE.search(text)
    if not match:
        raise ValueError("no ICP_TABLE [16] = '{...} in the table")
    body = re.sub(r"//[^\n]*", "", match.group(1))
    entries = [entry.strip() for entry in body.split(",")]
    values = []
    for entry in entries:
        found = ENTRY.fullmatch(entry)
        if not found or int(found.group(1)) > 15:
            raise ValueError(f"entry {entry!r} is not a 4-bit decimal code")
        values.append(int(found.group(1)))
    if len(values) != 16:
        raise ValueError(f"{len(values)} entries, 16 expected")
    return values


def flat(values):
    """One 64-bit localparam, band 0 in bits 3:0."""
    fields = ", ".join(f"4'd{value}" for value in reversed(values))
    return ("// Written by benches/reset/icp_table_flat.py from icp_table.svh.\n"
            f"localparam logic [63:0] ICP_TABLE_FLAT = {{{fields}}};\n")


def main(argv):
    if len(argv) != 3:
        print("usage: icp_table_flat.py icp_table.svh output.svh", file=sys.stderr)
        return 2
    try:
        values = codes(Path(argv[1]).read_text())
    except (OSError, ValueError) as error:
        print(f"icp_table_flat.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    output = Path(argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(flat(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
