"""Command line"""

import argparse
import sys
import time

from .build import build
from .library import CELLS
from .tech import DesignError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tidal-prims")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write GDS, SPICE and LEF of the library cells")
    make.add_argument("--out", default="build")
    make.add_argument("--cell", action="append", help="only this cell (repeatable)")
    make.add_argument("--times", action="store_true", help="print the build time of each cell")
    args = parser.parse_args(argv)

    names = args.cell or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")
    start = time.perf_counter()
    try:
        seconds = build([CELLS[name] for name in names], args.out)
    except DesignError as error:
        print(f"tidal-prims: {error}", file=sys.stderr)
        return 2
    total = time.perf_counter() - start
    for name, taken in seconds.items():
        print(f"{name:28s} {taken * 1000:8.1f} ms" if args.times else f"built {name}")
    if args.times:
        print(f"{'library':28s} {total * 1000:8.1f} ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
