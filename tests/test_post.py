# ----------------------------------------------------------------------------
# test_post.py  Bench figures from written waveform files
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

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


def write_probe(path, frequency, gain, ro=100.0, rin=1e6):
    """Tian's probe data of a driver of gain -A(f) and output resistance ro."""
    v_forward = 1 / (1 + gain + ro / rin)
    v_return = v_forward - 1.0
    node = 1 / (1 / rin + (1 + gain) / ro)
    i_probe = 1 - node / rin
    columns = [frequency]
    for signal in (v_return, v_forward, i_probe):
        columns += [signal.real, signal.imag]
    write(path, columns)


def two_pole_gain(frequency, second):
    return 1000.0 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / second)


def buffer_margins(folder, capsys, beside, alone):
    frequency = np.logspace(1, 9, 321)
    write_probe(folder / "loop.dat", frequency, two_pole_gain(frequency, beside))
    write_probe(folder / "loop_alone.dat", frequency, two_pole_gain(frequency, alone))
    assert post.main(["buffer", "--dir", str(folder)]) == 0
    printed = capsys.readouterr().out
    return {name: float(printed.split(f"{name} =")[1].split()[0])
            for name in ("pm_deg", "pm_with_loop_deg", "pm_alone_deg")}


def test_buffer_margin_is_the_worse_of_both_runs_in_either_order(tmp_path, capsys):
    # unity near 786 kHz with the second pole at 1 MHz: 51.8 degrees;
    # at 10 MHz: about 85 degrees
    first = buffer_margins(tmp_path, capsys, 1e7, 1e6)
    assert first["pm_deg"] == pytest.approx(51.8, abs=0.6)
    assert first["pm_with_loop_deg"] > 80
    second = buffer_margins(tmp_path, capsys, 1e6, 1e7)
    assert second["pm_deg"] == pytest.approx(51.8, abs=0.6)
    assert second["pm_alone_deg"] > 80


def test_buffer_without_its_second_run_fails(tmp_path):
    frequency = np.logspace(1, 9, 321)
    write_probe(tmp_path / "loop.dat", frequency, two_pole_gain(frequency, 1e7))
    assert post.main(["buffer", "--dir", str(tmp_path)]) == 1


def test_buffer_beside_a_stronger_loop_keeps_the_driver_margin(tmp_path, capsys):
    frequency = np.logspace(1, 9, 321)
    weak = 0.5 / (1 + 1j * frequency / 1e6)
    write_probe(tmp_path / "loop.dat", frequency, weak)
    write_probe(tmp_path / "loop_alone.dat", frequency, two_pole_gain(frequency, 1e6))
    assert post.main(["buffer", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "pm_with_loop_deg" not in printed
    assert float(printed.split("pm_deg =")[1].split()[0]) == pytest.approx(51.8, abs=0.6)
    assert float(printed.split("dc_gain_with_loop_db =")[1].split()[0]) == pytest.approx(-6.02, abs=0.05)


def write_wake_iq(folder, common_modes, finals):
    enable = np.where(WAKE_TIME < EDGE, 0.0, 1.8)
    write(folder / "wake.dat", [WAKE_TIME, enable, *common_modes])
    write(folder / "final.dat", [[0.0], *[[final] for final in finals]])
    write(folder / "vdd.dat", [[0.0], [1.8]])


def settling(final, tau, start=1.8):
    decay = final + (start - final) * np.exp(-(WAKE_TIME - EDGE) / tau)
    return np.where(WAKE_TIME < EDGE, start, decay)


def wake_iq_printed(folder, capsys):
    assert post.main(["wake_iq", "--dir", str(folder)]) == 0
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


@pytest.mark.parametrize("later", ["i", "q"])
def test_wake_iq_takes_the_later_channel(tmp_path, capsys, later):
    # 0.1 us from 0.55 V off and 0.2 us from 0.5 V off: 0.401 and 0.782 us
    fast, slow = settling(1.25, 0.1e-6), settling(1.30, 0.2e-6)
    modes, finals = ([slow, fast], [1.30, 1.25]) if later == "i" else ([fast, slow], [1.25, 1.30])
    write_wake_iq(tmp_path, modes, finals)
    figures = wake_iq_printed(tmp_path, capsys)
    early = "q" if later == "i" else "i"
    assert figures[f"wake_{later}_us"] == pytest.approx(0.2 * math.log(50), abs=0.005)
    assert figures[f"wake_{early}_us"] == pytest.approx(0.1 * math.log(55), abs=0.005)
    assert figures["wake_us"] == figures[f"wake_{later}_us"]
    assert figures[f"final_cm_{later}_v"] == pytest.approx(1.30)


def test_wake_iq_dip_is_the_larger_and_each_channel_has_its_own_final(tmp_path, capsys):
    dip = 0.06 * np.exp(-((WAKE_TIME - 0.9e-6) / 0.05e-6) ** 2)
    modes = [settling(1.25, 0.1e-6) - dip / 2, settling(1.30, 0.1e-6) - dip]
    write_wake_iq(tmp_path, modes, [1.25, 1.30])
    figures = wake_iq_printed(tmp_path, capsys)
    assert figures["dip_q_mv"] == pytest.approx(60.0 - 500.0 * math.exp(-7.0), abs=0.1)
    assert figures["dip_i_mv"] == pytest.approx(30.0 - 550.0 * math.exp(-7.0), abs=0.1)
    assert figures["dip_mv"] == figures["dip_q_mv"]
    # the 60 mV dip puts Q outside its band until about 1 us
    assert figures["wake_q_us"] > 0.7


def test_wake_iq_fails_when_one_channel_never_settles(tmp_path, capsys):
    write_wake_iq(tmp_path, [settling(1.25, 0.1e-6), np.full_like(WAKE_TIME, 1.8)], [1.25, 1.25])
    assert post.main(["wake_iq", "--dir", str(tmp_path)]) == 1
    assert "outside the band" in capsys.readouterr().err


def test_wake_iq_missing_or_garbled_runs_fail(tmp_path):
    assert post.main(["wake_iq", "--dir", str(tmp_path)]) == 1
    write_wake_iq(tmp_path, [settling(1.25, 0.1e-6), settling(1.25, 0.1e-6)], [1.25, 1.25])
    (tmp_path / "final.dat").write_text("0 1.25\n")
    assert post.main(["wake_iq", "--dir", str(tmp_path)]) == 1
    write_wake_iq(tmp_path, [settling(1.25, 0.1e-6)], [1.25, 1.25])
    assert post.main(["wake_iq", "--dir", str(tmp_path)]) == 1
    write_wake_iq(tmp_path, [settling(1.25, 0.1e-6), settling(1.25, 0.1e-6)], [1.25, 1.25])
    (tmp_path / "wake.dat").write_text("0 0 1.8 1.8\n1e-9 0 1.8 nan?\n")
    assert post.main(["wake_iq", "--dir", str(tmp_path)]) == 1
