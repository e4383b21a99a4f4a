# ----------------------------------------------------------------------------
# test_dac_taps.py  Tap ratios read back from the typed string
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dac_taps  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def string_file(tmp_path, segments):
    lines = [dac_taps.BEGIN]
    labels = ["VDD to tap 0"] + [f"tap {k} to {k + 1}" for k in range(15)] + ["tap 15 to foot"]
    for label, ohms in zip(labels, segments):
        lines.append(f"* {label}, {ohms:.1f} ohm")
        lines.append("xrpiece  a  b  VSS  sky130_fd_pr__res_high_po_5p73 l=6.00")
    lines.append(dac_taps.END)
    path = tmp_path / "string.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# Top 1000, fifteen steps of 100 and a bottom of 1481 make 4000 ohm with
# the 19 ohm foot switch
KNOWN = [1000.0] + [100.0] * 15 + [1481.0]


def test_ratios_of_a_known_string(tmp_path):
    betas = dac_taps.netlist_betas(string_file(tmp_path, KNOWN))
    assert len(betas) == 16
    assert betas[0] == pytest.approx(0.25, abs=1e-9)
    assert betas[8] == pytest.approx(0.45, abs=1e-9)
    assert betas[15] == pytest.approx(0.625, abs=1e-9)


def test_ratios_count_from_vdd(tmp_path):
    # a longer top segment must raise every tap's ratio
    longer = [1400.0] + KNOWN[1:]
    assert all(later > earlier for earlier, later in
               zip(dac_taps.netlist_betas(string_file(tmp_path, KNOWN)),
                   dac_taps.netlist_betas(string_file(tmp_path, longer))))


def test_typed_string_meets_the_plan_at_code_8():
    betas = dac_taps.netlist_betas()
    assert betas[8] == pytest.approx(dac_taps.BETA_MID, abs=5e-4)
    assert all(later > earlier for earlier, later in zip(betas, betas[1:]))


def test_a_missing_segment_fails(tmp_path):
    with pytest.raises(ValueError):
        dac_taps.netlist_betas(string_file(tmp_path, KNOWN[:-1]))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        dac_taps.netlist_betas(str(tmp_path / "none.spice"))


def test_include_holds_every_code():
    betas = [0.2 + 0.01 * code for code in range(16)]
    text = "\n".join(dac_taps.ratio_include(betas))
    assert ".param typed_beta0  = 0.200000" in text
    assert ".param typed_beta15 = 0.350000" in text
    for code in range(16):
        assert f"code == {code} ? typed_beta{code} :" in text
        assert f"neighbour == {code} ? typed_beta{code} :" in text
    assert text.rstrip().endswith(": -1}")


def test_include_refuses_bad_ratios():
    with pytest.raises(ValueError):
        dac_taps.ratio_include([0.3] * 15)
    with pytest.raises(ValueError):
        dac_taps.ratio_include([0.3] * 15 + [1.2])
    with pytest.raises(ValueError):
        dac_taps.ratio_include([0.3] * 15 + [float("nan")])


def test_committed_include_is_current(tmp_path):
    written = tmp_path / "typed.spice"
    assert dac_taps.main(["dac_taps.py", "--ratios", str(written)]) == 0
    with open(os.path.join(ROOT, "benches", "dac_typed.spice")) as handle:
        assert handle.read() == written.read_text()
