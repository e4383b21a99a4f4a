# ----------------------------------------------------------------------------
# test_open_loop.py  The opened top level keeps every block and load
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import open_loop  # noqa: E402

TOP = os.path.join(os.path.dirname(__file__), "..", "spice", "easmix.spice")


def test_only_the_amplifier_output_moves():
    text = open(TOP).read()
    opened = open_loop.open_loop(text)
    assert ".subckt easmix_open" in opened and opened.rstrip().endswith(".ends easmix_open")
    assert "TGP TGA easmix_erramp" in opened
    assert "TGA TG\n" in opened
    assert len(opened.splitlines()) == len(text.splitlines())
    assert opened.count("\ncw_") == text.count("\ncw_")


def test_a_top_level_without_the_amplifier_fails():
    with pytest.raises(ValueError):
        open_loop.open_loop(".subckt easmix VDD VSS\n.ends easmix\n")


BIAS = os.path.join(os.path.dirname(__file__), "..", "spice", "easmix_bias.spice")


def test_buffer_copy_opens_only_the_driver_feedback():
    top, bias = open(TOP).read(), open(BIAS).read()
    opened = open_loop.open_buffer(top, bias)
    assert ".subckt easmix_bias_buffer" in opened and ".subckt easmix_buffer" in opened
    assert len([line for line in opened.splitlines() if "TGPF" in line]) == 4
    assert "PBIASE ENB WAKE TGP TG easmix_erramp" in opened
    assert opened.count("\ncw_") == top.count("\ncw_")


def test_buffer_copy_without_the_driver_fails():
    with pytest.raises(ValueError):
        open_loop.open_buffer(open(TOP).read(), ".subckt easmix_bias VDD VSS\n.ends easmix_bias\n")
