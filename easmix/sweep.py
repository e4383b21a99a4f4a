# ----------------------------------------------------------------------------
# sweep.py  Gain steps of all trim codes from a gain bench sweep
# ----------------------------------------------------------------------------

import argparse
import re
import sys

from easmix.trim import CODES, spans

STEP_LIMIT_DB = 0.3

LINE = re.compile(r"^gain (\S+) code=(\d+)(?:\.0)?\b[^:]*:.*\bgain_db=([-+0-9.eE]+)")


class SweepError(RuntimeError):
    """The sweep output does not hold one gain for every code."""


def read_sweep(lines):
    """Corner and gain of each code from `signoff sim ... gain --at code=...` output."""
    gains, corners = {}, set()
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        corner, code, gain = match.group(1), int(match.group(2)), float(match.group(3))
        if code in gains:
            raise SweepError(f"code {code} appears twice")
        gains[code] = gain
        corners.add(corner)
    missing = [code for code in range(CODES) if code not in gains]
    if missing:
        raise SweepError(f"no gain for codes {missing}")
    if len(corners) != 1:
        raise SweepError(f"lines from {len(corners)} corners")
    return corners.pop(), [gains[code] for code in range(CODES)]


def steps(gains):
    """Steps between adjacent codes, the largest, and the spans about code 8."""
    differences = [gains[code + 1] - gains[code] for code in range(CODES - 1)]
    span_down, span_up = spans(lambda code: gains[code])
    return {
        "steps": differences,
        "largest_step_db": max(differences, key=abs),
        "span_down_db": span_down,
        "span_up_db": span_up,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easmix.sweep")
    parser.add_argument("output", nargs="?", type=argparse.FileType(), default=sys.stdin)
    args = parser.parse_args(argv)
    try:
        corner, gains = read_sweep(args.output)
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    figures = steps(gains)
    for code, gain in enumerate(gains):
        step = f"  step {figures['steps'][code - 1]:+.3f}" if code else ""
        print(f"{corner}  code {code:2d}  gain {gain:7.3f} dB{step}")
    print(f"largest_step_db = {figures['largest_step_db']:.4f}")
    print(f"span_down_db = {figures['span_down_db']:.4f}")
    print(f"span_up_db = {figures['span_up_db']:.4f}")
    if abs(figures["largest_step_db"]) >= STEP_LIMIT_DB or min(figures["steps"]) <= 0:
        print(f"sweep: a step is not between 0 and {STEP_LIMIT_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
