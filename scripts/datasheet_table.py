#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_table.py  Electrical characteristics table from a sign-off run
# ----------------------------------------------------------------------------
"""Write the datasheet's electrical characteristics as an RST table.

Reads each configuration's limits and the values.csv that `signoff run` left
in build/signoff/NAME/spec/, takes the worst value of every row with the
place where it occurs, and marks rows listed in signoff/pending. The output
says which run it came from, and is included by doc/datasheet.rst.
"""

import argparse
import csv
import fnmatch
import os
import sys
import tomllib

SOURCES = {
    "model": "model",
    "logic": "RTL and gates",
    "flow": "routed gates",
}


class TableError(RuntimeError):
    """A row without values, or a file that cannot be read."""


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    return data.get("spec", [])


def read_values(path):
    rows = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    value = float(record["value"])
                except (KeyError, TypeError, ValueError) as error:
                    raise TableError(f"{path}: unreadable value in {record}") from error
                rows.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    return rows


def read_pending(path):
    """{(configuration pattern, row)} of the NAME:spec:ROW keys."""
    keys = set()
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and not line.startswith("#") and ":spec:" in fields[0]:
                name, _, row = fields[0].partition(":spec:")
                keys.add((name, row))
    return keys


def pending_rows(keys, config):
    """The rows of configuration `config` that the pending keys name."""
    return {row for name, row in keys if fnmatch.fnmatchcase(config, name)}


def config_name(path):
    """easmix_iq from signoff/easmix_iq.limits.toml or signoff/easmix_iq.toml."""
    return os.path.basename(path).split(".")[0]


def worst(spec, values):
    """Worst value against the row's limit, where it occurs, and the range."""
    if "min" in spec:
        where, value = min(values, key=lambda item: item[1])
    else:
        where, value = max(values, key=lambda item: item[1])
    least = min(value for _, value in values)
    greatest = max(value for _, value in values)
    return where, value, least, greatest


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def status(spec, value, pending):
    if spec.get("stretch"):
        return "stretch, printed"
    met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
    if met:
        return "met"
    return "missed, pending" if spec["name"] in pending else "missed"


def source(spec, layout_source):
    bench = spec["figure"].split(".")[0]
    return SOURCES.get(bench, layout_source)


def table(specs, values, pending, layout_source="extracted core"):
    lines = []
    for spec in specs:
        if spec["name"] not in values:
            raise TableError(f"row {spec['name']} has no values in the run")
        where, value, least, greatest = worst(spec, values[spec["name"]])
        spread = f"{value:.4g}" if least == greatest else f"{value:.4g} ({least:.4g} to {greatest:.4g})"
        lines.append([spec.get("about", spec["name"]), limit_text(spec), spread,
                      spec.get("unit", ""), where, source(spec, layout_source),
                      status(spec, value, pending)])
    return lines


def rst(rows, header):
    columns = list(zip(header, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        out.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    out.append(rule)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_table.py")
    parser.add_argument("--config", nargs=2, action="append", dest="configs",
                        metavar=("LIMITS", "VALUES"), help="a limits file and its run's values.csv")
    parser.add_argument("--config-source", nargs=3, action="append", dest="configs",
                        metavar=("LIMITS", "VALUES", "SOURCE"),
                        help="the same, with the words naming the netlists of its transistor rows")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--run", required=True, help="words naming the sign-off run")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    header = ["Row", "Limit", "Worst (range)", "Unit", "Worst at", "Source", "Status"]
    try:
        pending = read_pending(args.pending)
        rows = []
        if not args.configs:
            raise TableError("no --config or --config-source given")
        for config in args.configs:
            limits, values = config[:2]
            rows += table(read_limits(limits), read_values(values),
                          pending_rows(pending, config_name(limits)), *config[2:])
    except (OSError, TableError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(".. Generated by scripts/datasheet_table.py from the values.csv of\n")
        handle.write(f".. {args.run}. Do not edit by hand.\n\n")
        handle.write(rst(rows, header) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
