# ----------------------------------------------------------------------------
# two_tone.py  Intercept and compression from tone runs
# ----------------------------------------------------------------------------

import glob
import math
import os

from easmix import measure

F_LO = 2.4e9
TONES = (2.43e9, 2.44e9)
SOURCE_OHMS = 100.0                # differential RF source
STEP = 10e-12
# One period of the 10 MHz tone spacing after the IF has settled, so the
# window holds whole cycles of every tone, product and LO harmonic
WINDOW = (60e-9, 160e-9)
TONE_MATCH_DB = 0.1                # the two tones of a pair, available power


def if_frequency(frequency):
    return abs(frequency - F_LO)


FUNDAMENTALS = tuple(if_frequency(tone) for tone in TONES)
PRODUCTS = (if_frequency(2 * TONES[0] - TONES[1]), if_frequency(2 * TONES[1] - TONES[0]))


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def read_run(path):
    """IF amplitudes and each tone's available power from one run's file,
    which holds the IF difference and the two tones' source EMFs."""
    time, (if_pins, first_emf, second_emf) = measure.read_real(path, 3)
    if time[-1] < WINDOW[1] * (1 - 1e-6):
        raise measure.MeasureError(f"{path} ends at {time[-1]:g} s, before the window closes")

    def amplitude(signal, frequency):
        return measure.tone_amplitude(time, signal, frequency, *WINDOW)

    levels = []
    for signal, tone in ((first_emf, TONES[0]), (second_emf, TONES[1])):
        emf = amplitude(signal, tone)
        levels.append(measure.available_dbm(emf, SOURCE_OHMS) if emf > 0 else -math.inf)
    return {
        "levels_dbm": levels,
        "fundamentals": [float(amplitude(if_pins, frequency)) for frequency in FUNDAMENTALS],
        "products": [float(amplitude(if_pins, frequency)) for frequency in PRODUCTS],
    }


def pair_level(run, path):
    """The level of each tone of a pair, which must agree."""
    first, second = run["levels_dbm"]
    if not (math.isfinite(first) and math.isfinite(second)) or abs(first - second) > TONE_MATCH_DB:
        raise measure.MeasureError(f"{path}: tones at {first:.2f} and {second:.2f} dBm, not a pair")
    return (first + second) / 2


def intercept(path):
    """Input intercept of one two-tone run, the lower of its two products,
    and the run's tone level and products."""
    run = read_run(path)
    level = pair_level(run, path)
    return (measure.two_tone_intercept_dbm(level, run["fundamentals"], run["products"]),
            level, run["products"])


# ----------------------------------------------------------------------------
# Recorded bench
# ----------------------------------------------------------------------------

def slope_of(low, high):
    """Product slope between two pair runs, the one of the two products
    farther from 3 dB per dB."""
    (_, low_level, low_products), (_, high_level, high_products) = low, high
    slopes = [measure.product_slope([low_level, high_level], [below, above])
              for below, above in zip(low_products, high_products)]
    return max(slopes, key=lambda slope: abs(slope - 3))


def compression(paths):
    """Input 1 dB compression point of single-tone runs at rising levels."""
    points = []
    for path in paths:
        run = read_run(path)
        level, second = run["levels_dbm"]
        if math.isfinite(second):
            raise measure.MeasureError(f"{path}: a compression run holds a second tone")
        points.append((level, run["fundamentals"][0]))
    points.sort()
    return measure.compression_point_dbm([level for level, _ in points],
                                         [output for _, output in points])


def bench_figures(folder):
    pair_runs = glob.glob(os.path.join(folder, "two_tone_*.dat"))
    if len(pair_runs) != 2:
        raise measure.MeasureError(f"{folder} holds {len(pair_runs)} two-tone runs, expected two")
    low, high = sorted((intercept(path) for path in pair_runs), key=lambda pair: pair[1])
    sweep = glob.glob(os.path.join(folder, "compression_*.dat"))
    if len(sweep) < 3:
        raise measure.MeasureError(f"{folder} holds {len(sweep)} compression runs, "
                                   "expected three or more")
    return {
        "iip3_dbm": min(low[0], high[0]),
        "iip3_low_dbm": low[0],
        "iip3_high_dbm": high[0],
        "tone_low_dbm": low[1],
        "tone_high_dbm": high[1],
        "im3_slope": slope_of(low, high),
        "p1db_dbm": compression(sweep),
        "compression_levels": len(sweep),
    }
