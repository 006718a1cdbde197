"""Printing bench figures from a raw file."""

import os
import sys

from gulmap.measure import MeasureError
from gulmap.rawfile import RawFileError, read_raw


def run(bench, figures, argv):
    """Read BENCH.raw from the run folder, compute the figures and print them as name = value."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, f"{bench}.raw")
    print(f"{bench}: reading {path}")
    try:
        result = figures(read_raw(path))
    except (MeasureError, RawFileError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0
