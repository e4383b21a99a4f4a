# ----------------------------------------------------------------------------
# post.py  Figures from the bench waveforms in SIGNOFF_DIR
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

from easmix import measure, noise, two_tone

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

F_IF = 30e6
F_RF = 2.43e9
# One IF cycle once the common mode holds. It holds whole cycles of the RF,
# the LO and their products, and reads the gain within 0.002 dB of three.
GAIN_WINDOW = (60e-9, 60e-9 + 1 / F_IF)
WAKE_BAND = 10e-3                   # common mode within 10 mV of final
WAKE_HOLD = 0.1e-6                  # and held there to the end of the run
LOOP_GAIN_AT = 10e3
F_LO = 2.4e9
LO_PERIODS = 5                      # averaged in a wake run with the LO running


def gain_figures(folder):
    time, (if_diff, rf_diff) = measure.read_real(os.path.join(folder, "gain.dat"), 2)
    gain = measure.conversion_gain_db(time, if_diff, rf_diff, F_IF, F_RF, *GAIN_WINDOW)
    return {"gain_db": gain}


def gain_iq_figures(folder):
    time, (if_i, if_q, rf_diff) = measure.read_real(os.path.join(folder, "gain_iq.dat"), 3)
    rf = abs(measure.tone_phasor(time, rf_diff, F_RF, *GAIN_WINDOW))
    phasor_i = measure.tone_phasor(time, if_i, F_IF, *GAIN_WINDOW)
    phasor_q = measure.tone_phasor(time, if_q, F_IF, *GAIN_WINDOW)
    if min(rf, abs(phasor_i), abs(phasor_q)) <= 0:
        raise measure.MeasureError("a tone amplitude is zero")

    gain_i = 20.0 * math.log10(abs(phasor_i) / rf)
    gain_q = 20.0 * math.log10(abs(phasor_q) / rf)
    error = measure.phase_error_deg(phasor_i, phasor_q)
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "imbalance_db": abs(gain_i - gain_q),
        "phase_error_deg": abs(error),
        "phase_error_signed_deg": error,
        "image_rejection_db": measure.image_rejection_db(abs(phasor_q) / abs(phasor_i), error),
        "rf_mv": rf * 1e3,
    }


def loop_figures(folder, name="loop.dat", need_crossing=True):
    frequency, (v_return, v_forward, i_probe) = measure.read_complex(
        os.path.join(folder, name), 3)
    loop_gain = measure.tian_loop_gain(v_return, v_forward, i_probe)
    margin = measure.phase_margin(frequency, loop_gain, need_crossing=need_crossing)
    return {
        "pm_deg": margin["pm_deg"],
        "dc_gain_db": margin["dc_gain_db"],
        "gain_10k_db": measure.gain_at(frequency, loop_gain, LOOP_GAIN_AT),
        "ugf_mhz": margin["ugf_hz"] / 1e6,
        "negative_feedback": 1.0 if margin["negative_feedback"] else 0.0,
    }


def buffer_figures(folder):
    """Driver margin alone, and beside the common-mode loop where it crosses.

    Beside the common-mode loop the driver's own loop gain may stay below
    unity, because that loop holds TG harder than the driver does. Such a
    run has no crossing to judge and prints only its dc gain.
    """
    alone = loop_figures(folder, "loop_alone.dat")
    beside = loop_figures(folder, "loop.dat", need_crossing=False)
    figures = {
        "pm_deg": alone["pm_deg"],
        "pm_alone_deg": alone["pm_deg"],
        "dc_gain_alone_db": alone["dc_gain_db"],
        "ugf_alone_mhz": alone["ugf_mhz"],
        "dc_gain_with_loop_db": beside["dc_gain_db"],
    }
    if beside["pm_deg"] is not None:
        figures["pm_with_loop_deg"] = beside["pm_deg"]
        figures["pm_deg"] = min(alone["pm_deg"], beside["pm_deg"])
    return figures


def wake_figures(folder, lo_running=False):
    final = read_scalar(os.path.join(folder, "final.dat"))
    time, (enable, common_mode) = measure.read_real(os.path.join(folder, "wake.dat"), 2)
    supply = read_scalar(os.path.join(folder, "vdd.dat"))
    start = measure.first_crossing(time, enable, supply / 2, rising=True)
    if lo_running:
        time, common_mode = measure.period_average(time, common_mode, 1 / F_LO, LO_PERIODS)
    settle = measure.settling_time(time, common_mode, final, WAKE_BAND, start, WAKE_HOLD)
    dip = measure.largest_dip(time, common_mode, final, start)
    return {"wake_us": settle * 1e6, "final_cm_v": final, "dip_mv": dip * 1e3}


def wake_lo_figures(folder):
    return wake_figures(folder, lo_running=True)


def wake_iq_figures(folder):
    """Each channel against its own final value; the pair wakes with the later."""
    _, finals = measure.read_real(os.path.join(folder, "final.dat"), 2)
    time, (enable, *common_modes) = measure.read_real(os.path.join(folder, "wake.dat"), 3)
    supply = read_scalar(os.path.join(folder, "vdd.dat"))
    if finals[0].size != 1:
        raise measure.MeasureError(f"final.dat: expected one row, found {finals[0].size}")
    start = measure.first_crossing(time, enable, supply / 2, rising=True)

    figures = {}
    for channel, final, common_mode in zip("iq", finals, common_modes):
        final = float(final[0])
        settle = measure.settling_time(time, common_mode, final, WAKE_BAND, start, WAKE_HOLD)
        figures[f"wake_{channel}_us"] = settle * 1e6
        figures[f"dip_{channel}_mv"] = measure.largest_dip(time, common_mode, final, start) * 1e3
        figures[f"final_cm_{channel}_v"] = final
    figures["wake_us"] = max(figures["wake_i_us"], figures["wake_q_us"])
    figures["dip_mv"] = max(figures["dip_i_mv"], figures["dip_q_mv"])
    return figures


def noise_figures(folder):
    paths = noise.path_noise(noise.read_raw_point(os.path.join(folder, "noise_closed.raw")))
    top = max(paths, key=paths.get)
    print(f"top path: {top}, {paths[top] * 1e9:.2f} nV/rtHz")
    return {f"{path}_nv": value * 1e9 for path, value in paths.items()}


def read_scalar(path):
    _, (values,) = measure.read_real(path, 1)
    if values.size != 1:
        raise measure.MeasureError(f"{path}: expected one value, found {values.size}")
    return float(values[0])


FIGURES = {"buffer": buffer_figures, "gain": gain_figures, "gain_iq": gain_iq_figures, "loop": loop_figures,
           "noise": noise_figures, "two_tone": two_tone.bench_figures, "wake": wake_figures,
           "wake_iq": wake_iq_figures, "wake_lo": wake_lo_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easmix.post")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        figures = FIGURES[args.bench](args.dir)
    except measure.MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{args.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
