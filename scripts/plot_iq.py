#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_iq.py  I and Q IF outputs over one IF cycle
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

import plot_style
from plot_style import MeasureError
from easmix import measure, post


def read_iq(folder):
    """Both IF differentials inside the gain window, their 30 MHz tones and figures."""
    figures = post.gain_iq_figures(folder)
    time, (if_i, if_q, rf_diff) = measure.read_real(os.path.join(folder, "gain_iq.dat"), 3)
    start, stop = post.GAIN_WINDOW
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise MeasureError(f"{folder}: fewer than 100 points inside the gain window")

    tones = {}
    for name, signal in (("i", if_i), ("q", if_q)):
        phasor = measure.tone_phasor(time, signal, post.F_IF, start, stop)
        tones[name] = np.real(phasor * np.exp(2j * math.pi * post.F_IF * time[inside]))
    return {
        "time": time[inside] - start,
        "i": if_i[inside],
        "q": if_q[inside],
        "tone_i": tones["i"],
        "tone_q": tones["q"],
        "figures": figures,
    }


def plot(folder, png):
    wave = read_iq(folder)
    run = plot_style.describe(folder)
    figures = wave["figures"]
    time_ns = wave["time"] * 1e9

    figure, axes = plot_style.new_figure()
    axes.plot(time_ns, wave["i"] * 1e3, color="C0", linewidth=0.6, antialiased=False,
              label=f"IFIP - IFIN, {figures['gain_i_db']:.2f} dB")
    axes.plot(time_ns, wave["q"] * 1e3, color="C1", linewidth=0.6, antialiased=False,
              label=f"IFQP - IFQN, {figures['gain_q_db']:.2f} dB")
    axes.plot(time_ns, wave["tone_i"] * 1e3, color="navy", linewidth=1.4, linestyle="--")
    axes.plot(time_ns, wave["tone_q"] * 1e3, color="saddlebrown", linewidth=1.4, linestyle="--")
    axes.axhline(0, color="0.3", linewidth=0.8)

    lead = 90.0 + figures["phase_error_signed_deg"]
    axes.text(0.01, 0.03, f"30 MHz tones dashed, Q leads I by {lead:.2f} deg, "
              f"image rejection {figures['image_rejection_db']:.1f} dB",
              transform=axes.transAxes, fontsize=7)
    axes.set_xlabel(f"time from {post.GAIN_WINDOW[0] * 1e9:g} ns (ns)", fontsize=9)
    axes.set_ylabel("IF differential (mV)", fontsize=9)
    axes.set_xlim(time_ns[0], time_ns[-1])
    axes.legend(fontsize=7, loc="upper right", borderaxespad=0.3)

    plot_style.save(figure, png, f"I/Q gain bench, {plot_style.run_label(run)}, {run['core']}")
    for name in ("gain_i_db", "gain_q_db", "phase_error_signed_deg", "image_rejection_db"):
        print(f"{name} = {figures[name]:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the I and Q IF outputs of one gain_iq run")
    parser.add_argument("run", help="run folder holding gain_iq.dat, run.sp and cells.spice")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    return plot_style.run_main("plot_iq.py", lambda: plot(args.run, args.png))


if __name__ == "__main__":
    sys.exit(main())
