# ----------------------------------------------------------------------------
# measure.py  Tone amplitude, intercept, loop margin and settling
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot be made from the data given."""


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_columns(path, columns):
    """Read an ngspice wrdata file holding `columns` numeric columns."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    return data


def read_real(path, signals):
    """Read wrdata output (wr_singlescale) of `signals` real vectors."""
    data = read_columns(path, 1 + signals)
    return data[:, 0], [data[:, 1 + index] for index in range(signals)]


def read_complex(path, signals):
    """Read wrdata output (wr_singlescale) of `signals` complex vectors."""
    data = read_columns(path, 1 + 2 * signals)
    scale = data[:, 0]
    return scale, [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(signals)]


# ----------------------------------------------------------------------------
# Tone amplitude
# ----------------------------------------------------------------------------

def tone_phasor(time, signal, frequency, start, stop, points=20000):
    """Complex amplitude of one tone over [start, stop], a whole number of its cycles.

    A cos(2 pi f t + phi) gives A exp(j phi), with the phase taken from t = 0.
    The transient's uneven time points are interpolated on a uniform grid
    before a single-bin DFT.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise MeasureError("time and signal differ in length or are empty")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")

    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"window holds {cycles:.6f} cycles of {frequency:g} Hz, not a whole number")

    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    kernel = np.exp(-2j * math.pi * frequency * grid)
    return complex(2.0 * np.dot(samples, kernel) / points)


def tone_amplitude(time, signal, frequency, start, stop, points=20000):
    """Peak amplitude of one tone over [start, stop], a whole number of its cycles."""
    return abs(tone_phasor(time, signal, frequency, start, stop, points))


def conversion_gain_db(time, output, source, f_if, f_rf, start, stop):
    """Gain from the RF amplitude of `source` to the IF amplitude of `output`."""
    a_if = tone_amplitude(time, output, f_if, start, stop)
    a_rf = tone_amplitude(time, source, f_rf, start, stop)
    if a_rf <= 0 or a_if <= 0:
        raise MeasureError("a tone amplitude is zero")
    return 20.0 * math.log10(a_if / a_rf)


# ----------------------------------------------------------------------------
# Quadrature accuracy
# ----------------------------------------------------------------------------

# IF phase is RF phase less LO phase (RF above the LO), so Q's 90 degree LO lag is an IF lead
IDEAL_Q_LEAD_DEG = 90.0


def wrap_degrees(angle):
    """An angle in degrees brought into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def phase_error_deg(phasor_i, phasor_q, ideal=IDEAL_Q_LEAD_DEG):
    """Phase of Q less that of I, less the ideal lead, signed.

    The sign is kept until the end, so that a Q channel whose LO pins are
    crossed reads near 180 degrees and never as a small error.
    """
    if not (np.isfinite(phasor_i) and np.isfinite(phasor_q)) or phasor_i == 0 or phasor_q == 0:
        raise MeasureError(f"no phase from phasors {phasor_i:g} and {phasor_q:g}")
    lead = math.degrees(np.angle(phasor_q) - np.angle(phasor_i))
    return wrap_degrees(lead - ideal)


def image_rejection_db(gain_ratio, phase_error):
    """Image rejection of an I/Q pair with amplitude ratio `gain_ratio` and
    `phase_error` in degrees."""
    if not (math.isfinite(gain_ratio) and gain_ratio > 0 and math.isfinite(phase_error)):
        raise MeasureError(f"no image rejection from gain ratio {gain_ratio:g} and phase {phase_error:g}")
    cross = 2.0 * gain_ratio * math.cos(math.radians(phase_error))
    wanted = 1.0 + cross + gain_ratio ** 2
    image = 1.0 - cross + gain_ratio ** 2
    if wanted <= 0 or image <= 0:
        raise MeasureError(f"gain ratio {gain_ratio:g} and phase {phase_error:g} leave a zero sideband")
    return 10.0 * math.log10(wanted / image)


def average(time, signal, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.interp(t, time, signal)
    return float(np.trapezoid(y, t) / (stop - start))


# ----------------------------------------------------------------------------
# Intercept and compression
# ----------------------------------------------------------------------------

def available_dbm(emf, source_ohms):
    """Power available from a source of peak EMF `emf` behind `source_ohms`."""
    if not (math.isfinite(emf) and emf > 0) or not (math.isfinite(source_ohms) and source_ohms > 0):
        raise MeasureError(f"no available power from {emf:g} V behind {source_ohms:g} ohm")
    return 10.0 * math.log10(emf ** 2 / (8.0 * source_ohms) / 1e-3)


def emf_for_dbm(power_dbm, source_ohms):
    """Peak EMF that makes `power_dbm` available behind `source_ohms`."""
    if not math.isfinite(power_dbm) or not (math.isfinite(source_ohms) and source_ohms > 0):
        raise MeasureError(f"no EMF for {power_dbm:g} dBm behind {source_ohms:g} ohm")
    return math.sqrt(8.0 * source_ohms * 1e-3 * 10.0 ** (power_dbm / 10.0))


def intercept_dbm(input_dbm, fundamental, product):
    """Input intercept of one third-order product against its fundamental.

    `input_dbm` is the level of each tone, `fundamental` and `product` are
    amplitudes at the output. The product rises 3 dB per dB against the
    fundamental's 1 dB, so the lines meet half their gap above the input.
    """
    values = (input_dbm, fundamental, product)
    if not all(math.isfinite(value) for value in values) or fundamental <= 0 or product <= 0:
        raise MeasureError(f"no intercept from {fundamental:g} and {product:g} at {input_dbm:g} dBm")
    if product >= fundamental:
        raise MeasureError(f"product {product:g} is not below its fundamental {fundamental:g}")
    return input_dbm + 10.0 * math.log10(fundamental / product)


def two_tone_intercept_dbm(input_dbm, fundamentals, products):
    """Lower of the intercepts of the lower and upper products, each against
    the fundamental beside it: (f1, f2) and (2 f1 - f2, 2 f2 - f1)."""
    if len(fundamentals) != 2 or len(products) != 2:
        raise MeasureError("two fundamentals and two products are needed")
    return min(intercept_dbm(input_dbm, fundamental, product)
               for fundamental, product in zip(fundamentals, products))


def product_slope(levels_dbm, products):
    """dB of a product per dB of input between two input levels."""
    if len(levels_dbm) != 2 or len(products) != 2:
        raise MeasureError("a slope needs two levels and two products")
    (low, high), (low_product, high_product) = levels_dbm, products
    if not all(math.isfinite(value) for value in (low, high, low_product, high_product)):
        raise MeasureError("a level or product is not finite")
    if min(low_product, high_product) <= 0 or abs(high - low) < 1e-3:
        raise MeasureError(f"no slope from {products} at {levels_dbm} dBm")
    return 20.0 * math.log10(high_product / low_product) / (high - low)


def compression_point_dbm(levels_dbm, outputs, drop_db=1.0):
    """Input level where the gain has fallen `drop_db` below the gain at the
    lowest level, interpolated between the two levels that bracket it.

    `outputs` are output amplitudes at rising input levels. A sweep that
    never falls that far fails, since it says nothing of the point.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.size < 2 or levels.size != outputs.size:
        raise MeasureError("a compression sweep needs two levels or more, each with its output")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(outputs))) or np.any(outputs <= 0):
        raise MeasureError("a compression sweep holds an output that is not a positive number")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("compression sweep levels do not rise")

    gain = 20.0 * np.log10(outputs) - levels
    fall = gain[0] - gain
    beyond = np.nonzero(fall >= drop_db)[0]
    if beyond.size == 0:
        raise MeasureError(f"the gain falls only {fall.max():.3f} dB up to {levels[-1]:g} dBm, "
                           f"short of {drop_db:g} dB")
    k = beyond[0]
    weight = (drop_db - fall[k - 1]) / (fall[k] - fall[k - 1])
    return float(levels[k - 1] + weight * (levels[k] - levels[k - 1]))


# ----------------------------------------------------------------------------
# Loop gain from Tian's probe
# ----------------------------------------------------------------------------

def tian_loop_gain(v_return, v_forward, i_probe):
    """Loop gain T from the two runs of Tian's probe.

    Run 1 injects 1 V between the driver side x and the load side y:
    `v_return` is v(x) and `v_forward` is v(y). Run 2 injects 1 A into y:
    `i_probe` is the current into the probe source's positive terminal (y).
    """
    v_return = np.asarray(v_return, dtype=complex)
    v_forward = np.asarray(v_forward, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if np.any(v_forward == 0) or np.any(i_probe == 1):
        raise MeasureError("probe data has a zero denominator")
    t_voltage = -v_return / v_forward
    t_current = i_probe / (1.0 - i_probe)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(frequency, loop_gain, sign_frequency=100.0, need_crossing=True):
    """Phase margin in degrees, and the dc gain and unity-gain frequency.

    The margin is 0 unless the loop gain at `sign_frequency` is that of
    negative feedback (real part positive), because a swapped loop shows the
    same magnitude with a margin 180 degrees off. A loop whose gain stays
    below unity has a margin of 0, or None when `need_crossing` is false, and
    a unity-gain frequency of 0.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.size != loop_gain.size:
        raise MeasureError("loop gain needs matching frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")
    if not frequency[0] <= sign_frequency <= frequency[-1]:
        raise MeasureError(f"sweep does not hold {sign_frequency:g} Hz")

    at_sign = np.interp(np.log(sign_frequency), np.log(frequency), loop_gain.real)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * round(phase[0] / 360.0)

    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if magnitude[0] < 1.0 or below.size == 0:
        # A loop latched at a rail keeps a trace of gain whose sign still
        # decides. One that never reaches unity holds nothing, and beside a
        # stronger loop (need_crossing false) it has no margin to judge.
        latched = at_sign <= 0
        if not latched and np.any(magnitude >= 1.0):
            raise MeasureError("loop gain never crosses unity inside the sweep")
        return {
            "pm_deg": 0.0 if latched or need_crossing else None,
            "dc_gain_db": 20.0 * math.log10(magnitude[0]),
            "ugf_hz": 0.0,
            "negative_feedback": not latched,
        }
    k = below[0]
    weight = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    log_f = math.log(frequency[k]) + weight * (math.log(frequency[k + 1]) - math.log(frequency[k]))
    crossing_phase = phase[k] + weight * (phase[k + 1] - phase[k])

    margin = 180.0 + crossing_phase if at_sign > 0 else 0.0
    return {
        "pm_deg": max(margin, 0.0),
        "dc_gain_db": 20.0 * math.log10(magnitude[0]),
        "ugf_hz": math.exp(log_f),
        "negative_feedback": bool(at_sign > 0),
    }


def gain_at(frequency, loop_gain, at):
    """Loop gain magnitude in dB at one frequency inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"sweep does not hold {at:g} Hz")
    magnitude = np.interp(np.log(at), np.log(frequency), np.log(np.abs(loop_gain)))
    return 20.0 * magnitude / math.log(10.0)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settling_time(time, signal, final, band, start, hold=0.0):
    """Time from `start` until `signal` enters final +- band and stays there.

    Fails when the signal is not inside the band for at least `hold` at the
    end of the run, because then the run shows no settling at all.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise MeasureError("time and signal differ in length or are empty")
    if band <= 0:
        raise MeasureError("band must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start is outside the run")

    after = time >= start
    t = time[after]
    outside = np.abs(signal[after] - final) > band
    if outside[-1]:
        raise MeasureError(f"signal ends {signal[-1] - final:+.4g} from final, outside the band")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if t[-1] - t[last + 1] < hold:
        raise MeasureError(f"signal is inside the band for only {t[-1] - t[last + 1]:.3g} s at the end")
    return float(t[last + 1] - start)


def largest_dip(time, signal, final, start):
    """Largest excursion of `signal` below `final` from `start` on, 0 if none."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise MeasureError("time and signal differ in length or are empty")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start is outside the run")
    return float(max(0.0, np.max(final - signal[time >= start])))


def period_average(time, signal, period, periods=5, points=50):
    """Moving average over whole periods, on a uniform grid, centred.

    Removes a ripple at the period and its harmonics, such as the LO's at the
    IF common mode, so that settling can be judged on what remains.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise MeasureError("time and signal differ in length or are empty")
    if period <= 0 or periods < 1:
        raise MeasureError("period and periods must be positive")
    width = periods * points
    grid = np.arange(time[0], time[-1], period / points)
    if grid.size <= width:
        raise MeasureError("run is shorter than the averaging window")
    smooth = np.convolve(np.interp(grid, time, signal), np.ones(width) / width, mode="valid")
    return grid[width // 2: width // 2 + smooth.size], smooth


def first_crossing(time, signal, level, rising=True):
    """Time of the first crossing of `level` in the given direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if rising:
        hits = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        hits = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    if hits.size == 0:
        raise MeasureError(f"signal never crosses {level:g}")
    k = hits[0]
    return float(time[k] + (time[k + 1] - time[k]) * (-signal[k]) / (signal[k + 1] - signal[k]))
