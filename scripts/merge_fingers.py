#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extracted block merged
# ----------------------------------------------------------------------------
"""Merge the parallel fingers of a Magic-extracted netlist into one device.

Magic writes one MOS device a finger, which makes a macro bench about nine
times slower than the schematic (one gain run at tt took 335 s with the loop
blocks split into fingers, against 37 s). Fingers of one model with the same
gate, bulk, length and finger width, whose drain and source join the same
two nets, become one device with nf set to their count and w, ad, as, pd and
ps summed, as the schematic writes them. Every capacitor, resistor and other
line is kept as extracted. Dummies with all four terminals on one net are
dropped, as LVS drops them. A merged device that matches exactly one
schematic device in model, gate, bulk and drain-source nets takes that
device's name, so that benches and noise reports name it as the schematic
does.

Usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice
"""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "xX" or not MOS.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise MergeError(f"unparsed field {field!r} in: {line}")
        number = NUMBER.match(value)
        if not number:
            raise MergeError(f"value {value!r} is not a number in: {line}")
        scale = SCALE[number.group(2).lower()] if number.group(2) else 1.0
        parameters[key.lower()] = float(number.group(1)) * scale
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line}")
    parameters.setdefault("nf", 1.0)
    for key in SIZES[1:]:
        parameters.setdefault(key, 0.0)
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def finger_key(device):
    _, drain, gate, source, bulk, model, parameters = device
    finger_w = round(parameters["w"] / parameters["nf"], 6)
    return model, gate, bulk, frozenset((drain, source)), round(parameters["l"], 6), finger_w


def net_key(device):
    _, drain, gate, source, bulk, model, _ = device
    return model, gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower()))


def schematic_names(text):
    """Schematic MOS names by model, gate, bulk and drain-source nets."""
    names = {}
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is not None:
            names.setdefault(net_key(device), []).append(device[0])
    if not names:
        raise MergeError("no MOS device in the schematic")
    return names


def merge(text, names=None):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the extracted netlist")

    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            continue
        if len({net.lower() for net in device[1:5]}) == 1:
            continue
        key = finger_key(device)
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append(device)

    claims = {}
    for _, key in order:
        for name in (names or {}).get(net_key(groups[key][0]), []):
            claims.setdefault(name, []).append(key)

    merged = {}
    for index, key in order:
        first = groups[key][0]
        name, drain, gate, source, bulk, model, _ = first
        matches = (names or {}).get(net_key(first), [])
        if len(matches) == 1 and len(claims[matches[0]]) == 1:
            name = matches[0]
        total = {key: 0.0 for key in ("nf",) + SIZES}
        for device in groups[key]:
            parameters = dict(device[6])
            if device[1] != drain:
                parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
                parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
            for size in total:
                total[size] += parameters[size]
        merged[index] = (f"{name} {drain} {gate} {source} {bulk} {model} "
                         f"w={total['w']:.6g} l={first[6]['l']:.6g} nf={int(round(total['nf']))} "
                         f"ad={total['ad']:.6g} as={total['as']:.6g} "
                         f"pd={total['pd']:.6g} ps={total['ps']:.6g}")

    out = []
    for index, line in enumerate(lines):
        if index in merged:
            out.append(merged[index])
        elif parse_mos(line) is None:
            out.append(line)
    return "\n".join(out) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    with open(argv[2]) as handle:
        names = schematic_names(handle.read())
    with open(argv[1]) as handle:
        text, fingers, devices = merge(handle.read(), names)
    with open(argv[3], "w") as handle:
        handle.write(f"* {argv[3]}, written by scripts/merge_fingers.py from {argv[1]}\n")
        handle.write(text)
    print(f"{argv[1]}: {fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
