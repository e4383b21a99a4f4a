# ----------------------------------------------------------------------------
# test_plots.py  Data readers of the datasheet plots
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_iq  # noqa: E402
import plot_loop  # noqa: E402
import plot_noise  # noqa: E402
import plot_style  # noqa: E402
import plot_sweep  # noqa: E402
import plot_wake  # noqa: E402

from easmix.measure import MeasureError  # noqa: E402


def write(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# ----------------------------------------------------------------------------
# Run description
# ----------------------------------------------------------------------------

RUN_DECK = """\
* run at ss, 1.62 V, -40 C, res high, cap high
.option seed=1
.temp -40.0
.param vdd=1.62
.param code=15.0
.include cells.spice
.param code=8 lo_amp=0
"""


def test_run_is_described_from_its_folder(tmp_path):
    folder = tmp_path / "ss_cold_code_15.0"
    folder.mkdir()
    (folder / "run.sp").write_text(RUN_DECK)
    (folder / "cells.spice").write_text("* easmix_core, extracted by Magic\n")
    run = plot_style.describe(str(folder))
    assert run == {"corner": "ss_cold", "vdd": 1.62, "temp": -40.0, "code": 15, "core": "extracted core"}
    assert plot_style.run_label(run) == "ss_cold, 1.62 V, -40 C, code 15"


def test_run_without_its_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="run.sp"):
        plot_style.describe(str(tmp_path))


# ----------------------------------------------------------------------------
# Noise sweep
# ----------------------------------------------------------------------------

def test_noise_reduction_at_10k(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    write(tmp_path / "noise_sweep.dat", [frequency, [30e-9, 10e-9, 10e-9], [1e-6, 100e-9, 10e-9]])
    frequency, closed, held = plot_noise.read_noise(str(tmp_path))
    assert plot_noise.reduction_db(frequency, closed, held) == pytest.approx(20.0)
    assert plot_noise.reduction_db(frequency, closed, held, 1e5) == pytest.approx(0.0, abs=1e-9)


def test_noise_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plot_noise.read_noise(str(tmp_path))
    (tmp_path / "noise_sweep.dat").write_text("1e3 1e-8 1e-7\n1e4 nan-ish 1e-7\n")
    with pytest.raises(MeasureError):
        plot_noise.read_noise(str(tmp_path))
    write(tmp_path / "noise_sweep.dat", [[1e4, 1e3, 1e5], [1e-8] * 3, [1e-7] * 3])
    with pytest.raises(MeasureError, match="does not increase"):
        plot_noise.read_noise(str(tmp_path))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole(frequency, dc_gain=1000.0, first=1e3, second=2e6):
    s = 1j * np.asarray(frequency)
    return dc_gain / ((1 + s / first) * (1 + s / second))


def write_tian(folder, frequency, loop_gain):
    """Probe data that Tian's formula turns back into loop_gain.

    The voltage run is given twice the loop gain and the current run the
    value that the formula then needs.
    """
    t_voltage = 2.0 * loop_gain
    t_current = (loop_gain * t_voltage + 2.0 * loop_gain + 1.0) / (t_voltage - loop_gain)
    v_return = -t_voltage
    v_forward = np.ones_like(loop_gain)
    i_probe = t_current / (1.0 + t_current)
    write(folder / "loop.dat", [frequency, v_return.real, v_return.imag, v_forward.real, v_forward.imag,
                                i_probe.real, i_probe.imag])


def test_loop_gain_and_margin_of_two_poles(tmp_path):
    frequency = np.logspace(1, 9, 161)
    write_tian(tmp_path, frequency, two_pole(frequency))
    frequency, loop_gain, phase, margin = plot_loop.read_loop(str(tmp_path))
    assert np.allclose(loop_gain, two_pole(frequency), rtol=1e-9)

    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    expected = 180.0 - math.degrees(math.atan(low / 1e3) + math.atan(low / 2e6))
    assert margin["ugf_hz"] == pytest.approx(low, rel=0.01)
    assert margin["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert np.allclose(phase, -np.degrees(np.arctan(frequency / 1e3) + np.arctan(frequency / 2e6)))


def test_loop_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plot_loop.read_loop(str(tmp_path))
    (tmp_path / "loop.dat").write_text("10 -1 0 1 0 0.5\n")
    with pytest.raises(MeasureError, match="fields"):
        plot_loop.read_loop(str(tmp_path))


# ----------------------------------------------------------------------------
# Wake
# ----------------------------------------------------------------------------

WAKE_TIME = np.linspace(0, 2.5e-6, 2501)
EDGE = 0.2e-6


def write_wake(folder, common_mode, final=1.25):
    enable = np.where(WAKE_TIME < EDGE, 0.0, 1.8)
    write(folder / "wake.dat", [WAKE_TIME, enable, common_mode])
    write(folder / "final.dat", [[0.0], [final]])
    write(folder / "vdd.dat", [[0.0], [1.8]])


def test_wake_time_of_one_decay(tmp_path):
    decay = 1.25 + 0.55 * np.exp(-(WAKE_TIME - EDGE) / 0.1e-6)
    write_wake(tmp_path, np.where(WAKE_TIME < EDGE, 1.8, decay))
    wave = plot_wake.read_wake(str(tmp_path))
    assert wave["final"] == pytest.approx(1.25)
    assert wave["start"] == pytest.approx(EDGE, abs=1e-9)
    assert wave["wake"] == pytest.approx(0.1e-6 * math.log(55), abs=5e-9)
    assert wave["common_mode"].size == WAKE_TIME.size


def test_wake_missing_or_garbled_fails(tmp_path):
    decay = 1.25 + 0.55 * np.exp(-(WAKE_TIME - EDGE) / 0.1e-6)
    write_wake(tmp_path, np.where(WAKE_TIME < EDGE, 1.8, decay))
    (tmp_path / "final.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        plot_wake.read_wake(str(tmp_path))
    write(tmp_path / "final.dat", [[0.0, 1.0], [1.25, 1.26]])
    with pytest.raises(MeasureError, match="one value"):
        plot_wake.read_wake(str(tmp_path))


# ----------------------------------------------------------------------------
# I/Q waveforms
# ----------------------------------------------------------------------------

def write_iq(folder, lead_degrees=90.0):
    time = np.linspace(0, 94e-9, 9401)
    phase = 2 * math.pi * 30e6 * time
    if_i = 0.028 * np.cos(phase)
    if_q = 0.014 * np.cos(phase + math.radians(lead_degrees))
    write(folder / "gain_iq.dat", [time, if_i, if_q, 0.008 * np.sin(2 * math.pi * 2.43e9 * time)])


def test_iq_waveforms_over_one_if_cycle(tmp_path):
    write_iq(tmp_path, lead_degrees=92.0)
    wave = plot_iq.read_iq(str(tmp_path))
    assert wave["time"][0] == pytest.approx(0.0, abs=1e-12)
    assert wave["time"][-1] == pytest.approx(1 / 30e6, abs=20e-12)
    assert np.allclose(wave["tone_i"], wave["i"], atol=1e-6)
    assert np.allclose(wave["tone_q"], wave["q"], atol=1e-6)
    assert wave["figures"]["gain_i_db"] - wave["figures"]["gain_q_db"] == pytest.approx(6.02, abs=0.01)
    assert wave["figures"]["phase_error_signed_deg"] == pytest.approx(2.0, abs=0.02)


def test_iq_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plot_iq.read_iq(str(tmp_path))
    write(tmp_path / "gain_iq.dat", [np.linspace(0, 94e-9, 101), np.ones(101), np.ones(101)])
    with pytest.raises(MeasureError, match="fields"):
        plot_iq.read_iq(str(tmp_path))


def test_iq_missing_data_exits_non_zero(tmp_path, capsys):
    assert plot_iq.main([str(tmp_path / "none"), str(tmp_path / "out.png")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


# ----------------------------------------------------------------------------
# Trim sweep record
# ----------------------------------------------------------------------------

def sweep_record(codes):
    return "".join(f"tt  code {code:2d}  gain {8.5 + 0.25 * code:7.3f} dB  beta 0.2\n" for code in codes) \
        + "largest_step_db = 0.2500\n"


def test_sweep_gain_at_each_code(tmp_path):
    path = tmp_path / "trim_sweep_tt.txt"
    path.write_text(sweep_record(range(16)))
    corner, codes, gains = plot_sweep.read_sweep(str(path))
    assert corner == "tt"
    assert codes == list(range(16))
    assert gains[8] == pytest.approx(10.5)


def test_sweep_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "trim_sweep_tt.txt"
    with pytest.raises(MeasureError, match="cannot read"):
        plot_sweep.read_sweep(str(path))
    path.write_text(sweep_record(range(15)))
    with pytest.raises(MeasureError, match="expected 0 to 15"):
        plot_sweep.read_sweep(str(path))
    path.write_text(sweep_record(range(16)).replace("gain  10.500", "gain  1-0.5"))
    with pytest.raises(MeasureError):
        plot_sweep.read_sweep(str(path))


# ----------------------------------------------------------------------------
# Exit status
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script", [plot_loop, plot_noise, plot_wake, plot_sweep])
def test_missing_data_exits_non_zero(tmp_path, capsys, script):
    assert script.main([str(tmp_path / "none"), str(tmp_path / "out.png")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
