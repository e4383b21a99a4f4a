# ----------------------------------------------------------------------------
# test_measure.py  Known answers for the bench measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from easmix import measure


def uneven_time(stop, points, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()
    time[-1] = stop
    return time


# ----------------------------------------------------------------------------
# Tone amplitude and gain
# ----------------------------------------------------------------------------

def test_tone_amplitude_picks_one_tone_out_of_three():
    time = uneven_time(250e-9, 40000)
    signal = (0.37 * np.sin(2 * math.pi * 30e6 * time + 0.4)
              + 0.2 * np.sin(2 * math.pi * 2.4e9 * time)
              + 0.05 + 0.1 * np.sin(2 * math.pi * 2.43e9 * time))
    amplitude = measure.tone_amplitude(time, signal, 30e6, 150e-9, 250e-9)
    assert amplitude == pytest.approx(0.37, rel=2e-3)


def test_gain_has_the_sign_of_output_over_source():
    time = uneven_time(250e-9, 60000)
    output = 0.05 * np.sin(2 * math.pi * 30e6 * time)
    source = 0.01 * np.sin(2 * math.pi * 2.43e9 * time)
    gain = measure.conversion_gain_db(time, output, source, 30e6, 2.43e9, 150e-9, 250e-9)
    assert gain == pytest.approx(20 * math.log10(5), abs=0.02)

    swapped = 0.01 * np.sin(2 * math.pi * 30e6 * time)
    larger = 0.05 * np.sin(2 * math.pi * 2.43e9 * time)
    assert measure.conversion_gain_db(time, swapped, larger, 30e6, 2.43e9, 150e-9, 250e-9) \
        == pytest.approx(-20 * math.log10(5), abs=0.02)


def test_tone_amplitude_refuses_part_cycles_and_outside_windows():
    time = np.linspace(0, 250e-9, 5001)
    signal = np.sin(2 * math.pi * 30e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 30e6, 150e-9, 240e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 30e6, 200e-9, 300e-9)


def test_average_of_a_ramp():
    time = uneven_time(1.0, 1000)
    assert measure.average(time, 3 * time, 0.2, 0.6) == pytest.approx(1.2, rel=1e-9)


# ----------------------------------------------------------------------------
# Available power, intercept and compression
# ----------------------------------------------------------------------------

def test_available_power_of_a_known_emf():
    # 1 V peak behind 100 ohm makes 1/800 W available, 0.97 dBm
    assert measure.available_dbm(1.0, 100.0) == pytest.approx(10 * math.log10(1.25), abs=1e-9)
    assert measure.available_dbm(0.5, 100.0) == pytest.approx(10 * math.log10(1.25) - 6.0206, abs=1e-4)
    assert measure.emf_for_dbm(-30.0, 100.0) == pytest.approx(math.sqrt(8e-4), rel=1e-9)
    assert measure.available_dbm(measure.emf_for_dbm(-12.5, 100.0), 100.0) == pytest.approx(-12.5)


def test_available_power_of_no_emf_fails():
    for emf, ohms in ((0.0, 100.0), (-0.1, 100.0), (0.1, 0.0), (float("nan"), 100.0)):
        with pytest.raises(measure.MeasureError):
            measure.available_dbm(emf, ohms)
    with pytest.raises(measure.MeasureError):
        measure.emf_for_dbm(float("nan"), 100.0)


def test_intercept_of_known_products():
    # 40 dB between fundamental and product at -30 dBm: -10 dBm
    assert measure.intercept_dbm(-30.0, 0.1, 1e-3) == pytest.approx(-10.0)
    assert measure.intercept_dbm(-40.0, 0.05, 5e-5) == pytest.approx(-10.0)


def test_two_tone_intercept_takes_the_worse_product_either_way():
    assert measure.two_tone_intercept_dbm(-30.0, [0.1, 0.1], [1e-3, 2e-3]) \
        == pytest.approx(-10.0 - 10 * math.log10(2))
    assert measure.two_tone_intercept_dbm(-30.0, [0.1, 0.1], [2e-3, 1e-3]) \
        == pytest.approx(-10.0 - 10 * math.log10(2))


def test_intercept_of_missing_or_garbled_levels_fails():
    for fundamental, product in ((0.1, 0.0), (0.0, 1e-3), (1e-3, 0.1), (0.1, float("nan"))):
        with pytest.raises(measure.MeasureError):
            measure.intercept_dbm(-30.0, fundamental, product)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_intercept_dbm(-30.0, [0.1], [1e-3])


def test_product_slope_of_a_cubic_either_way():
    # 30 dB of product over 10 dB of input
    assert measure.product_slope([-40.0, -30.0], [1e-6, 10 ** 1.5 * 1e-6]) == pytest.approx(3.0)
    assert measure.product_slope([-30.0, -40.0], [10 ** 1.5 * 1e-6, 1e-6]) == pytest.approx(3.0)
    assert measure.product_slope([-40.0, -30.0], [10 ** 1.5 * 1e-6, 1e-6]) == pytest.approx(-3.0)
    with pytest.raises(measure.MeasureError):
        measure.product_slope([-30.0, -30.0], [1e-6, 1e-3])
    with pytest.raises(measure.MeasureError):
        measure.product_slope([-40.0, -30.0], [0.0, 1e-3])


def cubic_outputs(levels, knee_dbm):
    """A cubic's fundamental, a1 e (1 - e^2 / E^2) in volts of EMF e, with
    the 1 dB point where e^2 / E^2 = 1 - 10^(-1/20)."""
    emf = np.array([measure.emf_for_dbm(level, 100.0) for level in levels])
    scale = measure.emf_for_dbm(knee_dbm, 100.0) ** 2 / (1 - 10 ** (-1 / 20))
    return 5.0 * emf * (1 - emf ** 2 / scale)


def test_compression_point_of_a_cubic():
    levels = np.arange(-40.0, -10.0, 0.5)
    found = measure.compression_point_dbm(levels, cubic_outputs(levels, -18.0))
    assert found == pytest.approx(-18.0, abs=0.05)
    coarse = [-40.0, -30.0, -27.0, -24.0, -21.0, -18.5, -15.0, -12.0]
    assert measure.compression_point_dbm(coarse, cubic_outputs(coarse, -18.0)) \
        == pytest.approx(-18.0, abs=0.3)


def test_compression_sweep_short_of_the_point_or_garbled_fails():
    levels = [-40.0, -30.0, -25.0]
    with pytest.raises(measure.MeasureError):
        measure.compression_point_dbm(levels, cubic_outputs(levels, -10.0))
    rising = [-40.0, -30.0, -20.0, -10.0]
    outputs = cubic_outputs(rising, -18.0)
    with pytest.raises(measure.MeasureError):
        measure.compression_point_dbm(rising[::-1], outputs[::-1])
    with pytest.raises(measure.MeasureError):
        measure.compression_point_dbm(rising, outputs[:3])
    with pytest.raises(measure.MeasureError):
        measure.compression_point_dbm(rising, [0.1, 0.2, float("nan"), 0.3])
    with pytest.raises(measure.MeasureError):
        measure.compression_point_dbm(rising[:1], outputs[:1])


# ----------------------------------------------------------------------------
# Loop margin
# ----------------------------------------------------------------------------

def single_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


def test_phase_margin_of_one_pole_and_two_poles():
    frequency = np.logspace(1, 9, 321)
    margin = measure.phase_margin(frequency, single_pole(frequency, 100.0, 1e3))
    assert margin["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(99.995)), abs=0.2)
    assert margin["ugf_hz"] == pytest.approx(99.995e3, rel=0.01)
    assert margin["dc_gain_db"] == pytest.approx(40.0, abs=0.01)

    two = single_pole(frequency, 1000.0, 1e3) / (1 + 1j * frequency / 1e6)
    # unity near 786 kHz, where the second pole takes 38.2 degrees
    assert measure.phase_margin(frequency, two)["pm_deg"] == pytest.approx(51.8, abs=0.5)


def test_phase_margin_is_zero_for_positive_feedback():
    frequency = np.logspace(1, 9, 321)
    loop = single_pole(frequency, 100.0, 1e3)
    assert measure.phase_margin(frequency, -loop)["pm_deg"] == 0.0
    assert measure.phase_margin(frequency, -loop)["negative_feedback"] is False


def test_latched_positive_loop_without_crossing_has_zero_margin():
    frequency = np.logspace(1, 9, 321)
    margin = measure.phase_margin(frequency, -single_pole(frequency, 1e-8, 1e3))
    assert margin["pm_deg"] == 0.0 and margin["ugf_hz"] == 0.0
    assert margin["dc_gain_db"] == pytest.approx(-160.0, abs=0.01)


def test_negative_loop_below_unity_has_no_margin_when_allowed():
    frequency = np.logspace(1, 9, 321)
    margin = measure.phase_margin(frequency, single_pole(frequency, 0.5, 1e3), need_crossing=False)
    assert margin["pm_deg"] is None and margin["negative_feedback"] is True


def test_loop_below_unity_has_zero_margin_whatever_its_sign():
    frequency = np.logspace(1, 9, 321)
    for sign in (1, -1):
        margin = measure.phase_margin(frequency, sign * single_pole(frequency, 1e-6, 1e3))
        assert margin["pm_deg"] == 0.0 and margin["ugf_hz"] == 0.0


def test_phase_margin_needs_the_crossing_inside_the_sweep():
    frequency = np.logspace(1, 4, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, single_pole(frequency, 100.0, 1e3))


def test_tian_combination_of_an_ideal_voltage_loop():
    # Driver of gain -A and output resistance ro into a load rin: T = A rin/(rin+ro)
    gain, ro, rin = 1000.0, 100.0, 1000.0
    # voltage run: v(y) - v(x) = 1 and v(x) = -A v(y) - ro v(y)/rin
    v_forward = np.array([1 / (1 + gain + ro / rin)])
    v_return = v_forward - 1.0
    # current run: node voltage v, driver current (-A v - v)/ro, load v/rin
    v = 1 / (1 / rin + (1 + gain) / ro)
    i_probe = np.array([1 - v / rin])
    loop = measure.tian_loop_gain(v_return, v_forward, i_probe)
    assert loop[0].real == pytest.approx(gain * rin / (rin + ro), rel=1e-9)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    start = 0.2e-6
    signal = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / 100e-9))
    settle = measure.settling_time(time, signal, 1.0, 0.01, start)
    assert settle == pytest.approx(100e-9 * math.log(100), rel=0.01)


def test_settling_time_fails_when_the_band_is_never_held():
    time = np.linspace(0, 2e-6, 2001)
    stuck = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, stuck, 1.25, 0.01, 0.2e-6)
    ringing = 1.25 + 0.05 * np.sin(2 * math.pi * 5e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, ringing, 1.25, 0.01, 0.2e-6, hold=0.1e-6)


def test_first_crossing_in_both_directions():
    time = np.linspace(0, 1, 101)
    ramp = time * 2
    assert measure.first_crossing(time, ramp, 0.9) == pytest.approx(0.45)
    assert measure.first_crossing(time, 2 - ramp, 0.9, rising=False) == pytest.approx(0.55)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, ramp, 3.0)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_reading_missing_garbled_and_short_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0.0 1.0 2.0\n 1.0 3.0 4.0\n")
    time, (first, second) = measure.read_real(str(good), 2)
    assert list(second) == [2.0, 4.0]

    with pytest.raises(measure.MeasureError):
        measure.read_real(str(tmp_path / "missing.dat"), 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0.0 1.0 2.0\n 1.0 nan? 4.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_real(str(garbled), 2)
    short = tmp_path / "short.dat"
    short.write_text(" 0.0 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_real(str(short), 2)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_real(str(empty), 2)


def test_largest_dip_picks_the_deeper_in_both_orders():
    time = np.linspace(0, 1, 1001)
    shallow = 0.02 * np.exp(-((time - 0.3) / 0.02) ** 2)
    deep = 0.05 * np.exp(-((time - 0.7) / 0.02) ** 2)
    assert measure.largest_dip(time, 1.0 - shallow - deep, 1.0, 0.1) == pytest.approx(0.05, rel=1e-3)
    swapped = 0.05 * np.exp(-((time - 0.3) / 0.02) ** 2) + 0.02 * np.exp(-((time - 0.7) / 0.02) ** 2)
    assert measure.largest_dip(time, 1.0 - swapped, 1.0, 0.1) == pytest.approx(0.05, rel=1e-3)


def test_largest_dip_ignores_overshoot_and_time_before_start():
    time = np.linspace(0, 1, 1001)
    signal = np.where(time < 0.2, 0.5, 1.0 + 0.3 * np.exp(-time))
    assert measure.largest_dip(time, signal, 1.0, 0.2) == 0.0


def test_largest_dip_start_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.largest_dip(time, np.ones(11), 1.0, 2.0)


def test_period_average_removes_the_ripple_and_keeps_the_level():
    period = 1 / 2.4e9
    time = np.linspace(0, 200 * period, 40001)
    level = np.where(time < 100 * period, 1.0, 1.5)
    ripple = 0.05 * np.sin(2 * math.pi * time / period) + 0.03 * np.sin(4 * math.pi * time / period)
    t, smooth = measure.period_average(time, level + ripple, period, 5)
    late = t > 120 * period
    assert np.max(np.abs(smooth[late] - 1.5)) < 1e-3
    assert np.max(np.abs(smooth[t < 80 * period] - 1.0)) < 1e-3


def test_period_average_needs_a_run_longer_than_its_window():
    period = 1 / 2.4e9
    time = np.linspace(0, 3 * period, 301)
    with pytest.raises(measure.MeasureError):
        measure.period_average(time, np.ones(301), period, 5)
