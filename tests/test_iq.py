# ----------------------------------------------------------------------------
# test_iq.py  Known answers for the I/Q gain bench figures
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from easmix import measure, post

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
F_IF = post.F_IF
F_RF = post.F_RF
F_LO = 2.4e9
WINDOW = post.GAIN_WINDOW


def uneven_time(stop, points, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()
    time[-1] = stop
    return time


def tone(time, amplitude, degrees, frequency=F_IF):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


# ----------------------------------------------------------------------------
# Phasor
# ----------------------------------------------------------------------------

def test_phasor_amplitude_and_phase_of_one_tone_out_of_three():
    time = uneven_time(94e-9, 20000)
    signal = (tone(time, 0.37, 23.0) + tone(time, 0.2, 0.0, F_LO)
              + 0.05 + tone(time, 0.1, 40.0, F_RF))
    phasor = measure.tone_phasor(time, signal, F_IF, *WINDOW)
    assert abs(phasor) == pytest.approx(0.37, rel=2e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(23.0, abs=0.1)
    assert measure.tone_amplitude(time, signal, F_IF, *WINDOW) == pytest.approx(abs(phasor))


def test_phasor_of_a_sine_lags_its_cosine():
    time = np.linspace(0, 94e-9, 9401)
    phasor = measure.tone_phasor(time, 0.02 * np.sin(2 * math.pi * F_IF * time), F_IF, *WINDOW)
    assert abs(phasor) == pytest.approx(0.02, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-90.0, abs=0.05)


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

def phasors(lead_degrees, start=37.0):
    time = np.linspace(0, 94e-9, 9401)
    phasor_i = measure.tone_phasor(time, tone(time, 0.03, start), F_IF, *WINDOW)
    phasor_q = measure.tone_phasor(time, tone(time, 0.03, start + lead_degrees), F_IF, *WINDOW)
    return phasor_i, phasor_q


def test_q_leading_by_the_ideal_offset_has_no_error():
    assert measure.phase_error_deg(*phasors(90.0)) == pytest.approx(0.0, abs=0.01)
    assert measure.phase_error_deg(*phasors(90.0, start=-170.0)) == pytest.approx(0.0, abs=0.01)


def test_one_degree_either_side_keeps_its_sign():
    assert measure.phase_error_deg(*phasors(91.0)) == pytest.approx(1.0, abs=0.01)
    assert measure.phase_error_deg(*phasors(89.0)) == pytest.approx(-1.0, abs=0.01)


def test_crossed_or_lagging_q_reads_near_180():
    time = np.linspace(0, 94e-9, 9401)
    phasor_i = measure.tone_phasor(time, tone(time, 0.03, 37.0), F_IF, *WINDOW)
    crossed = measure.tone_phasor(time, -tone(time, 0.03, 37.0 + 90.0), F_IF, *WINDOW)
    assert abs(measure.phase_error_deg(phasor_i, crossed)) == pytest.approx(180.0, abs=0.01)
    assert abs(measure.phase_error_deg(*phasors(-90.0))) == pytest.approx(180.0, abs=0.01)
    assert measure.phase_error_deg(*phasors(-90.5)) == pytest.approx(179.5, abs=0.01)


def test_wrap_is_half_open():
    assert measure.wrap_degrees(180.0) == 180.0
    assert measure.wrap_degrees(-180.0) == 180.0
    assert measure.wrap_degrees(190.0) == pytest.approx(-170.0)
    assert measure.wrap_degrees(-450.0) == pytest.approx(-90.0)


def switching_mixer(lo_delay_degrees, f_rf=F_RF, crossed=False):
    """IF phasor of an RF sine times a limited LO, sin(w t - delay) switching."""
    time = np.linspace(0, 94e-9, 94001)
    rf = np.sin(2 * math.pi * f_rf * time)

    # tanh in place of a hard sign, because a sign's edges fall on the
    # interpolation grid and shift the IF phase by a few tenths of a degree
    lo = np.tanh(3.0 * np.sin(2 * math.pi * F_LO * time - math.radians(lo_delay_degrees)))
    if crossed:
        lo = -lo
    return measure.tone_phasor(time, rf * lo, abs(f_rf - F_LO), *WINDOW)


def test_ideal_offset_follows_from_the_mixing():
    # the bench drive: Q's LO lags I's by 90 degrees, RF above the LO
    phasor_i = switching_mixer(0.0)
    assert measure.phase_error_deg(phasor_i, switching_mixer(90.0)) == pytest.approx(0.0, abs=0.05)
    assert abs(measure.phase_error_deg(phasor_i, switching_mixer(90.0, crossed=True))) \
        == pytest.approx(180.0, abs=0.05)

    # RF below the LO turns the lead into a lag
    below = 2 * F_LO - F_RF
    assert abs(measure.phase_error_deg(switching_mixer(0.0, below), switching_mixer(90.0, below))) \
        == pytest.approx(180.0, abs=0.05)


def test_phase_of_no_tone_fails():
    for phasor_i, phasor_q in ((0j, 1j), (1 + 0j, 0j), (complex("nan"), 1j)):
        with pytest.raises(measure.MeasureError):
            measure.phase_error_deg(phasor_i, phasor_q)


# ----------------------------------------------------------------------------
# Image rejection
# ----------------------------------------------------------------------------

def test_image_rejection_of_a_one_degree_error():
    # equal gains: 20 log10(cot(phi / 2))
    assert measure.image_rejection_db(1.0, 1.0) == pytest.approx(41.18, abs=0.01)
    assert measure.image_rejection_db(1.0, -1.0) == pytest.approx(41.18, abs=0.01)
    assert measure.image_rejection_db(1.0, 2.0) == pytest.approx(35.16, abs=0.01)


def test_image_rejection_of_a_gain_ratio_in_both_orders():
    # no phase error: 20 log10((1 + g) / (g - 1)), 38.78 dB at 0.2 dB
    ratio = 10 ** (0.2 / 20)
    assert measure.image_rejection_db(ratio, 0.0) == pytest.approx(38.78, abs=0.01)
    assert measure.image_rejection_db(1 / ratio, 0.0) == pytest.approx(38.78, abs=0.01)


def test_image_rejection_of_crossed_q_is_negative():
    # 20 log10((g - 1) / (g + 1))
    assert measure.image_rejection_db(1.01, 180.0) == pytest.approx(-46.06, abs=0.01)
    assert measure.image_rejection_db(1 / 1.01, -180.0) == pytest.approx(-46.06, abs=0.01)


def test_image_rejection_of_garbled_inputs_fails():
    for ratio, error in ((0.0, 1.0), (-1.0, 1.0), (float("nan"), 1.0), (1.0, float("inf")),
                         (1.0, 0.0), (1.0, 180.0)):
        with pytest.raises(measure.MeasureError):
            measure.image_rejection_db(ratio, error)


# ----------------------------------------------------------------------------
# Post figures
# ----------------------------------------------------------------------------

def write_run(folder, amplitude_i, amplitude_q, lead_degrees=90.0, rf=8e-3):
    time = np.linspace(0, 94e-9, 9401)
    columns = [time, tone(time, amplitude_i, 12.0), tone(time, amplitude_q, 12.0 + lead_degrees),
               tone(time, rf, -60.0, F_RF)]
    np.savetxt(folder / "gain_iq.dat", np.column_stack(columns), fmt="%.12e")


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_gain_iq_figures_of_a_written_run(tmp_path, capsys):
    write_run(tmp_path, 0.028, 0.028, lead_degrees=91.0)
    assert post.main(["gain_iq", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)

    # Linear interpolation of the RF between 10 ps points reads it 0.2%
    # low, so both gains read 0.017 dB high.
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(3.5), abs=0.03)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(3.5), abs=0.03)
    assert figures["imbalance_db"] == pytest.approx(0.0, abs=0.005)
    assert figures["phase_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["image_rejection_db"] == pytest.approx(41.18, abs=0.05)
    assert figures["rf_mv"] == pytest.approx(8.0, rel=3e-3)


@pytest.mark.parametrize("amplitude_i, amplitude_q", [(0.028, 0.028 / 10 ** (0.2 / 20)),
                                                      (0.028 / 10 ** (0.2 / 20), 0.028)])
def test_unequal_gains_in_both_orders(tmp_path, capsys, amplitude_i, amplitude_q):
    write_run(tmp_path, amplitude_i, amplitude_q)
    assert post.main(["gain_iq", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["gain_i_db"] - figures["gain_q_db"] \
        == pytest.approx(math.copysign(0.2, amplitude_i - amplitude_q), abs=0.005)
    assert figures["imbalance_db"] == pytest.approx(0.2, abs=0.005)
    assert figures["image_rejection_db"] == pytest.approx(38.78, abs=0.05)


def test_crossed_q_fails_its_rows(tmp_path, capsys):
    write_run(tmp_path, 0.028, -0.0279)
    assert post.main(["gain_iq", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["phase_error_deg"] == pytest.approx(180.0, abs=0.02)
    assert figures["image_rejection_db"] < 0


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        post.gain_iq_figures(str(tmp_path))
    write_run(tmp_path, 0.028, 0.028)
    text = (tmp_path / "gain_iq.dat").read_text().splitlines()
    text[5000] = text[5000].replace("e", "x", 1)
    (tmp_path / "gain_iq.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post.gain_iq_figures(str(tmp_path))
    np.savetxt(tmp_path / "gain_iq.dat", np.zeros((100, 3)))
    with pytest.raises(measure.MeasureError, match="fields"):
        post.gain_iq_figures(str(tmp_path))


@pytest.mark.parametrize("content", [None, "0 1 2 3\n1e-9 nan 2 3\n", "0 0 0 0\n1e-7 0 0 0\n"])
def test_post_exits_non_zero_on_a_bad_run(tmp_path, content):
    if content is not None:
        (tmp_path / "gain_iq.dat").write_text(content)
    result = subprocess.run([sys.executable, "-m", "easmix.post", "gain_iq", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("gain_iq: ")
    assert "gain_i_db" not in result.stdout
