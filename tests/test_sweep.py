# ----------------------------------------------------------------------------
# test_sweep.py  Trim sweep steps from gain bench output
# ----------------------------------------------------------------------------

import pytest

from easmix import sweep


def output(gains, corner="tt"):
    return [f"gain {corner} code={code}.0 temp=27.0: power_mw=4.1, gain_db={gain}"
            for code, gain in enumerate(gains)]


def test_steps_and_spans_of_a_known_table():
    gains = [9.0 + 0.27 * code for code in range(9)] + [11.16 + 0.29 * code for code in range(1, 8)]
    corner, read = sweep.read_sweep(reversed(output(gains)))
    figures = sweep.steps(read)
    assert corner == "tt"
    assert figures["span_down_db"] == pytest.approx(2.16)
    assert figures["span_up_db"] == pytest.approx(2.03)
    assert figures["largest_step_db"] == pytest.approx(0.29)


def test_the_largest_step_is_found_in_either_half():
    low = [9.0 + 0.27 * code for code in range(16)]
    low[3] += 0.05
    assert sweep.steps(low)["largest_step_db"] == pytest.approx(0.32)
    high = [9.0 + 0.27 * code for code in range(16)]
    high[12] += 0.05
    assert sweep.steps(high)["largest_step_db"] == pytest.approx(0.32)


def test_main_passes_fine_steps_and_fails_wide_or_falling_ones(tmp_path, capsys):
    fine = [9.0 + 0.27 * code for code in range(16)]
    path = tmp_path / "fine.txt"
    path.write_text("\n".join(output(fine)) + "\n")
    assert sweep.main([str(path)]) == 0
    assert "largest_step_db = 0.2700" in capsys.readouterr().out

    wide = list(fine)
    wide[10] += 0.04
    path.write_text("\n".join(output(wide)) + "\n")
    assert sweep.main([str(path)]) == 1

    falling = list(fine)
    falling[5] -= 0.5
    path.write_text("\n".join(output(falling)) + "\n")
    assert sweep.main([str(path)]) == 1


def test_missing_repeated_and_mixed_lines_fail():
    gains = [9.0 + 0.27 * code for code in range(16)]
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep(output(gains)[:-1])
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep(output(gains) + output(gains)[:1])
    mixed = output(gains)[:8] + output(gains, "ss_cold")[8:]
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep(mixed)
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep(["gain tt code=3.0: ngspice: Error"])
