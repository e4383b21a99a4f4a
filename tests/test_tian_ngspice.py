# ----------------------------------------------------------------------------
# test_tian_ngspice.py  Tian's probe as the loop bench wires it, in ngspice
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

import numpy as np
import pytest

from easmix import measure, post

CASE = os.path.join(os.path.dirname(__file__), "cases", "tian_loop.sp")


def run_case(folder, text):
    deck = folder / "tian_loop.sp"
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)


def test_probe_returns_the_known_loop_gain(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    run_case(tmp_path, open(CASE).read())
    frequency, (v_return, v_forward, i_probe) = measure.read_complex(str(tmp_path / "loop.dat"), 3)
    loop = measure.tian_loop_gain(v_return, v_forward, i_probe)

    s = 2j * np.pi * frequency
    expected = 1000 * (1000 / 1100) / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    useful = np.abs(expected) > 1e-3
    assert np.max(np.abs(loop[useful] / expected[useful] - 1)) < 1e-3

    figures = post.loop_figures(str(tmp_path))
    assert figures["pm_deg"] == pytest.approx(84.86, abs=0.3)
    assert figures["negative_feedback"] == 1.0


def test_swapped_loop_reads_zero_margin(tmp_path):
    run_case(tmp_path, open(CASE).read().replace("y  0  -1000", "y  0  1000"))
    assert post.loop_figures(str(tmp_path))["pm_deg"] == 0.0
