#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_taps.py  Segment values of the tapered trim string
# ----------------------------------------------------------------------------
"""Type out the easmix_dac string segments as res_high_po_5p73 pieces.

Every segment is made of pieces of one width and of lengths close to
PIECE_LENGTH, in series or in parallel, so that the share of head resistance
is nearly the same in every segment and the tap ratios track across corners.

The taps follow the gain curve of the whole mixer on transistors, read from
the 16-code sweeps in runs/ (make trim-sweep) at tt, ss_cold and ff_hot, all
at 1.8 V and 27 C. A record without a beta column was measured on the string
now in the netlist, so its ratios are taken from there. Each corner's curve is
interpolated in log(Vd). Each tap is placed one step out from code 8 where
the steepest corner moves by exactly the wanted step, so no corner exceeds
it, and a new sweep refines the taps.

With --write FILE the lines between the string markers of FILE are replaced.
"""

import math
import os
import re
import sys

import numpy as np

BETA_MID = 0.3056          # Vd / VDD at code 8
STEP_UP_DB = 0.290         # codes 9 to 15, steepest corner
STEP_DOWN_DB = 0.275       # codes 0 to 7, steepest corner

BEGIN = "* begin string, typed out by scripts/dac_taps.py"
END = "* end string"

STRING_OHMS = 4000.0       # VDD to VSS at tt, 27 C, foot switch included
FOOT_SWITCH_OHMS = 19.0    # nfet_01v8 w=40 l=0.15, Vgs 1.8 V, tt
PIECE_LENGTH = 6.0         # um, target length of each piece

# res_high_po at tt, 27 C (kit model): head 345.83 ohm.um over (w + 0.155),
# body 325 ohm/sq over l + 0.247 with tc1 0.514e-3 from tnom 30 C.
# Mismatch is 6.3% over sqrt(w) on the head and 2.06% over sqrt(w l) on the
# body, so wide pieces with a small head share match best.
DEVICE = "sky130_fd_pr__res_high_po_5p73"
WIDTH = 5.73
HEAD_OHMS = 345.8312 / (WIDTH - 0.001 + 0.1558)
BODY_OHMS_PER_UM = 325.0 / (WIDTH - 0.001) * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * 9)


def piece_ohms(length):
    return HEAD_OHMS + BODY_OHMS_PER_UM * (length + 0.247)


def piece_length(ohms):
    return (ohms - HEAD_OHMS) / BODY_OHMS_PER_UM - 0.247


# ----------------------------------------------------------------------------
# Measured gain curves
# ----------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
RECORD = os.path.join(ROOT, "runs", "trim_sweep_{corner}.txt")
NETLIST = os.path.join(ROOT, "spice", "easmix_dac.spice")
RECORD_LINE = re.compile(r"^(\S+)\s+code\s+(\d+)\s+gain\s+([-+0-9.]+) dB(?:\s+beta\s+([0-9.]+))?")
SEGMENT_LINE = re.compile(r"^\* (?:VDD to tap 0|tap (\d+) to (?:\d+|foot)), ([0-9.]+) ohm")
EXTRAPOLATE = 0.08         # largest reach past a measured end, in log(Vd)


def netlist_betas(path=NETLIST):
    """Tap ratios of the string in the netlist, from its segment comments."""
    with open(path) as handle:
        values = [float(match.group(2)) for match in map(SEGMENT_LINE.match, handle) if match]
    if len(values) != 17:
        raise ValueError(f"{path}: found {len(values)} segment values, expected 17")
    total = sum(values) + FOOT_SWITCH_OHMS
    return [sum(values[:code + 1]) / total for code in range(16)]


def read_record(path, fallback):
    """(Vd/VDD, gain) of every code in a sweep record."""
    points = {}
    with open(path) as handle:
        for match in map(RECORD_LINE.match, handle):
            if match:
                code = int(match.group(2))
                ratio = float(match.group(4)) if match.group(4) else fallback()[code]
                points[code] = (ratio, float(match.group(3)))
    if sorted(points) != list(range(16)):
        raise ValueError(f"{path}: the record does not hold all 16 codes")
    return [points[code] for code in range(16)]


def curves():
    """Measured points of each corner, sorted by Vd/VDD."""
    cache = []

    def fallback():
        if not cache:
            cache.append(netlist_betas())
        return cache[0]

    measured = {}
    for corner in CORNERS:
        points = sorted(read_record(RECORD.format(corner=corner), fallback))
        gains = [gain for _, gain in points]
        if any(later <= earlier for earlier, later in zip(gains, gains[1:])):
            raise ValueError(f"{corner}: the gain must rise with Vd")
        measured[corner] = points
    return measured


def gain_at(points, ratio):
    """Gain at Vd/VDD, linear in log(Vd), extended a little past the ends."""
    logs = np.log([point[0] for point in points])
    gains = np.array([point[1] for point in points])
    where = math.log(ratio)
    if where < logs[0] - EXTRAPOLATE or where > logs[-1] + EXTRAPOLATE:
        raise ValueError(f"Vd/VDD {ratio:.4f} is too far outside the measured curve")
    if where > logs[-1]:
        return gains[-1] + (where - logs[-1]) * (gains[-1] - gains[-2]) / (logs[-1] - logs[-2])
    if where < logs[0]:
        return gains[0] + (where - logs[0]) * (gains[1] - gains[0]) / (logs[1] - logs[0])
    return float(np.interp(where, logs, gains))


def steepest_step(measured, lower, upper):
    """Largest gain step over the corners between two values of Vd/VDD."""
    return max(gain_at(points, upper) - gain_at(points, lower) for points in measured.values())


def next_tap(measured, ratio, step, rising):
    """Vd/VDD one code away at which the steepest corner moves by step."""
    low, high = (ratio, ratio * 1.08) if rising else (ratio / 1.08, ratio)
    for _ in range(60):
        middle = math.sqrt(low * high)
        moved = steepest_step(measured, ratio, middle) if rising else steepest_step(measured, middle, ratio)
        if (moved < step) == rising:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def taps(measured):
    """Vd/VDD of every code, out from code 8 one step at a time."""
    betas = {8: BETA_MID}
    for code in range(9, 16):
        betas[code] = next_tap(measured, betas[code - 1], STEP_UP_DB, rising=True)
    for code in range(7, -1, -1):
        betas[code] = next_tap(measured, betas[code + 1], STEP_DOWN_DB, rising=False)
    return [betas[code] for code in range(16)]


def segments():
    """Segments from VDD down: top, fifteen steps, bottom (less the foot switch)."""
    betas = taps(curves())
    values = [("top", "VDD", "tap0", STRING_OHMS * betas[0])]
    for code in range(15):
        values.append((f"step{code}", f"tap{code}", f"tap{code + 1}",
                       STRING_OHMS * (betas[code + 1] - betas[code])))
    values.append(("bottom", "tap15", "foot",
                   STRING_OHMS * (1 - betas[15]) - FOOT_SWITCH_OHMS))
    return betas, values


def realise(ohms):
    """Return (series, parallel, length) for a segment of the given value."""
    unit = piece_ohms(PIECE_LENGTH)
    if ohms >= unit:
        series, parallel = max(1, round(ohms / unit)), 1
    else:
        series, parallel = 1, max(1, round(unit / ohms))
    length = round(piece_length(ohms * parallel / series), 2)
    return series, parallel, length


def string_lines():
    betas, values = segments()
    lines = [BEGIN]
    labels = {"top": "VDD to tap 0", "bottom": "tap 15 to foot"}
    for name, upper, lower, ohms in values:
        series, parallel, length = realise(ohms)
        label = labels.get(name) or f"tap {name[4:]} to {int(name[4:]) + 1}"
        lines.append(f"* {label}, {ohms:.1f} ohm")
        for index in range(series):
            top = upper if index == 0 else f"{name}_{index}"
            bottom = lower if index == series - 1 else f"{name}_{index + 1}"
            for branch in range(parallel):
                suffix = f"{index}" if parallel == 1 else f"{branch}"
                lines.append(f"{'xr' + name + '_' + suffix:<11} {top:<9} {bottom:<9} VSS"
                             f"  {DEVICE} l={length:.2f}")
    lines.append(END)
    return betas, lines


def main(argv):
    betas, lines = string_lines()
    for code, value in enumerate(betas):
        print(f"code {code:2d}  beta {value:.4f}  VREF/VDD {1 - value:.4f}")
    if len(argv) == 3 and argv[1] == "--write":
        with open(argv[2]) as handle:
            text = handle.read().split("\n")
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            print(f"dac_taps.py: {argv[2]} needs one pair of string markers", file=sys.stderr)
            return 1
        first, last = text.index(BEGIN), text.index(END)
        with open(argv[2], "w") as handle:
            handle.write("\n".join(text[:first] + lines + text[last + 1:]))
    elif len(argv) != 1:
        print("usage: dac_taps.py [--write easmix_dac.spice]", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
