# ----------------------------------------------------------------------------
# test_flow.py  Flow report parsing
# ----------------------------------------------------------------------------

import pytest

from easmix import flow

SLOW_OUTPUT = """\
[INFO ORD-0030] Using 1 thread(s).
            5.1169   slack (MET)
flow corner slow setup 5.1169
flow corner slow hold 13.4430
[INFO ANT-0002] Found 0 net violations.
flow corner slow antennas 0
"""

DRC_REPORT = """\
violation type: Short
        srcs: net12 net13
        bbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer met1
violation type: Metal Spacing
        srcs: net7 PIN/VPWR
        bbox = ( 20.1, 8.2 ) - ( 20.3, 8.4 ) on Layer met2
"""


def test_a_known_corner_report_is_read():
    assert flow.read_corner(SLOW_OUTPUT, "slow") == {"setup": 5.1169, "hold": 13.443, "antennas": 0}


def test_the_worst_corner_wins():
    corners = {
        "slow": {"setup": 5.1, "hold": 13.4, "antennas": 0},
        "fast": {"setup": 7.0, "hold": -0.2, "antennas": 2},
    }
    assert flow.worst(corners) == {"setup_slack_ns": 5.1, "hold_slack_ns": -0.2, "antennas": 2}


def test_drc_entries_are_counted():
    assert flow.count_drc(DRC_REPORT) == 2
    assert flow.count_drc("") == 0
    with pytest.raises(flow.FlowError):
        flow.count_drc("Segmentation fault\n")


@pytest.mark.parametrize("text", [
    "",
    SLOW_OUTPUT.replace("flow corner slow hold 13.4430\n", ""),
    SLOW_OUTPUT.replace("antennas 0", "antennas"),
    SLOW_OUTPUT.replace("setup 5.1169", "setup INF"),
    SLOW_OUTPUT.replace("setup 5.1169", "setup 1e+30"),
    SLOW_OUTPUT + "flow corner slow setup 4.0\n",
    SLOW_OUTPUT.replace("corner slow", "corner fast"),
])
def test_garbled_or_missing_corner_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_corner(text, "slow")


def test_a_missing_flow_home_fails(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--report-only"]) == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err
    assert "violations =" not in captured.out
