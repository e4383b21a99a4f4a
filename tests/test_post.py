# ----------------------------------------------------------------------------
# test_post.py  Bench figures from written waveform files
# ----------------------------------------------------------------------------

import math

import numpy as np

from easmix import post


def write(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def test_gain_from_a_written_run(tmp_path, capsys):
    time = np.linspace(0, 160e-9, 32001)
    if_diff = 0.0355 * np.sin(2 * math.pi * 30e6 * time)
    rf_diff = 0.01 * np.sin(2 * math.pi * 2.43e9 * time)
    write(tmp_path / "gain.dat", [time, if_diff, rf_diff])
    assert post.main(["gain", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("gain_db =")[1].split()[0])
    assert abs(value - 20 * math.log10(3.55)) < 0.02


WAKE_TIME = np.linspace(0, 2.5e-6, 2501)
EDGE = 0.2e-6


def write_wake(folder, common_mode, final=1.25):
    enable = np.where(WAKE_TIME < EDGE, 0.0, 1.8)
    write(folder / "wake.dat", [WAKE_TIME, enable, common_mode])
    write(folder / "final.dat", [[0.0], [final]])
    write(folder / "vdd.dat", [[0.0], [1.8]])


def test_wake_from_a_written_run(tmp_path, capsys):
    decay = 1.25 + 0.55 * np.exp(-(WAKE_TIME - EDGE) / 0.1e-6)
    write_wake(tmp_path, np.where(WAKE_TIME < EDGE, 1.8, decay))
    assert post.main(["wake", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("wake_us =")[1].split()[0])
    assert abs(value - 0.1 * math.log(55)) < 0.005


def test_wake_dip_below_final(tmp_path, capsys):
    decay = 1.25 + 0.55 * np.exp(-(WAKE_TIME - EDGE) / 0.1e-6)
    dip = 0.08 * np.exp(-((WAKE_TIME - 0.9e-6) / 0.05e-6) ** 2)
    write_wake(tmp_path, np.where(WAKE_TIME < EDGE, 1.8, decay) - dip)
    assert post.main(["wake", "--dir", str(tmp_path)]) == 0
    value = float(capsys.readouterr().out.split("dip_mv =")[1].split()[0])
    assert abs(value - (80.0 - 550.0 * math.exp(-7.0))) < 0.1


def test_wake_fails_when_the_outputs_never_move(tmp_path, capsys):
    write_wake(tmp_path, np.full_like(WAKE_TIME, 1.8))
    assert post.main(["wake", "--dir", str(tmp_path)]) == 1
    assert "outside the band" in capsys.readouterr().err


def test_missing_and_garbled_runs_fail(tmp_path):
    assert post.main(["gain", "--dir", str(tmp_path)]) == 1
    (tmp_path / "loop.dat").write_text("1 2 3\n4 five 6\n")
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1
