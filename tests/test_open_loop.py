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


PAIR = os.path.join(os.path.dirname(__file__), "..", "spice", "easmix_iq.spice")
PAIR_BIAS = os.path.join(os.path.dirname(__file__), "..", "spice", "easmix_bias_iq.spice")


def test_pair_breaks_each_amplifier_on_its_own_ports():
    text = open(PAIR).read()
    opened = open_loop.open_pair(text)
    assert ".subckt easmix_iq_open" in opened and opened.rstrip().endswith(".ends easmix_iq_open")
    assert "TGP TGAI easmix_erramp" in opened and "TGP TGAQ easmix_erramp" in opened
    assert "+       TRIM0 TRIM1 TRIM2 TRIM3 TGAI TGI TGAQ TGQ\n" in opened
    assert "TGI easmix_core" in opened and "TGQ easmix_core" in opened
    assert len(opened.splitlines()) == len(text.splitlines())
    assert opened.count("\ncw_") == text.count("\ncw_")


def test_pair_with_one_amplifier_missing_fails():
    text = open(PAIR).read()
    garbled = text.replace("TGQ easmix_erramp", "TGX easmix_erramp")
    with pytest.raises(ValueError, match="xerrampq"):
        open_loop.open_pair(garbled)
    with pytest.raises(ValueError):
        open_loop.open_pair(open(TOP).read())


def test_pair_buffer_copy_moves_both_amplifiers_to_pbiase():
    opened = open_loop.open_buffer(open(PAIR).read(), open(PAIR_BIAS).read(),
                                   top_name="easmix_iq", bias_name="easmix_bias_iq")
    assert ".subckt easmix_bias_iq_buffer" in opened and ".subckt easmix_iq_buffer" in opened
    assert opened.count("PBIASE ENB WAKE TGP") == 2
    assert "TGPF WDLY easmix_bias_iq_buffer" in opened


def test_script_exits_non_zero_on_a_wrong_top_level(tmp_path):
    out = tmp_path / "open.spice"
    assert open_loop.main(["open_loop.py", "--iq", TOP, str(out)]) == 1
    assert not out.exists()
    assert open_loop.main(["open_loop.py", "--iq"]) == 2
