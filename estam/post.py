"""The common frame of the benches' post-processing scripts.

Each script reads the file its deck wrote in $SIGNOFF_DIR and prints `name = number` lines.
Any failure to measure exits non-zero with the reason on stderr: no figure is printed from data
that could not be judged.
"""
import os
import sys

from estam import measure as m


def run(filename, columns, figures, more=()):
    """Read $SIGNOFF_DIR/filename (columns as named) and each further (filename, columns) of
    `more`, compute figures(data, *more_data) -> dict, print it. Returns the exit status."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        data = [m.read_wrdata(os.path.join(run_dir, f), c) for f, c in [(filename, columns), *more]]
        out = figures(*data)
    except m.MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0
