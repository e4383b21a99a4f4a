#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_loop.py  Common-mode loop gain and phase from a loop run
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

import plot_style
from plot_style import MeasureError
from easmix import measure


def read_loop(folder):
    """Frequency, loop gain, unwrapped phase and margin from loop.dat."""
    frequency, (v_return, v_forward, i_probe) = measure.read_complex(
        os.path.join(folder, "loop.dat"), 3)
    loop_gain = measure.tian_loop_gain(v_return, v_forward, i_probe)
    margin = measure.phase_margin(frequency, loop_gain)
    if margin["ugf_hz"] <= 0:
        raise MeasureError(f"{folder}: loop gain never reaches unity")

    # the same unwrapping and offset as the margin, so the plot reads it off
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * round(phase[0] / 360.0)
    return frequency, loop_gain, phase, margin


def plot(folder, png):
    frequency, loop_gain, phase, margin = read_loop(folder)
    run = plot_style.describe(folder)
    ugf = margin["ugf_hz"]
    crossing = margin["pm_deg"] - 180.0

    figure, (gain_axes, phase_axes) = plot_style.new_figure(2)
    gain_axes.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), color="C0")
    gain_axes.axhline(0, color="0.3", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)", fontsize=9)

    phase_axes.semilogx(frequency, phase, color="C1")
    phase_axes.axhline(-180, color="0.3", linewidth=0.8)
    phase_axes.set_ylabel("phase (deg)", fontsize=9)
    phase_axes.set_xlabel("frequency (Hz)", fontsize=9)
    phase_axes.set_xlim(frequency[0], frequency[-1])
    phase_axes.set_ylim(min(-200, phase.min() - 10), max(20, phase.max() + 10))
    phase_axes.set_yticks(range(-360, 1, 90))

    for axes in (gain_axes, phase_axes):
        axes.axvline(ugf, color="C3", linewidth=0.8, linestyle="--")
    gain_axes.annotate(f"unity gain {ugf / 1e6:.2f} MHz", (ugf, 0), xytext=(6, 8),
                       textcoords="offset points", fontsize=8, color="C3")
    phase_axes.annotate("", (ugf, crossing), xytext=(ugf, -180),
                        arrowprops={"arrowstyle": "<->", "color": "C3", "linewidth": 0.8})
    phase_axes.annotate(f"margin {margin['pm_deg']:.1f} deg", (ugf, (crossing - 180) / 2),
                        xytext=(6, 0), textcoords="offset points", fontsize=8, color="C3",
                        va="center")

    plot_style.save(figure, png, f"loop bench, {plot_style.run_label(run)}, {run['core']}")
    print(f"ugf_mhz = {ugf / 1e6:.4g}")
    print(f"pm_deg = {margin['pm_deg']:.4g}")
    print(f"dc_gain_db = {margin['dc_gain_db']:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the loop gain of one loop bench run")
    parser.add_argument("run", help="run folder holding loop.dat, run.sp and cells.spice")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    return plot_style.run_main("plot_loop.py", lambda: plot(args.run, args.png))


if __name__ == "__main__":
    sys.exit(main())
