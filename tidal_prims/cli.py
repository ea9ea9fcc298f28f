"""Command line"""

import argparse
import sys
import time

from .tech import DesignError


def library():
    """Import the library, so that a bad description in it gives one line and not a traceback."""
    try:
        from . import library as cells
    except (TypeError, ValueError) as error:
        raise DesignError(f"tidal_prims/library.py: {error}") from error
    return cells


def build_command(args, parser):
    from .build import build

    cells = library().CELLS

    names = args.cell or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise DesignError(f"--cell {', '.join(unknown)}: no such cell in tidal_prims/library.py")
    start = time.perf_counter()
    seconds = build([cells[name] for name in names], args.out)
    total = time.perf_counter() - start
    for name, taken in seconds.items():
        print(f"{name:28s} {taken * 1000:8.1f} ms" if args.times else f"built {name}")
    if args.times:
        print(f"{'library':28s} {total * 1000:8.1f} ms")


def cells_command(args, parser):
    cells = library()
    if args.configuration not in cells.CONFIGURATIONS:
        raise DesignError(f"configuration {args.configuration!r}: use one of {', '.join(cells.CONFIGURATIONS)}")
    sys.stdout.write(cells.cells_toml(args.configuration))


def render_command(args, parser):
    from .render import render_all

    render_all(args.build, args.out, list(library().CELLS))


def method_command(args, parser):
    from .method import record
    from .method.ntf import MethodError

    command = " ".join(["tidal-prims method", "--out", args.out, "--figures", args.figures]
                       + [f"--mode {mode}" for mode in args.mode or []])
    try:
        entries = record.write(args.out, args.figures, command, args.mode)
    except MethodError as error:
        raise DesignError(str(error)) from error
    for entry in entries:
        before, after = entry["reference"], entry["optimised"]
        print(f"{entry['mode']:6s} PM {before['phase_margin_deg']:5.1f} -> {after['phase_margin_deg']:5.1f} deg, "
              f"Hinf {after['hinf']:.3f}, OL {after['overload']:.2f}, SQNR {before['sqnr_db']:.1f} -> "
              f"{after['sqnr_db']:.1f} dB")
    print(f"wrote {args.out}")


def sizing_command(args, parser):
    from .method import record
    from .method.ntf import MethodError

    command = f"tidal-prims sizing --ntf {args.ntf} --out {args.out}"
    try:
        result = record.write_sizing(args.out, args.ntf, command)
    except MethodError as error:
        raise DesignError(str(error)) from error
    print(f"R_int1 {result['r_int1_ohm']:.1f} Ohm from {result['r_int1_mode']}, C_basic "
          f"{result['c_basic_f'] * 1e15:.2f} fF, N_cap1 {result['n_cap1']}, N_cap2 {result['n_cap2']}, "
          f"N_ctr {result['n_ctr']}")
    for name, entry in result["modes"].items():
        codes = ", ".join(f"{corner} {values['code']}" for corner, values in entry["corners"].items())
        print(f"{name:6s} a1 {entry['a1']:.3f}, C_int1 {entry['c_int1_f'] * 1e12:.3f} pF, codes {codes}, "
              f"{entry['units']} units")
    print(f"wrote {args.out}")


def merge_command(args, parser):
    from .merge import MergeError, merge_file

    try:
        before, after = merge_file(args.source, args.target)
    except MergeError as error:
        raise DesignError(str(error)) from error
    print(f"merged {args.source}: {before} fingers into {after} devices in {args.target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tidal-prims")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write GDS, SPICE and LEF of the library cells")
    make.add_argument("--out", default="build")
    make.add_argument("--cell", action="append", help="only this cell (repeatable)")
    make.add_argument("--times", action="store_true", help="print the build time of each cell")
    make.set_defaults(run=build_command)
    listing = commands.add_parser("cells", help="print the cell list that a sign-off configuration includes")
    listing.add_argument("configuration")
    listing.set_defaults(run=cells_command)
    pictures = commands.add_parser("render", help="draw a PNG of every library cell from a build")
    pictures.add_argument("--build", default="build")
    pictures.add_argument("--out", default="doc/cells")
    pictures.set_defaults(run=render_command)
    method = commands.add_parser("method", help="synthesise, optimise and simulate the NTF of every mode")
    method.add_argument("--out", default="method/ntf.toml")
    method.add_argument("--figures", default="doc/method")
    method.add_argument("--mode", action="append", help="only this mode of Table II (repeatable)")
    method.set_defaults(run=method_command)
    sizing = commands.add_parser("sizing", help="realize, scale and round the loops and size the first integrator")
    sizing.add_argument("--ntf", default="method/ntf.toml")
    sizing.add_argument("--out", default="sizing/integrator1.toml")
    sizing.set_defaults(run=sizing_command)
    merge = commands.add_parser("merge", help="merge the parallel MOS fingers of an extracted netlist")
    merge.add_argument("source")
    merge.add_argument("target")
    merge.set_defaults(run=merge_command)
    args = parser.parse_args(argv)

    # Bad input gives one line and exit code 2, as argparse does
    try:
        args.run(args, parser)
    except DesignError as error:
        print(f"tidal-prims: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
