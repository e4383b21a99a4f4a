# ----------------------------------------------------------------------------
# model.py  Behavioural model of gain, loop and common-mode noise
# ----------------------------------------------------------------------------

import json
import math

import numpy as np

from easmix import measure
from easmix.measure import MeasureError

SOURCE_OHMS = 100.0                # differential RF source
NOISE_FREQUENCY = 10e3
PLANT_PATHS = ("core", "input", "bench", "logic")
IIP3_FIT_SPAN = 0.15               # V, differential gate voltage


class Model:
    """The mixer at one corner, from one set of block simulations."""

    def __init__(self, parameters):
        try:
            self.vdd = float(parameters["vdd"])
            self.lo_amp = float(parameters["lo_amp"])
            self.codes = parameters["codes"]
            self.loop = parameters["loop"]
            self.loop_codes = parameters["loop_codes"]
            self.dynamic_codes = parameters["dynamic_codes"]
            self.two_tone = parameters["two_tone"]
            self.two_tone_code = int(self.two_tone["code"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"model parameters lack {error}") from error
        if len(self.codes) != 16 or [point["code"] for point in self.codes] != list(range(16)):
            raise MeasureError("model parameters need codes 0 to 15 in order")
        if len(self.loop) != len(self.loop_codes) or len(self.loop) < 2:
            raise MeasureError("model parameters need the loop at two codes or more")

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                return cls(json.load(handle))
        except (OSError, ValueError) as error:
            raise MeasureError(f"cannot read model parameters {path}: {error}") from error

    # ------------------------------------------------------------------------
    # Operating point
    # ------------------------------------------------------------------------

    def drop(self, code):
        """Vd, the load drop that the loop holds: VDD less the DAC tap."""
        return self.vdd - self.codes[code]["vref"]

    def branch_current(self, code):
        return self.codes[code]["load_current"] / 2

    def load_resistance(self, code):
        return self.drop(code) / self.branch_current(code)

    def pair_gm(self, code):
        """Differential transconductance of the RF pair, quad switched fully."""
        voltage = np.array(self.codes[code]["pair_voltage"])
        current = np.array(self.codes[code]["pair_current"])
        return abs(slope_at_zero(voltage, current))

    def gm_over_id(self, code):
        return self.pair_gm(code) / self.branch_current(code)

    def tail_gm(self, code):
        gate = np.array(self.codes[code]["tail_gate"])
        current = np.array(self.codes[code]["tail_current_sweep"])
        return abs(np.polyfit(gate, current, 1)[0])

    # ------------------------------------------------------------------------
    # Coupling and load, measured at the loop codes, interpolated in Vd
    # ------------------------------------------------------------------------

    def between(self, code, values):
        drops = [self.drop(loop_code) for loop_code in self.loop_codes]
        order = np.argsort(drops)
        return np.interp(self.drop(code), np.array(drops)[order], np.array(values)[order])

    def rf_ratio(self, code):
        return float(self.between(code, [point["rf_ratio"] for point in self.loop]))

    def emf_ratio(self, code):
        """RF at the pair's gates per volt of source EMF, differential."""
        return float(self.between(code, [point["emf_ratio"] for point in self.loop]))

    def lo_peak(self, code):
        """Differential LO amplitude at the quad gates."""
        return self.lo_amp * float(self.between(code, [point["lo_ratio"] for point in self.loop]))

    # ------------------------------------------------------------------------
    # Switching, quasi-static over one LO cycle
    # ------------------------------------------------------------------------

    def switching_curves(self, code):
        """h(x) and the core's output conductance g(x) over the LO gate swing x."""
        point = self.codes[code]
        x = np.array(point["lo_voltage"])
        h = np.array(point["switch_transconductance"])
        g = -np.array(point["output_conductance"])
        if x[0] != 0 or np.any(np.diff(x) <= 0):
            raise MeasureError(f"LO sweep of code {code} must rise from 0")
        return x, h, g

    def over_lo_cycle(self, code, curve, harmonic, odd):
        x, values = self.switching_curves(code)[0], curve
        peak = self.lo_peak(code)
        if peak > x[-1]:
            raise MeasureError(f"LO peak {peak:.3f} V lies past the sweep of code {code}")
        theta = np.linspace(0, 2 * math.pi, 721)[:-1]
        lo = peak * np.cos(theta)
        sampled = np.interp(np.abs(lo), x, values)
        if odd:
            sampled = np.sign(lo) * sampled
        return float(np.mean(sampled * np.cos(harmonic * theta)))

    def static_transconductance(self, code):
        """IF current per RF gate volt: half the fundamental of h over the LO cycle."""
        _, h, _ = self.switching_curves(code)
        return abs(self.over_lo_cycle(code, h, 1, odd=True))

    def dynamic_factor(self, code):
        """The core's conversion at 2.4 GHz into its own IF load, driven from
        the pins through the coupling networks, against the quasi-static
        conversion, the small-signal RF divider and the dc load. It holds the
        RF current that the quad's source capacitance takes while it switches,
        the IF ripple at the LO's harmonics and the networks at full swing.
        Measured at a few codes and fitted in Vd between them."""
        drops, ratios = [], []
        for dynamic_code in self.dynamic_codes:
            static = (self.static_transconductance(dynamic_code) * self.rf_ratio(dynamic_code)
                      / abs(self.if_admittance(dynamic_code, frequency=0)))
            drops.append(self.drop(dynamic_code))
            ratios.append(self.codes[dynamic_code]["dynamic_gain"] / static)
        fit = np.polyfit(drops, ratios, len(drops) - 1)
        return float(np.polyval(fit, self.drop(code)))

    def conversion_transconductance(self, code):
        return self.static_transconductance(code) * self.dynamic_factor(code)

    def switching_factor(self, code):
        """Conversion against ideal square-wave switching of the same gm."""
        return self.conversion_transconductance(code) / (2 / math.pi * self.pair_gm(code))

    def if_admittance(self, code, frequency=None):
        """One side's IF admittance at the IF (or at dc), the quad's
        conductance averaged over the LO cycle in place of its value at
        balance."""
        x, _, g = self.switching_curves(code)
        passive = []
        for loop_code, point in zip(self.loop_codes, self.loop):
            _, _, g_loop = self.switching_curves(loop_code)
            passive.append(complex(*point["y_if"]) - g_loop[0])
        passive = complex(self.between(code, [value.real for value in passive]),
                          0 if frequency == 0 else self.between(code, [value.imag for value in passive]))
        return passive + self.over_lo_cycle(code, g, 0, odd=False)

    def load_factor(self, code):
        return 1 / abs(self.if_admittance(code)) / self.load_resistance(code)

    # ------------------------------------------------------------------------
    # Gain
    # ------------------------------------------------------------------------

    def ksw(self, code):
        """Switching, RF coupling and IF load losses together."""
        return self.switching_factor(code) * self.rf_ratio(code) * self.load_factor(code)

    def gain(self, code):
        """Av = (2/pi) ksw (gm/Id) Vd, as a voltage ratio."""
        return 2 / math.pi * self.ksw(code) * self.gm_over_id(code) * self.drop(code)

    def gain_db(self, code):
        return 20 * math.log10(self.gain(code))

    def gains_db(self):
        return [self.gain_db(code) for code in range(16)]

    def steps_db(self):
        return list(np.diff(self.gains_db()))

    def largest_step_db(self):
        return max(abs(step) for step in self.steps_db())

    # ------------------------------------------------------------------------
    # Tone and intercept
    # ------------------------------------------------------------------------

    def pair_cubic(self):
        """a1 and a3 of the pair's odd transfer i = a1 v + a3 v^3 (+ a5 v^5)."""
        point = self.codes[self.two_tone_code]
        voltage = np.array(point["pair_voltage"])
        current = np.array(point["pair_current"])
        if voltage[-1] < IIP3_FIT_SPAN:
            raise MeasureError(f"the pair sweep at code {self.two_tone_code} is too narrow "
                               "for the intercept")
        inside = np.abs(voltage) <= IIP3_FIT_SPAN + 1e-9
        v = voltage[inside]
        odd = (current[inside] - np.interp(-v, voltage, current)) / 2
        matrix = np.stack([v, v ** 3, v ** 5], axis=1)
        (a1, a3, _), *_ = np.linalg.lstsq(matrix, odd, rcond=None)
        if a3 == 0:
            raise MeasureError("the pair shows no third-order term")
        return a1, a3

    def cubic_iip3_dbm(self):
        """Intercept of the pair's dc cubic alone, as power available from the source."""
        a1, a3 = self.pair_cubic()
        gate = math.sqrt(4 / 3 * abs(a1 / a3))
        return measure.available_dbm(gate / self.emf_ratio(self.two_tone_code), SOURCE_OHMS)

    def two_tone_iip3_dbm(self):
        tone = self.two_tone
        try:
            return measure.two_tone_intercept_dbm(float(tone["level_dbm"]), tone["fundamentals"],
                                                  tone["products"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"the two-tone run lacks {error}") from error

    def intercept_factor(self):
        """The two-tone run's intercept against the dc cubic's, as a power
        ratio. It holds the quad's odd-order terms, which no dc sweep of the
        pair shows."""
        return 10 ** ((self.two_tone_iip3_dbm() - self.cubic_iip3_dbm()) / 10)

    def iip3_dbm(self):
        """Input intercept, available power from the 100 ohm source."""
        return self.cubic_iip3_dbm() + 10 * math.log10(self.intercept_factor())

    def if_amplitude(self, code, rf_amplitude):
        """IF amplitude for an RF tone at the pins, with the pair's
        compression scaled to the intercept."""
        a1, a3 = self.pair_cubic()
        a3 /= self.intercept_factor()
        gate = self.rf_ratio(code) * rf_amplitude
        return self.gain(code) * rf_amplitude * (1 + 0.75 * a3 / a1 * gate ** 2)

    # ------------------------------------------------------------------------
    # Common-mode loop
    # ------------------------------------------------------------------------

    def loop_point(self, code):
        if code not in self.loop_codes:
            raise MeasureError(f"the loop was simulated at codes {self.loop_codes}, not {code}")
        point = self.loop[self.loop_codes.index(code)]
        frequency = np.array(point["loop_frequency"])
        stages = {name: np.array([complex(*value) for value in point[name]])
                  for name in ("stage_sense", "stage_amp", "stage_cm")}
        return point, frequency, stages

    def loop_stages(self, code):
        """Output common mode per TG volt, follower gain, amplifier gain."""
        _, frequency, stages = self.loop_point(code)
        plant = stages["stage_cm"]
        follower = stages["stage_sense"] / plant
        amplifier = stages["stage_amp"] / stages["stage_sense"]
        return frequency, plant, follower, amplifier

    def loop_poles(self, code):
        """T0 = gm_tail (RL/2) a_f A_ea, and the pole of each stage."""
        frequency, plant, follower, amplifier = self.loop_stages(code)
        t0 = (self.tail_gm(code) * self.load_resistance(code) / 2
              * abs(follower[0]) * abs(amplifier[0]))
        poles = [corner_frequency(frequency, stage) for stage in (plant, follower, amplifier)]
        return t0, poles

    def loop_gain(self, code):
        """Loop gain at TG from the stage responses, positive for negative feedback."""
        frequency, plant, follower, amplifier = self.loop_stages(code)
        return frequency, -plant * follower * amplifier

    def loop_margin(self, code):
        frequency, gain = self.loop_gain(code)
        return measure.phase_margin(frequency, gain)

    def pole_margin(self, code):
        """Phase margin of the pole list alone, T0 / prod(1 + j f / f_i)."""
        t0, poles = self.loop_poles(code)
        frequency = np.logspace(0, 10, 2001)
        gain = t0 / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
        return measure.phase_margin(frequency, gain)

    # ------------------------------------------------------------------------
    # Flicker budget at 10 kHz
    # ------------------------------------------------------------------------

    def noise_paths(self, code):
        """Closed-loop output common-mode noise of each path, and the held figure.

        The plant's own noise is divided by 1 + T. A loop path's noise,
        referred to the amplifier's input, reaches the output through the
        loop as the tail's command, so one for one over the follower gain
        where T is large. What a run shows at the amplifier's input or output
        from a path's own common-mode noise is the loop passing it on, and is
        taken out before the path is referred.
        """
        point, frequency, stages = self.loop_point(code)
        at = np.argmin(np.abs(np.log(frequency / NOISE_FREQUENCY)))
        if abs(frequency[at] / NOISE_FREQUENCY - 1) > 0.01:
            raise MeasureError("the loop sweep holds no 10 kHz point")
        plant = abs(stages["stage_cm"][at])
        follower = abs(stages["stage_sense"][at] / stages["stage_cm"][at])
        amplifier = abs(stages["stage_amp"][at] / stages["stage_sense"][at])
        return_difference = abs(1 - stages["stage_amp"][at])
        noise = point["noise"]
        held = noise["cm"]["total"]
        closed = {}
        for path, open_cm in noise["cm"]["paths"].items():
            share = (open_cm / return_difference) ** 2
            if path not in PLANT_PATHS:
                at_input = noise["sense"]["paths"][path]
                at_output = noise["amp"]["paths"][path]
                own_input = max(0.0, at_input ** 2 - (follower * open_cm) ** 2)
                own_output = max(0.0, at_output ** 2 - amplifier ** 2 * at_input ** 2)
                referred = math.sqrt(own_input + own_output / amplifier ** 2)
                share += (plant * amplifier * referred / return_difference) ** 2
            closed[path] = math.sqrt(share)
        return held, closed

    def cm_reduction_db(self, code):
        held, closed = self.noise_paths(code)
        return 20 * math.log10(held / math.sqrt(sum(value ** 2 for value in closed.values())))


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def slope_at_zero(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or not (x[0] < 0 < x[-1]):
        raise MeasureError("a sweep for a slope at zero must straddle zero")
    near = np.argsort(np.abs(x))[:3]
    return float(np.polyfit(x[near], y[near], 1)[0])


def corner_frequency(frequency, response):
    """First frequency where a stage has fallen 3 dB below its low-frequency gain."""
    magnitude = np.abs(response)
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        return float("inf")
    k = below[0]
    if k == 0:
        raise MeasureError("a stage is already 3 dB down at the first point")
    weight = (math.log(magnitude[k - 1]) - math.log(target)) / (
        math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return math.exp(math.log(frequency[k - 1]) + weight * math.log(frequency[k] / frequency[k - 1]))
