#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_sweep.py  Gain against trim code from recorded sweeps
# ----------------------------------------------------------------------------

import argparse
import re
import sys

import plot_style
from plot_style import MeasureError

ROW = re.compile(r"^(\S+)\s+code\s+(\d+)\s+gain\s+([-0-9.]+) dB")
WINDOW = (10.0, 12.0)               # dB, gain after the trim search
MID_CODE = 8


def read_sweep(path):
    """Corner, codes and gains (dB) of one runs/trim_sweep_*.txt record."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    corners, codes, gains = set(), [], []
    for line in lines:
        match = ROW.match(line)
        if match:
            corners.add(match.group(1))
            codes.append(int(match.group(2)))
            try:
                gains.append(float(match.group(3)))
            except ValueError as error:
                raise MeasureError(f"{path}: {line.strip()}: {error}") from error
    if codes != list(range(16)):
        raise MeasureError(f"{path}: codes {codes}, expected 0 to 15 in order")
    if len(corners) != 1:
        raise MeasureError(f"{path}: rows from {len(corners)} corners, expected one")
    return corners.pop(), codes, gains


def plot(paths, png):
    figure, axes = plot_style.new_figure()
    for path in paths:
        corner, codes, gains = read_sweep(path)
        axes.plot(codes, gains, marker="o", markersize=3, label=corner)
        print(f"{corner}: code {MID_CODE} gain = {gains[MID_CODE]:.3f} dB")

    axes.axhspan(*WINDOW, color="0.9", zorder=0)
    axes.text(0.2, WINDOW[1], "10 to 12 dB", fontsize=7, va="bottom")
    axes.axvline(MID_CODE, color="0.3", linewidth=0.8, linestyle="--")
    axes.text(MID_CODE, axes.get_ylim()[0], f" code {MID_CODE}", fontsize=7, va="bottom")
    axes.set_xlabel("TRIM code", fontsize=9)
    axes.set_ylabel("conversion gain (dB)", fontsize=9)
    axes.set_xticks(range(16))
    axes.set_xlim(-0.5, 15.5)
    axes.legend(fontsize=8, loc="lower right")
    plot_style.save(figure, png, "gain bench, 1.8 V, 27 C, codes 0 to 15, extracted core (make trim-sweep)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw gain against code from recorded trim sweeps")
    parser.add_argument("sweeps", nargs="+", help="runs/trim_sweep_*.txt records")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    return plot_style.run_main("plot_sweep.py", lambda: plot(args.sweeps, args.png))


if __name__ == "__main__":
    sys.exit(main())
