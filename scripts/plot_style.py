# ----------------------------------------------------------------------------
# plot_style.py  Figure size, run titles and errors for doc plots
# ----------------------------------------------------------------------------

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Every plot script finds easmix through this line, so it imports plot_style first.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from easmix.measure import MeasureError  # noqa: E402,F401

SIZE = (6.0, 4.0)                   # inches
DPI = 100
LARGEST = 100_000                   # bytes for one PNG

RUN_LINE = re.compile(r"^\* run at (\S+), ([0-9.]+) V, (-?[0-9.]+) C")
CODE_LINE = re.compile(r"^\.param code=([0-9.]+)(\s|$)")


def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=rows > 1,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    for each in axes if rows > 1 else [axes]:
        each.grid(True, which="both", linewidth=0.3, color="0.8")
        each.tick_params(labelsize=8)
    return figure, axes


def save(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LARGEST:
        raise MeasureError(f"{path} is {size} bytes, more than {LARGEST}")
    print(f"{path}: {size} bytes")


# ----------------------------------------------------------------------------
# Run description
# ----------------------------------------------------------------------------

def describe(folder):
    """Corner, supply, temperature, code and core view of one run folder.

    signoff writes the run line first in run.sp and its own parameters ahead
    of cells.spice and the deck's defaults, so the first code line is the
    one run.
    """
    deck = os.path.join(folder, "run.sp")
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {deck}: {error}") from error
    run = RUN_LINE.match(lines[0]) if lines else None
    header = lines[:lines.index(".include cells.spice")] if ".include cells.spice" in lines else []
    codes = [CODE_LINE.match(line) for line in lines]
    codes = [match for match in codes if match]
    if run is None or not header or not codes:
        raise MeasureError(f"{deck}: no run line, no cells or no code parameter")

    # The folder is named for the corner, then each parameter given by --at
    # with its value, such as ss_cold_code_15.0.
    corner = os.path.basename(os.path.normpath(folder))
    for name in re.findall(r"^\.param (\w+)=", "\n".join(header), re.MULTILINE):
        corner = corner.split(f"_{name}_")[0]

    cells = os.path.join(folder, "cells.spice")
    try:
        with open(cells) as handle:
            extracted = "easmix_core, extracted" in handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {cells}: {error}") from error
    return {
        "corner": corner,
        "vdd": float(run.group(2)),
        "temp": float(run.group(3)),
        "code": int(float(codes[0].group(1))),
        "core": "extracted core" if extracted else "core schematic",
    }


def run_label(run, code=True):
    label = f"{run['corner']}, {run['vdd']:g} V, {run['temp']:g} C"
    return f"{label}, code {run['code']}" if code else label


def run_main(name, main):
    """Run a plot's main, turning a missing or garbled input into exit 1."""
    try:
        return main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
