#!/usr/bin/env python3
"""Copy one ASAP7 standard cell, with its extracted parasitic subcircuits, into a run folder.

Usage: extract_kit_cell.py CELL OUTPUT [NETLIST]

The kit netlist names its transistors M... with W=, which the OSDI BSIM-CMG
model does not take, so each one is renamed N..., W= is dropped and the
project's junction geometry is added from nfin. Extraction comments ($X=...)
are removed. The copy goes to OUTPUT and never into the project tree.
"""

import os
import re
import sys

KIT_NETLIST = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "netlist", "asap7sc7p5t_28_R.sp")


def cell_lines(netlist_text, cell):
    lines = netlist_text.splitlines()
    start = None
    for index, line in enumerate(lines):
        if re.match(r"^\*\s*Design:\s*" + re.escape(cell) + r"\s*$", line):
            start = index
            break
    if start is None:
        raise SystemExit(f"extract_kit_cell: cell {cell} not found")
    in_top = False
    for index in range(start, len(lines)):
        if re.match(r"^\.subckt\s+" + re.escape(cell) + r"\s", lines[index], re.IGNORECASE):
            in_top = True
        if in_top and re.match(r"^\.ends", lines[index], re.IGNORECASE):
            return lines[start:index + 1]
    raise SystemExit(f"extract_kit_cell: end of cell {cell} not found")


def convert(line):
    line = re.sub(r"\s*\$.*$", "", line)
    if re.match(r"^M\S*\s", line):
        fields = line.split()
        nfin = None
        kept = []
        for field in fields[6:]:
            key = field.split("=")[0].lower()
            if key == "w":
                continue
            if key == "nfin":
                nfin = field.split("=")[1]
            kept.append(field.lower() if key == "l" else field)
        if nfin is None:
            raise SystemExit(f"extract_kit_cell: no nfin in {line}")
        junction = (f"asej={{junction_area({nfin})}} adej={{junction_area({nfin})}} "
                    f"psej={{junction_perimeter({nfin})}} pdej={{junction_perimeter({nfin})}}")
        return " ".join(["N" + fields[0]] + fields[1:6] + kept + [junction])
    return line


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    cell, output = sys.argv[1], sys.argv[2]
    netlist = sys.argv[3] if len(sys.argv) == 4 else KIT_NETLIST
    with open(netlist) as handle:
        text = handle.read()
    converted = [convert(line) for line in cell_lines(text, cell)]
    converted = [line for line in converted if line.strip() not in ("", "+")]
    with open(output, "w") as handle:
        handle.write(f"* {cell} from the ASAP7 kit, converted for BSIM-CMG through OSDI\n")
        handle.write("\n".join(converted) + "\n")
    devices = sum(1 for line in converted if line.startswith("N"))
    print(f"extract_kit_cell: {cell} with {devices} transistors written to {output}")


if __name__ == "__main__":
    main()
