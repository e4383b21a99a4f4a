#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# device_area.py  Gate, plate and resistor areas of SPICE blocks
# ----------------------------------------------------------------------------
"""Print the device areas of each subcircuit in the given SPICE files.

MOS area is w times l (w is the total width over all fingers), MIM area is
the plate, and a res_high_po resistor's area is its body, the width in its
model name times l. Heads, contacts, guard rings and spacing are not
counted, so the figures are device areas and not a layout's bounding box.
"""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)$")


class AreaError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parameters(fields, line):
    values = {}
    for field in fields:
        if "=" not in field:
            continue
        name, _, value = field.partition("=")
        try:
            values[name.lower()] = float(value)
        except ValueError as error:
            raise AreaError(f"cannot read '{field}' in: {line}") from error
    return values


def block_areas(text):
    """{subcircuit: {"mos": um2, "mim": um2, "res": um2}} of one file."""
    blocks = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = blocks.setdefault(fields[1], {"mos": 0.0, "mim": 0.0, "res": 0.0})
            continue
        if keyword.startswith(".ends"):
            current = None
            continue
        if current is None or not keyword.startswith("x"):
            continue

        model = next((field for field in reversed(fields) if "=" not in field), "")
        values = parameters(fields, line)
        if MOS.match(model) or MIM.match(model):
            if "w" not in values or "l" not in values:
                raise AreaError(f"no w and l in: {line}")
            current["mos" if MOS.match(model) else "mim"] += values["w"] * values["l"]
        elif RESISTOR.match(model):
            if "l" not in values:
                raise AreaError(f"no l in: {line}")
            whole, fraction = RESISTOR.match(model).groups()
            current["res"] += float(f"{whole}.{fraction}") * values["l"]
    return blocks


def main(argv):
    if len(argv) < 2:
        print("usage: device_area.py FILE.spice ...", file=sys.stderr)
        return 2
    print(f"{'block':<18} {'MOS um2':>10} {'MIM um2':>10} {'res um2':>9}")
    for path in argv[1:]:
        try:
            with open(path) as handle:
                blocks = block_areas(handle.read())
        except (OSError, AreaError) as error:
            print(f"device_area.py: {path}: {error}", file=sys.stderr)
            return 1
        if not blocks:
            print(f"device_area.py: {path}: no subcircuit", file=sys.stderr)
            return 1
        for name, area in blocks.items():
            print(f"{name:<18} {area['mos']:>10.1f} {area['mim']:>10.1f} {area['res']:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
