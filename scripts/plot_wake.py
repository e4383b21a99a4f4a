#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_wake.py  EN and IF common mode from wake runs
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import plot_style
from plot_style import MeasureError
from easmix import measure, post

ZOOM = 40e-3                        # V either side of final in the lower panel
WAKE_BAND = post.WAKE_BAND


def read_wake(folder):
    """Time, EN, common mode, EN crossing, final value and wake time of one run.

    The wake time is measured exactly as the wake bench does it, from EN
    crossing half the supply until the common mode stays within 10 mV.
    """
    figures = post.wake_figures(folder)
    time, (enable, common_mode) = measure.read_real(os.path.join(folder, "wake.dat"), 2)
    supply = post.read_scalar(os.path.join(folder, "vdd.dat"))
    start = measure.first_crossing(time, enable, supply / 2, rising=True)
    return {
        "time": time,
        "enable": enable,
        "common_mode": common_mode,
        "start": start,
        "final": figures["final_cm_v"],
        "wake": figures["wake_us"] * 1e-6,
    }


def plot(folders, png):
    runs = [plot_style.describe(folder) for folder in folders]
    figure, (enable_axes, full_axes, zoom_axes) = plot_style.new_figure(3, heights=[0.6, 1.2, 1.2])
    for index, (folder, run) in enumerate(zip(folders, runs)):
        wave = read_wake(folder)
        colour = f"C{index}"
        time_us = wave["time"] * 1e6
        settled_us = (wave["start"] + wave["wake"]) * 1e6
        label = f"{plot_style.run_label(run)}, wake {wave['wake'] * 1e6:.2f} us"

        enable_axes.plot(time_us, wave["enable"], color=colour)
        full_axes.plot(time_us, wave["common_mode"], color=colour)
        full_axes.axhline(wave["final"], color=colour, linewidth=0.6, linestyle="--")
        zoom_axes.plot(time_us, (wave["common_mode"] - wave["final"]) * 1e3, color=colour, label=label)
        for axes in (enable_axes, full_axes, zoom_axes):
            axes.axvline(settled_us, color=colour, linewidth=0.8, linestyle="--")

        # wake time from the EN edge to the last exit from the band
        level = -20 - 6 * index
        zoom_axes.annotate("", (wave["start"] * 1e6, level), xytext=(settled_us, level),
                           arrowprops={"arrowstyle": "<->", "color": colour, "linewidth": 0.8})
        print(f"{plot_style.run_label(run)}: wake_us = {wave['wake'] * 1e6:.4g}, "
              f"final_cm_v = {wave['final']:.4g}")

    enable_axes.set_ylabel("EN (V)", fontsize=9)
    enable_axes.set_ylim(-0.2, 2.2)
    full_axes.set_ylabel("IF CM (V)", fontsize=9)
    full_axes.text(0.01, 0.06, "final value dashed", transform=full_axes.transAxes, fontsize=7)

    zoom_axes.axhspan(-WAKE_BAND * 1e3, WAKE_BAND * 1e3, color="0.9", zorder=0)
    zoom_axes.text(time_us[0], WAKE_BAND * 1e3, " 10 mV band", fontsize=7, va="bottom")
    zoom_axes.set_ylim(-ZOOM * 1e3, ZOOM * 1e3)
    zoom_axes.set_ylabel("CM - final (mV)", fontsize=9)
    zoom_axes.set_xlabel("time (us)", fontsize=9)
    zoom_axes.set_xlim(time_us[0], time_us[-1])
    zoom_axes.legend(fontsize=7, loc="upper right", borderaxespad=0.3)

    core = {run["core"] for run in runs}
    if len(core) > 1:
        raise MeasureError("runs differ in core view")
    plot_style.save(figure, png, f"wake bench, {' and '.join(plot_style.run_label(run) for run in runs)}, "
                    f"{core.pop()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw EN and the IF common mode of wake runs")
    parser.add_argument("runs", nargs="+", help="run folders holding wake.dat, final.dat, vdd.dat and run.sp")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    return plot_style.run_main("plot_wake.py", lambda: plot(args.runs, args.png))


if __name__ == "__main__":
    sys.exit(main())
