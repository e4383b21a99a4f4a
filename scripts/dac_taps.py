#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_taps.py  Segment values of the tapered trim string
# ----------------------------------------------------------------------------
"""Type out the easmix_dac string segments as res_high_po_2p85 pieces.

Every segment is made of pieces of one width and of lengths close to
PIECE_LENGTH, in series or in parallel, so that the share of head resistance
is nearly the same in every segment and the tap ratios track across corners.

The taps follow the gain curve of the whole mixer on transistors. GAIN_CURVE
holds (Vd/VDD, gain) from gain bench runs at tt, 1.8 V, 27 C at all codes of
earlier strings. It is interpolated in log(Vd) and inverted for the wanted
gain at each code, so a new sweep refines it.

With --write FILE the lines between the string markers of FILE are replaced.
"""

import math
import sys

import numpy as np

BETA_MID = 0.3056          # Vd / VDD at code 8
STEP_UP_DB = 0.292         # codes 9 to 15
STEP_DOWN_DB = 0.269       # codes 0 to 7

# gain bench, tt, 1.8 V, 27 C, schematic, all codes of the fifth and the
# sixth string, both with VB_RF and VB_LO 50 mV lower, merged
GAIN_CURVE = [
    (0.2145, 8.728), (0.2150, 8.741), (0.2238, 8.996), (0.2243, 9.009),
    (0.2338, 9.268), (0.2343, 9.278), (0.2442, 9.539), (0.2446, 9.546),
    (0.2552, 9.811), (0.2555, 9.814), (0.2668, 10.082), (0.2670, 10.083),
    (0.2789, 10.351), (0.2920, 10.622), (0.3056, 10.890), (0.3213, 11.186),
    (0.3383, 11.479), (0.3386, 11.480), (0.3567, 11.773), (0.3571, 11.775),
    (0.3771, 12.070), (0.3774, 12.071), (0.3999, 12.365), (0.4000, 12.370),
    (0.4259, 12.661), (0.4277, 12.684), (0.4611, 12.980), (0.4778, 13.089),
]

BEGIN = "* begin string, typed out by scripts/dac_taps.py"
END = "* end string"

STRING_OHMS = 4000.0       # VDD to VSS at tt, 27 C, foot switch included
FOOT_SWITCH_OHMS = 19.0    # nfet_01v8 w=40 l=0.15, Vgs 1.8 V, tt
PIECE_LENGTH = 2.0         # um, target length of each piece

# res_high_po at tt, 27 C (kit model): head 345.83 ohm.um over (w + 0.155),
# body 325 ohm/sq over l + 0.247 with tc1 0.514e-3 from tnom 30 C.
WIDTH = 2.85
HEAD_OHMS = 345.8312 / (WIDTH - 0.001 + 0.1558)
BODY_OHMS_PER_UM = 325.0 / (WIDTH - 0.001) * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * 9)


def piece_ohms(length):
    return HEAD_OHMS + BODY_OHMS_PER_UM * (length + 0.247)


def piece_length(ohms):
    return (ohms - HEAD_OHMS) / BODY_OHMS_PER_UM - 0.247


def beta(code):
    """Vd/VDD that gives the wanted gain step from code 8 on the measured curve."""
    logs = np.log([point[0] for point in GAIN_CURVE])
    gains = np.array([point[1] for point in GAIN_CURVE])
    if np.any(np.diff(gains) <= 0):
        raise ValueError("GAIN_CURVE must rise with Vd")
    if code >= 8:
        wanted = STEP_UP_DB * (code - 8)
    else:
        wanted = -STEP_DOWN_DB * (8 - code)
    wanted += np.interp(math.log(BETA_MID), logs, gains)
    if not gains[0] <= wanted <= gains[-1]:
        raise ValueError(f"code {code}: {wanted:.3f} dB is outside the measured curve")
    return math.exp(np.interp(wanted, gains, logs))


def segments():
    """Segments from VDD down: top, fifteen steps, bottom (less the foot switch)."""
    betas = [beta(code) for code in range(16)]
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
                             f"  sky130_fd_pr__res_high_po_2p85 l={length:.2f}")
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
