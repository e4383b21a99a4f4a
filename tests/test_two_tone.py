# ----------------------------------------------------------------------------
# test_two_tone.py  Intercept and compression from written tone runs
# ----------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from easmix import blocks, measure, model_bench, post, trim, two_tone
from easmix.measure import MeasureError

TIME = np.linspace(0, 160e-9, 16001)
GAIN = 3.0                         # IF volts per volt of source EMF


def sine(amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * TIME + phase)


def write_run(path, levels_dbm, fundamentals, products, stop=160e-9):
    """One run's file: IF difference and the two tones' differential EMFs."""
    emfs = [measure.emf_for_dbm(level, 100.0) if level is not None else 0.0 for level in levels_dbm]
    if_pins = (0.3 + sine(fundamentals[0], 30e6, 0.3) + sine(fundamentals[1], 40e6, 1.1)
               + sine(products[0], 20e6, 2.0) + sine(products[1], 50e6, 0.7) + sine(0.05, 2.4e9))
    keep = TIME <= stop
    columns = [TIME, if_pins, sine(emfs[0], 2.43e9), sine(emfs[1], 2.44e9)]
    np.savetxt(path, np.column_stack([column[keep] for column in columns]), fmt="%.12e")


def write_pair(path, level, intercept, lower_worse_db=0.0, upper_worse_db=0.0):
    """A pair at `level` a tone whose products sit 2 (intercept - level) dB
    below the fundamentals, each worsened by its own few dB."""
    fundamental = GAIN * measure.emf_for_dbm(level, 100.0)
    gap = 10 ** ((intercept - level) / 10)
    products = [fundamental / gap * 10 ** (worse / 20) for worse in (lower_worse_db, upper_worse_db)]
    write_run(path, [level, level], [fundamental, fundamental], products)


def compressed(level, knee):
    """A cubic's fundamental, with its 1 dB point at `knee`."""
    emf = measure.emf_for_dbm(level, 100.0)
    scale = measure.emf_for_dbm(knee, 100.0) ** 2 / (1 - 10 ** (-1 / 20))
    return GAIN * emf * (1 - emf ** 2 / scale)


def write_bench(folder, intercept=-8.5, knee=-19.0, levels=(-40, -30, -27, -24, -21, -18, -15)):
    write_pair(folder / "two_tone_-40.dat", -40.0, intercept)
    write_pair(folder / "two_tone_-30.dat", -30.0, intercept)
    for level in levels:
        write_run(folder / f"compression_{level}.dat", [level, None],
                  [compressed(level, knee), 0.0], [0.0, 0.0])


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def test_frequencies_of_the_products():
    assert two_tone.FUNDAMENTALS == pytest.approx((30e6, 40e6))
    assert two_tone.PRODUCTS == pytest.approx((20e6, 50e6))


def test_run_read_back(tmp_path):
    path = tmp_path / "two_tone_8.dat"
    write_run(path, [-30.0, -30.0], [0.09, 0.08], [6e-4, 3e-4])
    run = two_tone.read_run(str(path))
    assert run["levels_dbm"] == pytest.approx([-30.0, -30.0], abs=0.03)
    assert run["fundamentals"] == pytest.approx([0.09, 0.08], rel=1e-3)
    assert run["products"] == pytest.approx([6e-4, 3e-4], rel=1e-2)


def test_intercept_of_a_pair_either_product_worse(tmp_path):
    for lower, upper in ((2.0, 0.0), (0.0, 2.0)):
        path = tmp_path / "two_tone_8.dat"
        write_pair(path, -30.0, -8.5, lower, upper)
        found, level, _ = two_tone.intercept(str(path))
        assert level == pytest.approx(-30.0, abs=0.03)
        assert found == pytest.approx(-9.5, abs=0.05)


def test_unequal_short_or_missing_runs_fail(tmp_path):
    path = tmp_path / "two_tone_8.dat"
    write_run(path, [-30.0, -29.0], [0.09, 0.09], [6e-4, 6e-4])
    with pytest.raises(MeasureError):
        two_tone.intercept(str(path))
    write_run(path, [-30.0, None], [0.09, 0.09], [6e-4, 6e-4])
    with pytest.raises(MeasureError):
        two_tone.intercept(str(path))
    write_run(path, [-30.0, -30.0], [0.09, 0.09], [6e-4, 6e-4], stop=150e-9)
    with pytest.raises(MeasureError):
        two_tone.intercept(str(path))
    with pytest.raises(MeasureError):
        two_tone.intercept(str(tmp_path / "two_tone_9.dat"))


# ----------------------------------------------------------------------------
# Recorded bench
# ----------------------------------------------------------------------------

def figures_printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_bench_figures(tmp_path, capsys):
    write_bench(tmp_path)
    assert post.main(["two_tone", "--dir", str(tmp_path)]) == 0
    figures = figures_printed(capsys.readouterr().out)
    assert figures["iip3_dbm"] == pytest.approx(-8.5, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(-19.0, abs=0.3)
    assert figures["tone_low_dbm"] == pytest.approx(-40.0, abs=0.03)


def test_bench_slope_and_intercept_take_the_worse_side(tmp_path, capsys):
    write_bench(tmp_path)
    write_pair(tmp_path / "two_tone_-30.dat", -30.0, -8.5, 0.0, 4.0)
    assert post.main(["two_tone", "--dir", str(tmp_path)]) == 0
    figures = figures_printed(capsys.readouterr().out)
    assert figures["iip3_dbm"] == pytest.approx(-10.5, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.4, abs=0.01)
    write_pair(tmp_path / "two_tone_-30.dat", -30.0, -8.5, 4.0, 0.0)
    assert post.main(["two_tone", "--dir", str(tmp_path)]) == 0
    figures = figures_printed(capsys.readouterr().out)
    assert figures["iip3_dbm"] == pytest.approx(-10.5, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.4, abs=0.01)


def test_bench_short_of_compression_or_missing_runs_fails(tmp_path, capsys):
    write_bench(tmp_path, levels=(-40, -30, -27))
    assert post.main(["two_tone", "--dir", str(tmp_path)]) == 1
    assert "short of 1 dB" in capsys.readouterr().err
    write_bench(tmp_path)
    os.remove(tmp_path / "two_tone_-40.dat")
    assert post.main(["two_tone", "--dir", str(tmp_path)]) == 1
    write_bench(tmp_path)
    with open(tmp_path / "compression_-21.dat", "a") as handle:
        handle.write("1.6e-07 0.1 garbled\n")
    assert post.main(["two_tone", "--dir", str(tmp_path)]) == 1
    write_bench(tmp_path)
    write_pair(tmp_path / "compression_-18.dat", -18.0, -8.5)
    assert post.main(["two_tone", "--dir", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Model block run
# ----------------------------------------------------------------------------

HELD = ["held_8 = 0.82 2e-9 1.25"]


def test_two_tone_block_read_back(tmp_path):
    write_pair(tmp_path / "two_tone_8.dat", blocks.TWO_TONE_DBM, -8.5, 1.0, 0.0)
    found = blocks.two_tone_block(str(tmp_path), HELD, 1.8, 1.6e-3)
    assert found["code"] == 8
    assert found["level_dbm"] == pytest.approx(blocks.TWO_TONE_DBM, abs=0.03)
    assert measure.two_tone_intercept_dbm(found["level_dbm"], found["fundamentals"],
                                          found["products"]) == pytest.approx(-9.0, abs=0.05)


def test_two_tone_block_without_servo_or_run_fails(tmp_path):
    write_pair(tmp_path / "two_tone_8.dat", blocks.TWO_TONE_DBM, -8.5)
    with pytest.raises(MeasureError):
        blocks.two_tone_block(str(tmp_path), ["held_8 = 0.85 2e-5 1.03"], 1.8, 1.6e-3)
    with pytest.raises(MeasureError):
        blocks.two_tone_block(str(tmp_path), [], 1.8, 1.6e-3)
    os.remove(tmp_path / "two_tone_8.dat")
    with pytest.raises(MeasureError):
        blocks.two_tone_block(str(tmp_path), HELD, 1.8, 1.6e-3)


def test_two_tone_deck_sets_the_level():
    biases = {8: {"vref": 1.25, "vb_rf": 1.14, "vb_lo": 1.23}}
    text = blocks.two_tone_deck("ROOT", "HEADER", "NETLIST", ".param code=8", 1.8, biases)
    side = measure.emf_for_dbm(blocks.TWO_TONE_DBM, 100.0) / 2
    assert f"alter @vrfp[sin] = [ 0 {side:g} 2.43e+09 0 0 0 ]" in text
    assert f"alter @vtonen[sin] = [ 0 {side:g} 2.44e+09 0 0 180 ]" in text
    assert "tran 1e-11 1.6e-07 0 1e-11" in text and ".options klu" in text


# ----------------------------------------------------------------------------
# Command benches and signoff's environment
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("main", [model_bench.main, trim.main])
def test_benches_need_the_signoff_environment(main, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", "d")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main([]) == 2
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    assert main([]) == 2
    assert "not a number" in capsys.readouterr().err
