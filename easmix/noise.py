# ----------------------------------------------------------------------------
# noise.py  Closed-loop output noise of each loop path
# ----------------------------------------------------------------------------

import math
import re

from easmix.measure import MeasureError

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

# Every noise source belongs to exactly one path, found by the first pattern
# that matches its instance path. Resistors of the core are the sense path,
# because RS reaches the output one for one while the loop divides RL's share
# by its gain. The shift block names its sense side ...S and its reference
# side ...R.
PATHS = [
    ("sense",               r"resistor", r"xdut\.xcore\."),
    ("core",                r"mos",      r"xdut\.xcore\."),
    ("string",              r"resistor", r"xdut\.xdac\."),
    ("tap_switch",          r"mos",      r"xdut\.xdac\."),
    ("sense_follower",      r"any",      r"xdut\.xshift\.x\w*s\d*$"),
    ("reference_follower",  r"any",      r"xdut\.xshift\.x\w*r\d*$"),
    ("erramp",              r"any",      r"xdut\.xerramp\."),
    ("bias",                r"any",      r"xdut\.xbias\."),
    ("input",               r"any",      r"xdut\.xinput\."),
    ("logic",               r"any",      r"xdut\.xtrim\."),
    ("bench",               r"any",      r"(?!xdut\.)"),
]

SUM_TOLERANCE = 0.02

MOS = re.compile(r"onoise\.m\.(.+)\.m[\w]+$")
RESISTOR_PART = re.compile(r"onoise_r\.(.+)\.x\d+\.(rbody|rhead)$")
BENCH_RESISTOR = re.compile(r"onoise_(r[\w]+)$")
PART_SUFFIX = re.compile(r"_(thermal|1overf)$|\.(1overf|id|ig[bsd]|rb\w+|r[dgs])$")


# ----------------------------------------------------------------------------
# ASCII raw file
# ----------------------------------------------------------------------------

def read_raw_point(path):
    """Read a one-point ASCII raw file into {vector: value}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"{path}: not an ASCII raw file") from error
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected 1")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])

    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise MeasureError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: value that is not finite")
    return dict(zip(names, values))


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

def sources(vectors):
    """Each noise source's output density as (instance path, kind, V/rtHz)."""
    found = []
    for name, value in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        mos = MOS.match(name)
        resistor = RESISTOR_PART.match(name)
        bench = BENCH_RESISTOR.match(name)
        if mos and not PART_SUFFIX.search(name):
            found.append((mos.group(1), "mos", value))
        elif resistor:
            found.append((resistor.group(1), "resistor", value))
        elif bench and not PART_SUFFIX.search(name):
            found.append((bench.group(1), "resistor", value))
    return found


def path_of(instance, kind):
    for path, wanted, pattern in PATHS:
        if wanted in ("any", kind) and re.match(pattern, instance):
            return path
    raise MeasureError(f"noise source {instance} ({kind}) belongs to no path")


def path_noise(vectors):
    """Output noise of each path in V/rtHz, checked against the total."""
    if "onoise_spectrum" not in vectors:
        raise MeasureError("no onoise_spectrum in the noise run")
    found = sources(vectors)
    if not found:
        raise MeasureError("the noise run holds no per-device vectors")

    power = {path: 0.0 for path, _, _ in PATHS}
    for instance, kind, value in found:
        power[path_of(instance, kind)] += value * value
    total = vectors["onoise_spectrum"]
    summed = math.sqrt(sum(power.values()))
    if total <= 0 or abs(summed / total - 1) > SUM_TOLERANCE:
        raise MeasureError(f"paths sum to {summed:.4g} V/rtHz against a total of {total:.4g}")
    return {path: math.sqrt(value) for path, value in power.items()}
