# ----------------------------------------------------------------------------
# trim.py  Gain trim search, on the model or on transistors
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import threading

from easmix import measure, signoff_run
from easmix.post import F_IF, F_RF, GAIN_WINDOW

TARGET_DB = 11.0
CODES = 16
MID_CODE = 8

# Largest spans that steps under 0.3 dB allow: 7 steps up, 8 steps down
SPAN_UP_LIMIT_DB = 2.1
SPAN_DOWN_LIMIT_DB = 2.4


class TrimError(RuntimeError):
    """The search could not land a code, or its data breaks a rule."""


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search(gain_of, target=TARGET_DB, codes=CODES):
    """Code whose gain is nearest the target, for gain rising with code.

    Binary search for the lowest code at or above the target, then the
    nearer of it and the code below. Returns (code, gain, measured gains).
    """
    measured = {}

    def gain(code):
        if code not in measured:
            measured[code] = gain_of(code)
        return measured[code]

    # The first probe is the mid code, which the span check runs anyway
    low, high = 0, codes - 1
    middle = min(MID_CODE, high)
    while low < high:
        if gain(middle) < target:
            low = middle + 1
        else:
            high = middle
        middle = (low + high) // 2

    best = low
    if low > 0 and abs(gain(low - 1) - target) < abs(gain(low) - target):
        best = low - 1
    return best, gain(best), measured


def spans(gain_of):
    """Gain spans from the mid code down to code 0 and up to the top code."""
    mid = gain_of(MID_CODE)
    return mid - gain_of(0), gain_of(CODES - 1) - mid


def check_spans(span_down, span_up):
    """Fail where a span is wider than steps under 0.3 dB can make."""
    if span_up >= SPAN_UP_LIMIT_DB:
        raise TrimError(f"span up {span_up:.3f} dB reaches {SPAN_UP_LIMIT_DB} dB, so a step is 0.3 dB or more")
    if span_down >= SPAN_DOWN_LIMIT_DB:
        raise TrimError(f"span down {span_down:.3f} dB reaches {SPAN_DOWN_LIMIT_DB} dB, so a step is 0.3 dB or more")


# ----------------------------------------------------------------------------
# Transistor runs, one ngspice session
# ----------------------------------------------------------------------------

GAIN_DECK = "benches/gain.sp"


def gain_bench_parts(root):
    """Circuit lines and tran command of the gain bench, so both share one stimulus."""
    path = os.path.join(root, GAIN_DECK)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    if ".control" not in lines:
        raise TrimError(f"{path} has no .control section")
    circuit = lines[1:lines.index(".control")]
    tran = [line for line in lines if line.startswith("tran ")]
    if len(tran) != 1:
        raise TrimError(f"{path} holds {len(tran)} tran lines, expected one")
    circuit = [line.replace("$ROOT", root) for line in circuit]
    return circuit, tran[0]


def trim_deck(root, header, netlist):
    """The gain bench's circuit with the models and cells, and its tran command."""
    circuit, tran = gain_bench_parts(root)
    deck = ["* easmix trim search on transistors", f".include {header}", f".include {netlist}"]
    return "\n".join(deck + circuit + [".end", ""]), tran


RUN = """\
alterparam code={code}
reset
save v(ifp) v(ifn) v(rfp) v(rfn)
{tran}
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
wrdata {data} if_diff rf_diff
destroy all
"""


class Session:
    """One interactive ngspice process; each run keeps the sample's mismatch."""

    def __init__(self, deck, tran, folder, log, name="trim"):
        self.folder = folder
        self.tran = tran
        self.name = name
        self.log = log
        self.count = 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set num_threads=1\nset wr_singlescale\n")

    def command(self, text):
        self.count += 1
        marker = f"easmix_done_{self.count}"
        self.process.stdin.write(text)
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise TrimError("ngspice ended before the run finished")
        errors = [line for line in lines if "error" in line.lower()]
        if errors:
            raise TrimError(f"ngspice: {errors[0].strip()}")
        return lines

    def gain_db(self, code):
        data = f"{self.name}_code_{code}.dat"
        path = os.path.join(self.folder, data)
        if os.path.exists(path):
            os.remove(path)
        self.command(RUN.format(code=code, data=data, tran=self.tran))
        time, (if_diff, rf_diff) = measure.read_real(path, 2)
        return measure.conversion_gain_db(time, if_diff, rf_diff, F_IF, F_RF, *GAIN_WINDOW)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)


def transistor_trim(root, folder, header, netlist):
    """The search in one ngspice session, and the trim ends 0 and 15 for the
    spans in a second one alongside, one thread each."""
    deck = os.path.join(folder, "trim.sp")
    text, tran = trim_deck(root, header, netlist)
    with open(deck, "w") as handle:
        handle.write(text)

    ends = {}
    failure = []

    def run_ends(session):
        try:
            for code in (0, CODES - 1):
                ends[code] = session.gain_db(code)
        except (TrimError, measure.MeasureError) as error:
            failure.append(error)

    with open(os.path.join(folder, "trim_ngspice.log"), "w") as log, \
            open(os.path.join(folder, "trim_ends_ngspice.log"), "w") as ends_log:
        session = Session(deck, tran, folder, log)
        ends_session = Session(deck, tran, folder, ends_log, name="trim_ends")
        worker = threading.Thread(target=run_ends, args=(ends_session,))
        worker.start()
        try:
            cache = {}

            def gain_of(code):
                if code not in cache:
                    cache[code] = ends[code] if code in ends else session.gain_db(code)
                    print(f"code_{code}_gain_db = {cache[code]:.4f}", flush=True)
                return cache[code]

            code, gain, _ = search(gain_of)
        finally:
            worker.join()
            session.close()
            ends_session.close()
    if failure:
        raise failure[0]
    for end in ends:
        gain_of(end)
    span_down, span_up = spans(gain_of)
    return code, gain, span_down, span_up


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easmix.trim")
    parser.parse_args(argv)
    run = signoff_run("trim")
    if run is None:
        return 2

    try:
        code, gain, span_down, span_up = transistor_trim(os.getcwd(), run.folder, run.header,
                                                         run.netlist)
        print(f"code = {code}")
        print(f"gain_db = {gain:.4f}")
        print(f"span_down_db = {span_down:.4f}")
        print(f"span_up_db = {span_up:.4f}")
        check_spans(span_down, span_up)
    except (TrimError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
