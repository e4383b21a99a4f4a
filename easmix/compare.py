# ----------------------------------------------------------------------------
# compare.py  Trim on the model beside trim on transistors
# ----------------------------------------------------------------------------

import argparse
import re
import sys

LINE = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")
FIELD = re.compile(r"^(\w+)=([-+0-9.eE]+)$")


class CompareError(RuntimeError):
    """A run printed no figures, or figures that cannot be read."""


def read_figures(lines):
    """Figures that `signoff sim` printed, as {(bench, corner): {name: value}}."""
    found = {}
    for line in lines:
        if line.startswith(("row ", "Not a sign-off")):
            continue
        match = LINE.match(line.strip())
        if not match or "=" not in match.group(3):
            continue
        figures = {}
        for field in match.group(3).split(", "):
            pair = FIELD.match(field.strip())
            if not pair:
                raise CompareError(f"cannot read '{field}' in '{line.strip()}'")
            figures[pair.group(1)] = float(pair.group(2))
        found[(match.group(1), match.group(2))] = figures
    return found


def compare(figures, corner):
    try:
        model = figures[("model", corner)]
        transistors = figures[("trim", corner)]
        row = {
            "model_code": int(model["trim_code"]),
            "model_gain_db": model["trim_gain_db"],
            "transistor_code": int(transistors["code"]),
            "transistor_gain_db": transistors["gain_db"],
        }
    except KeyError as missing:
        raise CompareError(f"{corner}: no figure {missing} from the model or trim run") from missing
    row["agree"] = row["model_code"] == row["transistor_code"]
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easmix.compare")
    parser.add_argument("log", nargs="+", help="output of signoff sim model trim, one corner each")
    args = parser.parse_args(argv)
    figures = {}
    try:
        for path in args.log:
            with open(path) as handle:
                figures.update(read_figures(handle))
        corners = sorted({corner for bench, corner in figures if bench in ("model", "trim")})
        if not corners:
            raise CompareError("no model or trim figures in the logs")
        rows = [(corner, compare(figures, corner)) for corner in corners]
    except (OSError, CompareError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<10} {'model code':>10} {'model dB':>9} {'transistor code':>16} "
          f"{'transistor dB':>14}  agree")
    for corner, row in rows:
        print(f"{corner:<10} {row['model_code']:>10d} {row['model_gain_db']:>9.3f} "
              f"{row['transistor_code']:>16d} {row['transistor_gain_db']:>14.3f}  "
              f"{'yes' if row['agree'] else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
