# ----------------------------------------------------------------------------
# test_device_area.py  Device area sums of SPICE blocks
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import device_area  # noqa: E402

NETLIST = """\
* two blocks
.subckt first A B VSS
XM1  A  B  VSS VSS sky130_fd_pr__nfet_01v8     w=10 l=2 nf=2
+    ad=1 as=1 pd=1 ps=1
XM2  A  B  VSS VSS sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5
XC1  A  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2  A  VSS sky130_fd_pr__cap_mim_m3_2 w=10 l=20
XR1  A  B  VSS sky130_fd_pr__res_high_po_0p69 l=10
.ends first
.subckt second A VSS
XR2  A  VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
xsub A  VSS first
.ends second
"""


def test_known_areas():
    blocks = device_area.block_areas(NETLIST)
    assert blocks["first"] == pytest.approx({"mos": 22.0, "mim": 1100.0, "res": 6.9})
    assert blocks["second"] == pytest.approx({"mos": 0.0, "mim": 0.0, "res": 11.46})


def test_garbled_width_fails():
    with pytest.raises(device_area.AreaError):
        device_area.block_areas(NETLIST.replace("w=10 l=2", "w=1O l=2"))


def test_missing_length_fails():
    with pytest.raises(device_area.AreaError):
        device_area.block_areas(NETLIST.replace("w=4  l=0.5", "w=4"))


def test_missing_file_fails(tmp_path, capsys):
    assert device_area.main(["device_area.py", str(tmp_path / "none.spice")]) == 1


def test_file_without_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\nr1 a 0 1k\n")
    assert device_area.main(["device_area.py", str(path)]) == 1
