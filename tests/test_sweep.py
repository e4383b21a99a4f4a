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


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

def sample_output(samples, corner="tt"):
    return [f"gain {corner} code={code}.0 sample={index} temp=27.0: gain_db={gain}"
            for index, gains in enumerate(samples, 1) for code, gain in enumerate(gains)]


def test_largest_step_of_each_sample(tmp_path, capsys):
    fine = [9.0 + 0.27 * code for code in range(16)]
    wide = list(fine)
    wide[12] += 0.04
    path = tmp_path / "samples.txt"
    nominal = output(fine)
    path.write_text("\n".join(nominal + list(reversed(sample_output([fine, wide, fine])))) + "\n")

    corner, samples = sweep.read_samples(open(path))
    assert corner == "tt"
    assert [sample for sample, _ in samples] == ["", "sample=1", "sample=2", "sample=3"]
    assert sweep.steps(samples[2][1])["largest_step_db"] == pytest.approx(0.31)

    assert sweep.main(["--samples", str(path)]) == 1
    out = capsys.readouterr().out
    assert "samples = 3" in out
    assert out.count("nominal") == 1
    assert "largest_step_db = 0.3100" in out


def test_a_sample_short_of_a_code_or_garbled_fails(tmp_path):
    fine = [9.0 + 0.27 * code for code in range(16)]
    lines = sample_output([fine, fine])
    with pytest.raises(sweep.SweepError):
        sweep.read_samples(lines[:-1])
    with pytest.raises(sweep.SweepError):
        sweep.read_samples(lines[:20] + ["gain tt code=4.0 sample=1 temp=27.0: ngspice: Error"]
                           + lines[21:])
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep(lines)

    path = tmp_path / "empty.txt"
    path.write_text("row gain_typ, missed\n")
    assert sweep.main(["--samples", str(path)]) == 1


def test_the_record_carries_the_string_ratio(tmp_path, capsys):
    gains = [9.0 + 0.27 * code for code in range(16)]
    lines = [f"gain tt code={code}.0 temp=27.0 vdd=1.8: vref_avg={1.8 - 0.018 * code - 0.36:.4f}, "
             f"gain_db={gain}" for code, gain in enumerate(gains)]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    assert sweep.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "tt  code  0  gain   9.000 dB  beta 0.2000" in out
    assert "tt  code 15  gain  13.050 dB  beta 0.3500  step +0.270" in out


def test_a_sample_named_in_the_corner_is_grouped_by_it():
    fine = [9.0 + 0.27 * code for code in range(16)]
    lines = [f"gain tt#{index} code={code}.0 temp=27.0: gain_db={gain}"
             for index in (1, 2) for code, gain in enumerate(fine)]
    corner, samples = sweep.read_samples(lines)
    assert corner == "tt"
    assert [sample for sample, _ in samples] == ["1", "2"]


def test_samples_are_read_from_the_run_folders(tmp_path):
    fine = [9.0 + 0.27 * code for code in range(16)]
    for sample in ("", "_sample_1", "_sample_2"):
        for code, gain in enumerate(fine):
            folder = tmp_path / f"tt_code_{code}.0_temp_27.0_vdd_1.8{sample}"
            folder.mkdir()
            (folder / "post.log").write_text(f"gain_db = {gain:.4f}\n")
    corner, samples = sweep.read_samples(sweep.folder_lines(tmp_path))
    assert corner == "tt"
    assert [sample for sample, _ in samples] == ["", "sample=1", "sample=2"]

    (tmp_path / "tt_code_7.0_temp_27.0_vdd_1.8_sample_2" / "post.log").write_text("gain: no data\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_samples(sweep.folder_lines(tmp_path))


def test_a_spread_line_is_not_read_as_a_gain():
    fine = [9.0 + 0.27 * code for code in range(16)]
    spread = "gain tt code=0.0 temp=27.0 vdd=1.8 mismatch: gain_db=8.6798..8.737(sigma 0.02)"
    corner, gains = sweep.read_sweep(output(fine) + [spread])
    assert gains == fine
