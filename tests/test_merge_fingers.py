# ----------------------------------------------------------------------------
# test_merge_fingers.py  Parallel fingers of extracted netlists
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

EXTRACTED = """\
* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUT
X0 OUT INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.6 as=0.75 ps=5.3 w=5 l=3.75
X1 TAIL INP OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=0.75 pd=5.3 as=0 ps=0 w=5 l=3.75
X2 OUT INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.25 ps=1 w=5 l=3.75
X3 MD INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.6 as=0.75 ps=5.3 w=5 l=3.75
X4 OUT INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=5 l=2
X5 OUT VSS VSS sky130_fd_pr__res_high_po_0p69 l=2.5
X6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=5 l=3.75
Cw0 OUT VSS 1.5e-15
.ends
"""

SCHEMATIC = """\
.subckt pair VDD VSS INP INN OUT
XPS   TAIL  INP  OUT   VDD  sky130_fd_pr__pfet_01v8_lvt w=15 l=3.75 nf=3
+     ad=2 as=2 pd=14 ps=14
XPR   MD    INN  TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=3.75 nf=1
XPS2  OUT   INP  TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1
.ends pair
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        device = merge_fingers.parse_mos(line)
        if device is not None:
            found[device[0]] = device
    return found


def test_known_merge():
    text, fingers, count = merge_fingers.merge(EXTRACTED)
    assert (fingers, count) == (5, 3)
    merged = devices(text)
    assert sorted(merged) == ["X0", "X3", "X4"]

    # X1 runs the other way, so its drain sizes go to the source side
    name, drain, gate, source, bulk, model, size = merged["X0"]
    assert (drain, gate, source) == ("OUT", "INP", "TAIL")
    assert size["nf"] == 3 and size["w"] == pytest.approx(15.0) and size["l"] == pytest.approx(3.75)
    assert size["ad"] == pytest.approx(1.5 + 0.0 + 0.5)
    assert size["as"] == pytest.approx(0.75 + 0.75 + 0.25)
    assert size["pd"] == pytest.approx(10.6 + 0.0 + 3.0)
    assert size["ps"] == pytest.approx(5.3 + 5.3 + 1.0)

    assert merged["X3"][6]["nf"] == 1 and merged["X3"][1] == "MD"
    assert merged["X4"][6]["l"] == pytest.approx(2.0)


def test_schematic_names():
    names = merge_fingers.schematic_names(SCHEMATIC)
    merged = devices(merge_fingers.merge(EXTRACTED, names)[0])

    # X3 matches XPR alone; X0 and X4 both match XPS and XPS2, so they keep
    # Magic's names
    assert sorted(merged) == ["X0", "X4", "XPR"]
    assert merged["XPR"][6]["nf"] == 1


def test_shorted_dummy_dropped():
    text, fingers, count = merge_fingers.merge(EXTRACTED)
    assert "X6 " not in text and "VDD VDD VDD VDD" not in text
    assert (fingers, count) == (5, 3)


def test_other_lines_kept():
    text, _, _ = merge_fingers.merge(EXTRACTED)
    assert "X5 OUT VSS VSS sky130_fd_pr__res_high_po_0p69 l=2.5" in text
    assert "Cw0 OUT VSS 1.5e-15" in text
    assert text.splitlines()[1].startswith(".subckt pair")


def test_order_does_not_matter():
    lines = EXTRACTED.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    first = devices(merge_fingers.merge(EXTRACTED)[0])
    second = devices(merge_fingers.merge(swapped)[0])
    def pick(found):
        return sorted((tuple(sorted((d[1], d[3]))), d[2], d[5], round(d[6]["w"], 6),
                       round(d[6]["ad"] + d[6]["as"], 6)) for d in found.values())

    assert pick(first) == pick(second)


def test_scale_suffixes():
    text, _, _ = merge_fingers.merge(EXTRACTED.replace("as=0.75 ps=5.3 w=5 l=3.75\nX1", "as=0.75 ps=5.3k w=5 l=3.75\nX1"))
    assert devices(text)["X0"][6]["ps"] == pytest.approx(5300 + 5.3 + 1.0)
    _, _, _, _, _, _, size = merge_fingers.parse_mos("X9 A B C D sky130_fd_pr__nfet_01v8 w=2u l=150n ad=3MEG")
    assert (size["w"], size["l"], size["ad"]) == pytest.approx((2e-6, 1.5e-7, 3e6))


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED.replace("w=5 l=3.75", "w=5O l=3.75", 1))


def test_missing_subckt_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_missing_file_fails(tmp_path):
    schematic = tmp_path / "pair.spice"
    schematic.write_text(SCHEMATIC)
    with pytest.raises(OSError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(schematic),
                            str(tmp_path / "out.spice")])


def test_schematic_without_mos_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.schematic_names(".subckt empty A B\nR1 A B 1k\n.ends\n")
