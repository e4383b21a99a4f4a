#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_noise.py  Common-mode output noise, loop closed and tail gate held
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

import plot_style
from plot_style import MeasureError
from easmix import measure

MARK = 10e3                         # Hz, where the noise row is judged


def read_noise(folder):
    """Frequency and the closed and held spectra (V/rtHz) from noise_sweep.dat."""
    path = os.path.join(folder, "noise_sweep.dat")
    frequency, (closed, held) = measure.read_real(path, 2)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    if np.any(closed <= 0) or np.any(held <= 0):
        raise MeasureError(f"{path}: a noise density that is not positive")
    if not frequency[0] <= MARK <= frequency[-1]:
        raise MeasureError(f"{path}: sweep does not hold {MARK:g} Hz")
    return frequency, closed, held


def reduction_db(frequency, closed, held, at=MARK):
    """Held over closed noise in dB, interpolated on log scales."""
    log_f = np.log(frequency)
    ratio = np.interp(math.log(at), log_f, np.log(held)) - np.interp(math.log(at), log_f, np.log(closed))
    return 20.0 * ratio / math.log(10.0)


def plot(folders, png):
    runs = [plot_style.describe(folder) for folder in folders]
    figure, axes = plot_style.new_figure()
    for index, (folder, run) in enumerate(zip(folders, runs)):
        frequency, closed, held = read_noise(folder)
        reduction = reduction_db(frequency, closed, held)
        colour = f"C{index}"
        axes.loglog(frequency, held * 1e9, color=colour, linestyle="--",
                    label=f"code {run['code']}, tail gate held")
        axes.loglog(frequency, closed * 1e9, color=colour,
                    label=f"code {run['code']}, loop closed ({reduction:.1f} dB less at 10 kHz)")
        print(f"code {run['code']}: cm_reduction_10k_db = {reduction:.4g}")

    axes.axvline(MARK, color="0.3", linewidth=0.8, linestyle=":")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("frequency (Hz)", fontsize=9)
    axes.set_ylabel("common-mode noise (nV/rtHz)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")

    conditions = {plot_style.run_label(run, code=False) for run in runs}
    if len(conditions) > 1:
        raise MeasureError("runs differ in corner, supply or temperature: " + "; ".join(sorted(conditions)))
    codes = " and ".join(str(run["code"]) for run in runs)
    plot_style.save(figure, png, f"noise_sweep bench, {conditions.pop()}, "
                    f"code{'s' if len(runs) > 1 else ''} {codes}, {runs[0]['core']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the common-mode noise of noise_sweep runs")
    parser.add_argument("runs", nargs="+", help="run folders holding noise_sweep.dat, run.sp and cells.spice")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    return plot_style.run_main("plot_noise.py", lambda: plot(args.runs, args.png))


if __name__ == "__main__":
    sys.exit(main())
