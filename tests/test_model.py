# ----------------------------------------------------------------------------
# test_model.py  Behavioural model, block run readers, trim on the model
# ----------------------------------------------------------------------------

import glob
import math
import os

import numpy as np
import pytest

from easmix import blocks, model_bench, trim
from easmix.measure import MeasureError
from easmix.model import Model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

GM = 0.0128
LOAD = 1 / 600.0                   # core conductance, one side, S
RF_RATIO = 0.86
EMF_RATIO = 0.8                    # gates per volt of source EMF
VDD = 1.8
TAIL_GM = 2.0 / 345.0              # gm_tail RL / 2 of 2, as the plant below


def ideal_parameters():
    """Hard switching, a resistive load and no loss at 2.4 GHz, so that the
    gain is (2/pi) gm RF_RATIO / LOAD exactly."""
    x = np.round(np.arange(0, 1.0001, 0.01), 6)
    codes = []
    for code in range(16):
        vref = 1.4 - 0.03 * code
        static = 2 / math.pi * GM
        codes.append({
            "code": code, "vref": vref, "vb_rf": 1.1, "vb_lo": 1.2, "tgp": 0.8, "tg": 0.8,
            "load_current": 2 * (VDD - vref) / 690.0, "tail_current": 2 * (VDD - vref) / 690.0,
            "pin_current": 0.0,
            "tail_gate": [0.795, 0.8, 0.805],
            "tail_current_sweep": [0.0016 + TAIL_GM * step for step in (-0.005, 0, 0.005)],
            "pair_voltage": [-0.01, -0.005, 0, 0.005, 0.01],
            "pair_current": [GM * v for v in (-0.01, -0.005, 0, 0.005, 0.01)],
            "lo_voltage": x.tolist(),
            "switch_transconductance": [0.0 if value == 0 else GM for value in x],
            "output_conductance": [-LOAD] * x.size,
            "dynamic_gain": static * RF_RATIO / LOAD,
        })
    frequency = np.logspace(1, 9, 81)
    amplifier = 500 / (1 + 1j * frequency / 1e4)
    loop = []
    for _ in (0, 15):
        plant = -2.0 / (1 + 1j * frequency / 1e8)
        follower = 0.9 / (1 + 1j * frequency / 3e7)
        sense = plant * follower
        loop.append({
            "tg": 0.8, "cm_error": 0.0, "supply_current": 0.003,
            "rf_ratio": RF_RATIO, "lo_ratio": 1.16, "emf_ratio": EMF_RATIO, "y_if": [LOAD, 0.0],
            "loop_frequency": frequency.tolist(),
            "stage_sense": [[value.real, value.imag] for value in sense],
            "stage_amp": [[value.real, value.imag] for value in sense * amplifier],
            "stage_cm": [[value.real, value.imag] for value in plant],
            "noise": {
                "cm": {"total": 2e-7, "paths": {"core": 2e-7, "sense": 0.0, "erramp": 0.0}},
                "sense": {"total": 1e-8, "paths": {"core": 1.8e-7, "sense": 9e-9, "erramp": 0.0}},
                "amp": {"total": 1e-6, "paths": {"core": 1e-6, "sense": 500 / math.sqrt(2) * 9e-9,
                                                  "erramp": 2e-6}},
            },
        })
    # products 20 dB below the fundamentals at -30 dBm a tone: -10 dBm
    two_tone = {"code": 8, "level_dbm": -30.0, "fundamentals": [0.1, 0.1],
                "products": [1e-3, 1e-3]}
    return {"vdd": VDD, "lo_amp": 0.5, "f_if": 30e6, "loop_codes": [0, 15], "loop": loop,
            "dynamic_codes": [0, 8, 15], "two_tone": two_tone, "codes": codes}


# ----------------------------------------------------------------------------
# Gain against code
# ----------------------------------------------------------------------------

def test_ideal_switching_gives_two_over_pi():
    model = Model(ideal_parameters())
    expected = 2 / math.pi * GM * RF_RATIO / LOAD
    for code in (0, 8, 15):
        assert model.gain(code) == pytest.approx(expected, rel=2e-3)
        assert model.switching_factor(code) == pytest.approx(1.0, rel=2e-3)
        assert model.dynamic_factor(code) == pytest.approx(1.0, rel=1e-3)


def test_gain_follows_the_dac_tap():
    parameters = ideal_parameters()
    parameters["codes"][9]["vref"] -= 0.01
    model = Model(parameters)
    assert model.drop(9) == pytest.approx(VDD - parameters["codes"][9]["vref"])
    branch = parameters["codes"][9]["load_current"] / 2
    assert model.gm_over_id(9) == pytest.approx(GM / branch, rel=1e-6)


def test_largest_step_either_order():
    rising = Model(ideal_parameters())
    gains = [0.0, 0.1, 0.5, 0.7]
    rising.gains_db = lambda: gains
    assert rising.largest_step_db() == pytest.approx(0.4)
    rising.gains_db = lambda: gains[::-1]
    assert rising.largest_step_db() == pytest.approx(0.4)


def test_dynamic_loss_lowers_the_gain():
    parameters = ideal_parameters()
    for point in parameters["codes"]:
        point["dynamic_gain"] *= 0.5
    assert Model(parameters).gain(8) == pytest.approx(
        Model(ideal_parameters()).gain(8) / 2, rel=1e-3)


def test_missing_or_short_parameters_fail():
    parameters = ideal_parameters()
    del parameters["codes"][3]
    with pytest.raises(MeasureError):
        Model(parameters)
    parameters = ideal_parameters()
    del parameters["loop_codes"]
    with pytest.raises(MeasureError):
        Model(parameters)
    with pytest.raises(MeasureError):
        Model.load(os.path.join(CASES, "no_such_model.json"))


def test_lo_peak_from_the_loop_codes():
    parameters = ideal_parameters()
    parameters["loop"][1]["lo_ratio"] = 1.0
    model = Model(parameters)
    assert model.lo_peak(0) == pytest.approx(0.5 * 1.16)
    assert model.lo_peak(15) == pytest.approx(0.5 * 1.0)
    assert model.lo_peak(5) == pytest.approx(0.5 * (1.16 - 0.16 * 5 / 15))


def test_lo_past_the_sweep_fails():
    parameters = ideal_parameters()
    parameters["lo_amp"] = 2.0
    with pytest.raises(MeasureError):
        Model(parameters).gain(4)


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

def cubic_parameters(a3=-0.1):
    parameters = ideal_parameters()
    voltage = np.round(np.arange(-0.3, 0.3001, 0.005), 6)
    parameters["codes"][8]["pair_voltage"] = voltage.tolist()
    parameters["codes"][8]["pair_current"] = (GM * voltage + a3 * voltage ** 3).tolist()
    return parameters


def test_iip3_of_a_known_cubic_in_available_power():
    model = Model(cubic_parameters())
    emf = math.sqrt(4 / 3 * GM / 0.1) / EMF_RATIO
    cubic = 10 * math.log10(emf ** 2 / 800 / 1e-3)
    assert model.cubic_iip3_dbm() == pytest.approx(cubic, abs=0.01)
    assert 10 * math.log10(model.intercept_factor()) == pytest.approx(-10 - cubic, abs=0.01)
    assert model.iip3_dbm() == pytest.approx(-10.0, abs=1e-6)


def test_iip3_follows_the_worse_product():
    for products in ([2e-3, 1e-3], [1e-3, 2e-3]):
        parameters = cubic_parameters()
        parameters["two_tone"]["products"] = products
        assert Model(parameters).iip3_dbm() == pytest.approx(-10 - 10 * math.log10(2), abs=1e-6)


def test_iip3_without_a_two_tone_run_fails():
    parameters = cubic_parameters()
    del parameters["two_tone"]["products"]
    with pytest.raises(MeasureError):
        Model(parameters).iip3_dbm()
    parameters = cubic_parameters()
    parameters["two_tone"]["products"] = [0.2, 1e-3]
    with pytest.raises(MeasureError):
        Model(parameters).iip3_dbm()
    parameters = cubic_parameters()
    del parameters["two_tone"]
    with pytest.raises(MeasureError):
        Model(parameters)


def test_tone_compresses():
    model = Model(cubic_parameters())
    small = model.if_amplitude(8, 1e-3) / 1e-3
    large = model.if_amplitude(8, 0.2) / 0.2
    assert small == pytest.approx(model.gain(8), rel=1e-4)
    assert large < small


def test_lower_intercept_compresses_more():
    parameters = cubic_parameters()
    parameters["two_tone"]["products"] = [4e-3, 4e-3]
    lower = Model(parameters)
    higher = Model(cubic_parameters())
    assert lower.iip3_dbm() == pytest.approx(higher.iip3_dbm() - 10 * math.log10(4), abs=1e-6)
    lost_lower = 1 - lower.if_amplitude(8, 0.05) / 0.05 / lower.gain(8)
    lost_higher = 1 - higher.if_amplitude(8, 0.05) / 0.05 / higher.gain(8)
    assert lost_lower == pytest.approx(4 * lost_higher, rel=1e-6)


# ----------------------------------------------------------------------------
# Loop and noise
# ----------------------------------------------------------------------------

def test_loop_of_known_stages():
    model = Model(ideal_parameters())
    margin = model.loop_margin(0)
    assert margin["negative_feedback"]
    assert margin["dc_gain_db"] == pytest.approx(20 * math.log10(2 * 0.9 * 500), abs=0.05)
    t0, poles = model.loop_poles(0)
    assert sorted(poles) == pytest.approx([1e4, 3e7, 1e8], rel=0.05)
    assert model.pole_margin(0)["pm_deg"] == pytest.approx(margin["pm_deg"], abs=3)


def test_swapped_loop_has_no_margin():
    parameters = ideal_parameters()
    for point in parameters["loop"]:
        point["stage_amp"] = [[-real, -imag] for real, imag in point["stage_amp"]]
    assert Model(parameters).loop_margin(0)["pm_deg"] == 0


def test_noise_closed_loop():
    model = Model(ideal_parameters())
    held, closed = model.noise_paths(0)
    assert held == 2e-7
    _, frequency, stages = model.loop_point(0)
    at = np.argmin(np.abs(np.log(frequency / 1e4)))
    difference = abs(1 - stages["stage_amp"][at])
    assert closed["core"] == pytest.approx(2e-7 / difference, rel=1e-6)
    # The sense path's own noise, 9 nV at the amplifier input, reaches the
    # output divided by the follower gain where the loop gain is large.
    assert closed["sense"] == pytest.approx(9e-9 / 0.9, rel=0.01)
    # The amplifier's own 2 uV at its output, over its gain of 500/sqrt(2)
    assert closed["erramp"] == pytest.approx(2e-6 / (500 / math.sqrt(2)) / 0.9, rel=0.01)
    assert model.loop_point(0)
    with pytest.raises(MeasureError):
        model.loop_point(8)


# ----------------------------------------------------------------------------
# Block run readers
# ----------------------------------------------------------------------------

def test_echoed_values_and_garbled_line():
    lines = ['"op_3 = 0.5 1.25 2e-3"', "op_4 = 1 2 3", "noise"]
    assert blocks.echoed(lines, "op") == {3: [0.5, 1.25, 2e-3], 4: [1.0, 2.0, 3.0]}
    with pytest.raises(MeasureError):
        blocks.echoed(["op_5 = 1 two 3"], "op")
    with pytest.raises(MeasureError):
        blocks.echoed_all(lines, "op", [3, 4, 5], 3)


HELD = ["held_8 = 0.82 2e-9 1.25"]


def write_switching(folder, code, scale, period_fraction=1.0):
    period = 1 / blocks.F_LO
    time = np.linspace(0, blocks.DYNAMIC_PERIODS * period * period_fraction, 2001)
    leak = 1e-3 * np.sin(2 * math.pi * blocks.F_LO * time)
    for name, phase, rf in (("base", 0, 0.0), ("cos", 0, 0.01), ("sin", 90, 0.01)):
        tone = rf * np.sin(2 * math.pi * blocks.F_LO * time + math.radians(phase))
        dc = 0.2 + scale * rf * math.cos(math.radians(phase + 30))
        np.savetxt(os.path.join(folder, f"switching_{name}_{code}.dat"),
                   np.column_stack([time, np.full_like(time, dc), tone + leak]))


def test_switching_gain_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DYNAMIC_CODES", (8,))
    write_switching(tmp_path, 8, 3.3)
    found = blocks.switching_blocks(str(tmp_path), HELD, VDD, {8: 1.6e-3})
    assert found[8] == pytest.approx(3.3, rel=2e-3)


def test_switching_servo_that_ran_away_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DYNAMIC_CODES", (8,))
    write_switching(tmp_path, 8, 3.3)
    with pytest.raises(MeasureError):
        blocks.switching_blocks(str(tmp_path), ["held_8 = 151.9 1.5e-3 1.03"], VDD, {8: 2.6e-3})
    with pytest.raises(MeasureError):
        blocks.switching_blocks(str(tmp_path), ["held_8 = 0.85 2e-5 1.03"], VDD, {8: 2.6e-3})


def test_switching_short_or_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DYNAMIC_CODES", (8,))
    write_switching(tmp_path, 8, 3.3, period_fraction=0.5)
    with pytest.raises(MeasureError):
        blocks.switching_blocks(str(tmp_path), HELD, VDD, {8: 1.6e-3})
    os.remove(tmp_path / "switching_sin_8.dat")
    with pytest.raises(MeasureError):
        blocks.switching_blocks(str(tmp_path), HELD, VDD, {8: 1.6e-3})


def test_gain_bench_params_read():
    params, lo_amp = blocks.gain_bench_params(ROOT)
    assert params.startswith(".param ") and "code=8" in params
    assert lo_amp == 0.5
    assert model_bench.rf_tone(ROOT) == pytest.approx(10.8e-3)


def test_spice_numbers():
    assert model_bench.spice_number("5.4m") == pytest.approx(5.4e-3)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        model_bench.spice_number("five")


def test_check_deck_runs_one_if_cycle(tmp_path):
    text = model_bench.check_deck(ROOT, "header.spice", "cells.spice")
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert tran == ["tran 10p 94n 0 10p"]
    assert text.rstrip().endswith(".end")


# ----------------------------------------------------------------------------
# Trim proved on the model
# ----------------------------------------------------------------------------

MODEL_CASES = sorted(glob.glob(os.path.join(CASES, "model_*.json")))


def test_model_cases_cover_three_corners():
    names = {os.path.basename(path) for path in MODEL_CASES}
    assert names == {"model_tt.json", "model_ss_cold.json", "model_ff_hot.json"}


@pytest.mark.parametrize("path", MODEL_CASES, ids=os.path.basename)
def test_trim_lands_in_the_window(path):
    model = Model.load(path)
    code, gain = model_bench.model_trim(model, 10.8e-3)
    assert 10 <= gain <= 12
    assert abs(gain - trim.TARGET_DB) <= 0.16
    gains = model.gains_db()
    assert code == int(np.argmin([abs(value - trim.TARGET_DB) for value in gains]))


@pytest.mark.parametrize("path", MODEL_CASES, ids=os.path.basename)
def test_trim_spans_on_the_model(path):
    model = Model.load(path)
    gains = model.gains_db()
    assert all(step > 0 for step in np.diff(gains))
    span_down, span_up = gains[8] - gains[0], gains[15] - gains[8]
    trim.check_spans(span_down, span_up)
    assert span_down > 1.5 and span_up > 1.5


# ----------------------------------------------------------------------------
# Model and transistors side by side
# ----------------------------------------------------------------------------

def test_compare_reads_both_benches():
    from easmix import compare
    lines = [
        "model ss_cold temp=27.0 vdd=1.8: gain_db=10.9, trim_code=7, trim_gain_db=10.95",
        "trim ss_cold temp=27.0 vdd=1.8: code=8, gain_db=10.87, span_down_db=2.1",
        "row trim_step, met on the schematic: 0.28 dB (at most 0.3) at ss_cold temp=27.0 vdd=1.8",
    ]
    figures = compare.read_figures(lines)
    row = compare.compare(figures, "ss_cold")
    assert (row["model_code"], row["transistor_code"], row["agree"]) == (7, 8, False)
    assert row["transistor_gain_db"] == 10.87


def test_compare_missing_or_garbled_fails():
    from easmix import compare
    with pytest.raises(compare.CompareError):
        compare.compare(compare.read_figures(["trim ff_hot: code=8, gain_db=11"]), "ff_hot")
    with pytest.raises(compare.CompareError):
        compare.read_figures(["model tt: trim_code=seven"])
