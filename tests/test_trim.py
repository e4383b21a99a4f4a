# ----------------------------------------------------------------------------
# test_trim.py  Trim search and span rule on known gain laws
# ----------------------------------------------------------------------------

import os

import pytest

from easmix import trim


def linear_law(offset, step=0.28):
    return lambda code: offset + step * code


def test_search_takes_the_nearer_code_below():
    # codes 7 and 8 give 10.96 and 11.24 dB
    code, gain, _ = trim.search(linear_law(9.0))
    assert (code, gain) == (7, pytest.approx(10.96))


def test_search_takes_the_nearer_code_above():
    # codes 7 and 8 give 10.78 and 11.06 dB
    code, gain, _ = trim.search(linear_law(8.82))
    assert (code, gain) == (8, pytest.approx(11.06))


def test_search_stops_at_both_ends():
    assert trim.search(linear_law(12.0))[0] == 0
    assert trim.search(linear_law(4.0))[0] == 15


def test_search_measures_few_codes():
    calls = []

    def law(code):
        calls.append(code)
        return 9.0 + 0.28 * code

    trim.search(law)
    assert len(calls) <= 5 and len(set(calls)) == len(calls)
    assert calls[0] == trim.MID_CODE


def test_spans_have_the_sign_of_the_gain_law():
    down, up = trim.spans(linear_law(9.0, step=0.27))
    assert down == pytest.approx(8 * 0.27)
    assert up == pytest.approx(7 * 0.27)
    down, up = trim.spans(linear_law(9.0, step=-0.27))
    assert down < 0 and up < 0


def test_span_rule_fails_wide_spans_either_way():
    trim.check_spans(2.39, 2.09)
    with pytest.raises(trim.TrimError):
        trim.check_spans(2.39, 2.1)
    with pytest.raises(trim.TrimError):
        trim.check_spans(2.4, 2.09)


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 2
    assert "is not set" in capsys.readouterr().err


def test_the_trim_deck_is_the_gain_bench(tmp_path):
    root = os.path.join(os.path.dirname(__file__), "..")
    text, tran = trim.trim_deck(root, "HEADER", "NETLIST")
    gain = open(os.path.join(root, "benches", "gain.sp")).read()
    assert tran in gain and tran.startswith("tran ")
    assert ".include HEADER" in text and ".include NETLIST" in text
    assert "$ROOT" not in text and f"{root}/spice/easmix.spice" in text
    assert next(line for line in gain.splitlines() if line.startswith(".param")) in text
    assert ".control" not in text and text.rstrip().endswith(".end")

    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "gain.sp").write_text("* no control section\n.end\n")
    with pytest.raises(trim.TrimError):
        trim.trim_deck(str(tmp_path), "HEADER", "NETLIST")
