# ----------------------------------------------------------------------------
# model_bench.py  Model from block runs, checked against one gain run
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys

from easmix import blocks, measure, signoff_run, trim
from easmix.measure import MeasureError
from easmix.model import Model
from easmix.post import F_IF, F_RF, GAIN_WINDOW

CHECK_CODE = 8

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
save v(ifp) v(ifn) v(rfp) v(rfn)
{tran}
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
wrdata gain_check.dat if_diff rf_diff
quit
.endc
"""


def check_deck(root, header, netlist):
    """The gain bench at code 8, as the trim bench runs it."""
    text, tran = trim.trim_deck(root, header, netlist)
    if f"code={CHECK_CODE}" not in text:
        raise MeasureError(f"the gain bench does not run code {CHECK_CODE}")
    control = CONTROL.format(tran=tran)
    body, end = text.rsplit(".end", 1)
    return body + control + ".end" + end


def transistor_gain_db(folder):
    time, (if_diff, rf_diff) = measure.read_real(os.path.join(folder, "gain_check.dat"), 2)
    return measure.conversion_gain_db(time, if_diff, rf_diff, F_IF, F_RF, *GAIN_WINDOW)


def model_trim(model, rf_amplitude):
    """The trim search of the trim bench, with the model's tone in place of a run."""
    def gain_of(code):
        return 20 * math.log10(model.if_amplitude(code, rf_amplitude) / rf_amplitude)

    code, gain, _ = trim.search(gain_of)
    return code, gain


def figures(model, transistor_db, rf_amplitude):
    gains = model.gains_db()
    code, gain = model_trim(model, rf_amplitude)
    result = {
        "gain_db": gains[CHECK_CODE],
        "transistor_gain_db": transistor_db,
        "gain_error_db": abs(gains[CHECK_CODE] - transistor_db),
        "step_db": model.largest_step_db(),
        "span_down_db": gains[CHECK_CODE] - gains[0],
        "span_up_db": gains[15] - gains[CHECK_CODE],
        "iip3_dbm": model.iip3_dbm(),
        "iip3_cubic_dbm": model.cubic_iip3_dbm(),
        "iip3_factor_db": 10 * math.log10(model.intercept_factor()),
        "trim_code": code,
        "trim_gain_db": gain,
        "ksw": model.ksw(CHECK_CODE),
        "gm_over_id": model.gm_over_id(CHECK_CODE),
        "vd_v": model.drop(CHECK_CODE),
    }
    for loop_code in model.loop_codes:
        margin = model.loop_margin(loop_code)
        result[f"loop_pm_code{loop_code}_deg"] = margin["pm_deg"]
        result[f"loop_gain_code{loop_code}_db"] = margin["dc_gain_db"]
        result[f"pole_pm_code{loop_code}_deg"] = model.pole_margin(loop_code)["pm_deg"]
        result[f"cm_reduction_code{loop_code}_db"] = model.cm_reduction_db(loop_code)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easmix.model_bench")
    parser.parse_args(argv)
    run = signoff_run("model")
    if run is None:
        return 2

    root = os.getcwd()
    try:
        # The transistor run goes alongside the block runs, one thread each
        check = blocks.start_ngspice(run.folder, "gain_check.sp",
                                     check_deck(root, run.header, run.netlist))
        try:
            parameters = blocks.simulate(root, run.folder, run.header, run.netlist, run.vdd)
        finally:
            blocks.finish_ngspice(run.folder, "gain_check.sp", *check, minutes=30)
        parameters["generator"] = ("written by python3 -m easmix.model_bench from the model "
                                   f"bench's block runs at {run.corner}, {run.vdd:g} V, {run.temp} C")
        with open(os.path.join(run.folder, "model.json"), "w") as handle:
            json.dump(parameters, handle)
        result = figures(Model(parameters), transistor_gain_db(run.folder), rf_tone(root))
    except (MeasureError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


def rf_tone(root):
    """RF amplitude at the pins in the gain bench: twice the source EMF a side."""
    params, _ = blocks.gain_bench_params(root)
    for field in params.split():
        if field.startswith("rf_emf="):
            return 2 * spice_number(field.split("=", 1)[1])
    raise MeasureError("the gain bench sets no rf_emf")


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scale[suffix]
    return float(lowered)


if __name__ == "__main__":
    sys.exit(main())
