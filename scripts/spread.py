"""Spread of the 8-unit GBW over corners and supplies"""

import argparse
import csv
import sys
from pathlib import Path

ROW = "gbw"
UNITS = 8

# Largest over least 8-unit GBW that the bias must hold (review row S1)
MOST = 2.0

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class SpreadError(Exception):
    pass


def point(where):
    """Corner and parameters of one value's place, as signoff writes it: 'ss units=8.0 vdd=1.08'."""
    fields = where.split()
    if not fields or "=" in fields[0]:
        raise SpreadError(f"{where!r}: no corner")
    parameters = {}
    for field in fields[1:]:
        name, _, text = field.partition("=")
        if not name or not text or name in parameters:
            raise SpreadError(f"{where!r}: {field!r} is not one NAME=VALUE")
        try:
            parameters[name] = float(text)
        except ValueError:
            raise SpreadError(f"{where!r}: {field!r} is not a number") from None
    return fields[0], parameters


def read(path):
    """Every gbw value at 8 units as {(corner, vdd): (MHz, netlist)}."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SpreadError(f"{path}: {error.strerror}") from None
    if not rows or rows[0] != COLUMNS:
        raise SpreadError(f"{path}: the first line must be {','.join(COLUMNS)}")

    found = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise SpreadError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = fields
        if row != ROW:
            continue
        corner, parameters = point(where)
        if set(parameters) != {"units", "vdd"} or parameters["units"] != UNITS:
            raise SpreadError(f"{path}: line {number}: gbw at {where!r}, where only units={UNITS} and vdd may be set")
        if unit != "MHz":
            raise SpreadError(f"{path}: line {number}: gbw in {unit!r}, not MHz")
        try:
            mhz = float(value)
        except ValueError:
            raise SpreadError(f"{path}: line {number}: {value!r} is not a number") from None
        if not mhz > 0:
            raise SpreadError(f"{path}: line {number}: gbw of {value} MHz, where a spread needs a positive value")
        key = (corner, parameters["vdd"])
        if key in found:
            raise SpreadError(f"{path}: line {number}: a second gbw at {where!r}")
        found[key] = (mhz, netlist)
    return found


def spread(found):
    """Largest over least value, with the points of both; needs three corners at three supplies each."""
    corners = sorted({corner for corner, _ in found})
    supplies = sorted({vdd for _, vdd in found})
    if len(corners) != 3 or len(supplies) != 3 or len(found) != 9:
        raise SpreadError(f"{len(found)} gbw points over corners {corners} and supplies {supplies}, where the "
                          "spread needs each of three corners at each of three supplies")
    if len({netlist for _, netlist in found.values()}) != 1:
        raise SpreadError("the gbw points come from more than one kind of netlist")
    largest = max(found, key=lambda key: found[key][0])
    least = min(found, key=lambda key: found[key][0])
    return found[largest][0] / found[least][0], largest, least


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest over least 8-unit GBW of a sign-off run")
    parser.add_argument("values", help="spec/values.csv of a signoff run or sim")
    parser.add_argument("--most", type=float, default=MOST, help="greatest spread that passes")
    options = parser.parse_args(argv)
    try:
        found = read(options.values)
        ratio, largest, least = spread(found)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 2
    show = lambda key: f"{found[key][0]:.4g} MHz at {key[0]} {key[1]:g} V"
    print(f"gbw_spread = {ratio:.4g} (largest {show(largest)}, least {show(least)}, {found[least][1]} netlist, "
          f"from {Path(options.values)})")
    if ratio > options.most:
        print(f"spread: {ratio:.4g} is over {options.most:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
