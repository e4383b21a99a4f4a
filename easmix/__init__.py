# ----------------------------------------------------------------------------
# __init__.py  easmix benches, measurements and model
# ----------------------------------------------------------------------------

import collections
import os
import sys

SignoffRun = collections.namedtuple("SignoffRun", "header netlist folder vdd corner temp")


def bench_folder(name, default):
    """A command bench's own folder in its signoff run folder, else `default`."""
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, name) if folder else default


def signoff_run(prog):
    """What signoff hands a command bench: the models header, the cells, the
    run folder and the supply. None, with the reason on stderr, when one of
    them is missing or the supply is not a number."""
    try:
        return SignoffRun(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                          os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_TEMP", "?"))
    except KeyError as missing:
        print(f"{prog}: {missing.args[0]} is not set", file=sys.stderr)
    except ValueError:
        print(f"{prog}: SIGNOFF_VDD is not a number", file=sys.stderr)
    return None
