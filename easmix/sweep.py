# ----------------------------------------------------------------------------
# sweep.py  Gain steps of all trim codes from a gain bench sweep
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

from easmix.trim import CODES, spans

STEP_LIMIT_DB = 0.3

LINE = re.compile(r"^gain (\S+) ([^:]*):.*\bgain_db=([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=[,\s]|$)")
FOLDER = re.compile(r"^(\w+?)_code_([0-9.]+)_temp_([-0-9.]+)_vdd_([0-9.]+)(?:_sample_(\d+))?$")
VREF = re.compile(r"\bvref_avg=([-+0-9.eE]+)")
SETTINGS = ("temp", "vdd")
SAMPLE_SUFFIX = re.compile(r"^(.+?)((?:#|/|_sample_?)\d+)$")


class SweepError(RuntimeError):
    """The sweep output does not hold one gain for every code."""


def read_runs(lines, betas=None):
    """Gain of each code, grouped by corner and sample, from `signoff sim` output.

    Every key of a run other than code, temp and vdd names its sample, so a
    plain sweep gives one group and a mismatch sweep one group a sample.
    Where a dict is given as betas, it receives the string ratio 1 - VREF/VDD
    of each code for the groups whose lines print vref_avg and vdd.
    """
    groups, ratios = {}, {}
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        corner, keys, gain = match.group(1), match.group(2).split(), float(match.group(3))
        suffix = SAMPLE_SUFFIX.match(corner)
        if suffix:
            corner, keys = suffix.group(1), keys + [suffix.group(2).lstrip("#/_")]
        if not math.isfinite(gain):
            raise SweepError(f"gain is not finite in: {line.strip()}")
        values = dict(key.split("=", 1) for key in keys if "=" in key)
        if "code" not in values:
            raise SweepError(f"no code in: {line.strip()}")
        code = int(float(values["code"]))
        sample = " ".join(key for key in keys
                          if not key.startswith("code=") and key.split("=")[0] not in SETTINGS)
        gains = groups.setdefault((corner, sample), {})
        if code in gains:
            raise SweepError(f"code {code} appears twice in {corner} {sample}".rstrip())
        gains[code] = gain
        vref = VREF.search(line)
        if vref and "vdd" in values:
            ratios.setdefault((corner, sample), {})[code] = 1 - float(vref.group(1)) / float(values["vdd"])

    if not groups:
        raise SweepError("no gain lines")
    complete = {}
    for (corner, sample), gains in groups.items():
        missing = [code for code in range(CODES) if code not in gains]
        if missing:
            raise SweepError(f"no gain for codes {missing} in {corner} {sample}".rstrip())
        complete[(corner, sample)] = [gains[code] for code in range(CODES)]
        known = ratios.get((corner, sample), {})
        if betas is not None and len(known) == CODES:
            betas[(corner, sample)] = [known[code] for code in range(CODES)]
    return complete


def read_sweep(lines, betas=None):
    """Corner and gains of a sweep that holds one corner and no samples."""
    runs = read_runs(lines, betas)
    corners = {corner for corner, _ in runs}
    if len(corners) != 1:
        raise SweepError(f"lines from {len(corners)} corners")
    if len(runs) != 1:
        raise SweepError(f"lines from {len(runs)} samples")
    (corner, _), gains = runs.popitem()
    return corner, gains


def read_samples(lines):
    """Corner and gains of each sample, in sample order, all at one corner.

    The run without mismatch that signoff makes ahead of the samples, if
    present, comes first with an empty sample name.
    """
    runs = read_runs(lines)
    corners = {corner for corner, _ in runs}
    if len(corners) != 1:
        raise SweepError(f"lines from {len(corners)} corners")
    order = sorted(runs, key=lambda key: [int(number) for number in re.findall(r"\d+", key[1])])
    return corners.pop(), [(sample, runs[(corner, sample)]) for corner, sample in order]


def folder_lines(folder):
    """Gain lines rebuilt from the run folders of a sweep with samples.

    signoff prints only the spread over the samples, so each sample's gain
    is read from the post.log of its own run folder.
    """
    lines = []
    for name in sorted(os.listdir(folder)):
        match = FOLDER.match(name)
        path = os.path.join(folder, name, "post.log")
        if not match or not os.path.exists(path):
            continue
        corner, code, temp, vdd, sample = match.groups()
        gain = re.search(r"^gain_db = (\S+)$", open(path).read(), re.MULTILINE)
        keys = f"code={code} temp={temp} vdd={vdd}" + (f" sample={sample}" if sample else "")
        lines.append(f"gain {corner} {keys}: gain_db={gain.group(1) if gain else 'none'}")
    return lines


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


def within_limit(figures):
    return abs(figures["largest_step_db"]) < STEP_LIMIT_DB and min(figures["steps"]) > 0


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def print_sweep(corner, gains, betas=None):
    figures = steps(gains)
    for code, gain in enumerate(gains):
        beta = f"  beta {betas[code]:.4f}" if betas else ""
        step = f"  step {figures['steps'][code - 1]:+.3f}" if code else ""
        print(f"{corner}  code {code:2d}  gain {gain:7.3f} dB{beta}{step}")
    print(f"largest_step_db = {figures['largest_step_db']:.4f}")
    print(f"span_down_db = {figures['span_down_db']:.4f}")
    print(f"span_up_db = {figures['span_up_db']:.4f}")
    return within_limit(figures)


def print_samples(corner, samples):
    print(f"{corner}  steps in dB from code k-1 to code k")
    print(f"{'sample':<10}" + "".join(f"{code:>7d}" for code in range(1, CODES))
          + f"{'largest':>9}{'down':>8}{'up':>8}")
    passed, largest, count = True, 0.0, 0
    for sample, gains in samples:
        figures = steps(gains)
        row = "".join(f"{step:7.3f}" for step in figures["steps"])
        print(f"{sample or 'nominal':<10}{row}{figures['largest_step_db']:9.3f}"
              f"{figures['span_down_db']:8.3f}{figures['span_up_db']:8.3f}")
        passed = passed and within_limit(figures)
        largest = max(largest, abs(figures["largest_step_db"]))
        count += bool(sample)
    print(f"samples = {count}")
    print(f"largest_step_db = {largest:.4f}")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easmix.sweep")
    parser.add_argument("output", nargs="?", type=argparse.FileType(), default=sys.stdin)
    parser.add_argument("--samples", action="store_true",
                        help="one sweep for each mismatch sample")
    parser.add_argument("--runs", help="read the gains from this folder of run folders")
    args = parser.parse_args(argv)
    try:
        if args.samples:
            lines = folder_lines(args.runs) if args.runs else args.output
            passed = print_samples(*read_samples(lines))
        else:
            betas = {}
            corner, gains = read_sweep(args.output, betas)
            passed = print_sweep(corner, gains, next(iter(betas.values()), None))
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    if not passed:
        print(f"sweep: a step is not between 0 and {STEP_LIMIT_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
