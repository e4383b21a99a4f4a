# ----------------------------------------------------------------------------
# __init__.py  easmix benches, measurements and model
# ----------------------------------------------------------------------------

import os


def bench_folder(name, default):
    """A command bench's own folder in its signoff run folder, else `default`."""
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, name) if folder else default
