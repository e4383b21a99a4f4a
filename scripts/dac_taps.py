#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_taps.py  Segment values of the tapered trim string
# ----------------------------------------------------------------------------
"""Print the easmix_dac string segments as res_high_po_2p85 pieces.

Every segment is made of pieces of one width and of lengths close to
PIECE_LENGTH, in series or in parallel, so that the share of head resistance
is nearly the same in every segment and the tap ratios track across corners.
"""

import math

BETA_MID = 0.3056          # Vd / VDD at code 8
EXPONENT = 0.63            # gain exponent in Vd
STEP_UP_DB = 0.293         # codes 9 to 15
STEP_DOWN_DB = 0.27        # codes 0 to 7

STRING_OHMS = 5000.0       # VDD to VSS at tt, 27 C, foot switch included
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
    if code >= 8:
        gain_db = STEP_UP_DB * (code - 8)
    else:
        gain_db = -STEP_DOWN_DB * (8 - code)
    return BETA_MID * 10 ** (gain_db / (20 * EXPONENT))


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


def main():
    betas, values = segments()
    print("* code  beta     VREF/VDD")
    for code, value in enumerate(betas):
        print(f"*  {code:2d}   {value:.4f}   {1 - value:.4f}")
    print()
    for name, upper, lower, ohms in values:
        series, parallel, length = realise(ohms)
        actual = piece_ohms(length) * series / parallel
        print(f"* {name:7s} {ohms:8.1f} ohm  {series} series x {parallel} parallel,"
              f" l={length:.2f}  ({actual:.1f} ohm, head share"
              f" {HEAD_OHMS / piece_ohms(length):.2f})")
        for index in range(series):
            top = upper if index == 0 else f"{name}_{index}"
            bottom = lower if index == series - 1 else f"{name}_{index + 1}"
            for branch in range(parallel):
                suffix = f"{index}" if parallel == 1 else f"{branch}"
                print(f"xr{name}_{suffix} {top} {bottom} VSS"
                      f" sky130_fd_pr__res_high_po_2p85 l={length:.2f}")


if __name__ == "__main__":
    main()
