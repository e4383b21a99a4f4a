#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_sweep.py  Gain against trim code from recorded sweeps
# ----------------------------------------------------------------------------
"""Draw doc/gain_vs_code.png from runs/trim_sweep_*.txt (make trim-sweep)."""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW = re.compile(r"^(\S+)\s+code\s+(\d+)\s+gain\s+([-0-9.]+) dB")


def read(path):
    corner, codes, gains = None, [], []
    for line in open(path):
        match = ROW.match(line)
        if match:
            corner = match.group(1)
            codes.append(int(match.group(2)))
            gains.append(float(match.group(3)))
    if len(codes) != 16:
        raise ValueError(f"{path}: {len(codes)} codes, expected 16")
    return corner, codes, gains


def main(argv):
    paths = sorted(glob.glob(os.path.join("runs", "trim_sweep_*.txt")))
    if not paths:
        print("plot_sweep.py: no runs/trim_sweep_*.txt", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for path in paths:
        corner, codes, gains = read(path)
        axes.plot(codes, gains, marker="o", markersize=3, label=corner)
    axes.axhspan(10, 12, color="0.92", zorder=0)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Gain against code, 1.8 V, 27 C, drawn core extracted (make trim-sweep)", fontsize=9)
    axes.set_xticks(range(0, 16, 2))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1] if len(argv) > 1 else os.path.join("doc", "gain_vs_code.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
