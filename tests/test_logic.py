# ----------------------------------------------------------------------------
# test_logic.py  Trim logic bench output parsing
# ----------------------------------------------------------------------------

import pytest

from easmix import logic

VERILATOR_OUTPUT = """\
checks = 1280
failures = 0
- tb/easmix_trim_tb.sv:104: Verilog $finish
"""

ICARUS_OUTPUT = """\
unknown trim all unknown: sel[3] = x
outputs = 162
unknown_outputs = 1
tb/easmix_trim_reset.sv:78: $finish called at 50000 (1ps)
"""


def test_known_outputs_are_read():
    assert logic.read_testbench(VERILATOR_OUTPUT) == {"checks": 1280, "failures": 0}
    assert logic.read_reset(ICARUS_OUTPUT) == {"outputs": 162, "unknown_outputs": 1}


def test_failed_checks_are_counted():
    text = VERILATOR_OUTPUT.replace("failures = 0", "failures = 12")
    assert logic.read_testbench(text)["failures"] == 12


@pytest.mark.parametrize("text", [
    "",
    "checks = 1280\n",
    "checks = 1280\nfailures = x\n",
    "checks = 1280\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 10\nfailures = 11\n",
    "%Error: tb/easmix_trim_tb.sv:3: syntax error\n",
])
def test_garbled_or_missing_testbench_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_testbench(text)


@pytest.mark.parametrize("text", [
    "",
    "outputs = 162\n",
    "outputs = 162\nunknown_outputs =\n",
    "outputs = 162\nunknown_outputs = -1\n",
    "outputs = 0\nunknown_outputs = 0\n",
])
def test_garbled_or_missing_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_reset(text)


def test_a_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "iverilog" else tool)
    assert logic.main([]) == 1
    captured = capsys.readouterr()
    assert "iverilog" in captured.err
    assert "unknown_outputs =" not in captured.out
