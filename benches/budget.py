"""Off-current budget of one SOA unit, path by path"""

import math
import os
import re
import sys
from pathlib import Path

DATA = "budget.raw"

# Terminal currents that savecurrents leaves in the raw file, one a device finger
DRAIN = re.compile(r"^i\(@m\.(?P<path>\S+)\.m(?P<model>sky130_fd_pr__[np]fet\w*)\[id\]\)$")

# Device groups of the off unit, by instance path. A PMOS [id] is positive from source to drain.
TAIL = re.compile(r"xunit\.xsources\.xm0_\d+")
STAGE2_SOURCE = re.compile(r"xunit\.xsources\.xm1_\d+")
PULL_UP = re.compile(r"xunit\.xstrip\.xpull_up_\d+")

# Every PMOS of an enable gate has its source on VDDA
GATE = re.compile(r"xarray\.xenable(\d+)\.\w+")
UNIT = re.compile(r"xarray\.(xu\w+?)\.")

AMMETERS = {"unit": "i(vunit)", "pass": "i(vpass)", "dummy": "i(vdummy)", "array": "i(varray)"}


class BudgetError(Exception):
    pass


def read(path):
    """Name and value of every vector of an ASCII raw file of one operating point."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    head, found, values = text.partition("\nValues:\n")
    if not found or "\nVariables:\n" not in head:
        raise BudgetError(f"{path}: not an ASCII raw file (no Variables or Values section)")

    fields = dict(re.findall(r"^(No\. Variables|No\. Points|Flags): *(.*)$", head, re.MULTILINE))
    if fields.get("Flags", "").strip() != "real" or fields.get("No. Points", "").strip() != "1":
        raise BudgetError(f"{path}: must hold one real point, as op writes it")
    try:
        count = int(fields["No. Variables"])
    except (KeyError, ValueError):
        raise BudgetError(f"{path}: no count of variables") from None

    names = [line.split()[1] for line in head.split("\nVariables:\n", 1)[1].splitlines() if line.strip()]
    numbers = values.split()
    if len(names) != count or len(numbers) != count + 1:
        raise BudgetError(f"{path}: {count} variables announced, {len(names)} named and {len(numbers) - 1} "
                          "values given")
    try:
        table = dict(zip(names, (float(number) for number in numbers[1:])))
    except ValueError:
        raise BudgetError(f"{path}: a value is not a number") from None
    bad = [name for name, value in table.items() if not math.isfinite(value)]
    if bad:
        raise BudgetError(f"{path}: {bad[0]} is not finite")
    return table


def drains(table):
    """Drain current of every MOS finger, by instance path."""
    found = {}
    for name, value in table.items():
        match = DRAIN.match(name)
        if match:
            found[match["path"]] = (match["model"], value)
    return found


def group(fingers, pattern, what):
    members = [value for path, (_, value) in fingers.items() if pattern.fullmatch(path)]
    if not members:
        raise BudgetError(f"no device of the {what} ({pattern.pattern}) in the raw file")
    return sum(members)


def paths(table):
    """Current of each path from VDDA in amperes, and the counts that build the array's total."""
    missing = [name for name in AMMETERS.values() if name not in table]
    if missing:
        raise BudgetError(f"the raw file lacks {', '.join(missing)}")
    fingers = drains(table)
    unit, passed = table[AMMETERS["unit"]], table[AMMETERS["pass"]]

    # Split the unit's supply current
    tail = group(fingers, TAIL, "tail")
    stage2 = group(fingers, STAGE2_SOURCE, "second-stage source")
    pull_up = group(fingers, PULL_UP, "pull-up")
    result = {"tail": tail, "stage2": stage2, "pass": passed, "pullup": pull_up - passed,
              "rest": unit - tail - stage2 - pull_up, "unit": unit, "dummy": table[AMMETERS["dummy"]]}

    # Sum the enable gates' PMOS and count the array's bits and units
    gates = {}
    for path, (model, value) in fingers.items():
        match = GATE.fullmatch(path)
        if match and "pfet" in model:
            gates.setdefault(match[1], []).append(value)
    units = {match[1] for match in map(UNIT.match, fingers) if match and match[1] != "xudummy"}
    if not gates or not units:
        raise BudgetError("no enable gate or no unit of the array in the raw file")
    if len(units) != 2 ** len(gates) - 1:
        raise BudgetError(f"{len(units)} units for {len(gates)} enable gates, where 2^bits - 1 are needed")
    result["gates"] = sum(sum(values) for values in gates.values())
    result["bits"] = len(gates)
    result["units"] = len(units)
    result["budget"] = len(units) * unit + result["dummy"] + result["gates"]
    result["array"] = table[AMMETERS["array"]]
    return result


def figures(result):
    """The figures that the deck does not print itself: nA for the paths, uA for the array's budget."""
    printed = {f"{name}_na": 1e9 * result[name] for name in ("tail", "stage2", "pullup", "rest", "gates")}
    printed["units"] = result["units"]
    printed["budget_ua"] = 1e6 * result["budget"]
    return printed


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: budget.py [RAW]")
    path = argv[1] if len(argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / DATA
    try:
        printed = figures(paths(read(path)))
    except BudgetError as error:
        sys.exit(f"budget: {error}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
