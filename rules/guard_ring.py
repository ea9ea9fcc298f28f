"""Guard-ring check for SKY130 MOS devices"""

import argparse
import gzip
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# SKY130 layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Ring type per device type
RING_FOR = {"NMOS": "p-tap", "PMOS": "n-tap"}

# Stream signatures
GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"

# Exit codes
EXIT_PASS = 0
EXIT_FAIL = 1
EXIT_ERROR = 2


class CheckError(Exception):
    """A file or cell the check cannot run on"""


@dataclass
class Device:
    kind: str
    box: db.Box
    area: int


@dataclass
class CellResult:
    file: str
    cell: str
    dbu: float
    devices: int = 0
    unguarded: list = field(default_factory=list)
    problem: str = ""

    @property
    def unguarded_area(self):
        return sum(device.area for device in self.unguarded) * self.dbu * self.dbu

    @property
    def passed(self):
        return not self.unguarded and not self.problem


@dataclass
class Result:
    cells: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    worst: CellResult | None = None

    @property
    def devices(self):
        return sum(cell.devices for cell in self.cells)

    @property
    def unguarded(self):
        return sum(len(cell.unguarded) for cell in self.cells)

    @property
    def passed(self):
        return bool(self.cells) and not self.errors and all(cell.passed for cell in self.cells)

    @property
    def exit_code(self):
        if self.errors or not self.cells:
            return EXIT_ERROR
        return EXIT_PASS if self.passed else EXIT_FAIL


# Geometry helpers

def merged(region):
    # Keep corner-touching shapes apart, so a ring joined at a single point stays open
    out = region.merged(True, 0)
    out.min_coherence = True
    return out


def layer_region(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def enclosed(ring):
    # Fill the holes of closed rings; an open ring has none
    return merged(ring.holes())


def format_box(box, dbu):
    places = max(3, math.ceil(-math.log10(dbu) - 1e-9))
    x1, y1, x2, y2 = (f"{value * dbu:.{places}f}" for value in (box.left, box.bottom, box.right, box.top))
    return f"({x1}, {y1})-({x2}, {y2}) um"


# File reading

def read_layout(path):
    file = Path(path)
    if not file.exists():
        raise CheckError("file not found")
    if not file.is_file():
        raise CheckError("not a file")

    # Check the GDS header
    with open(file, "rb") as stream:
        head = stream.read(4)
    if head[:2] == GZIP_MAGIC:
        try:
            with gzip.open(file, "rb") as stream:
                head = stream.read(4)
        except (OSError, EOFError) as problem:
            raise CheckError(f"not a readable GDS (bad gzip: {problem})")
    if head != GDS_HEADER:
        raise CheckError("not a readable GDS (no GDS header)")

    # Read the whole stream
    layout = db.Layout()
    try:
        layout.read(str(file))
    except RuntimeError as problem:
        message = str(problem).strip().splitlines() or ["read failed"]
        raise CheckError(f"not a readable GDS ({message[0]})")
    return layout


def select_cells(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"cell {name} not found")
        return [cell]

    tops = sorted(layout.top_cells(), key=lambda cell: cell.name)
    if not tops:
        raise CheckError("no top cell")
    return tops


# Cell check

def check_cell(layout, cell, file):
    result = CellResult(file=file, cell=cell.name, dbu=layout.dbu)

    # Load flattened layers
    nwell = layer_region(layout, cell, "nwell")
    diff = layer_region(layout, cell, "diff")
    tap = layer_region(layout, cell, "tap")
    poly = layer_region(layout, cell, "poly")
    nsdm = layer_region(layout, cell, "nsdm")
    psdm = layer_region(layout, cell, "psdm")

    # Split gates by well
    # A gate that straddles the nwell edge is cut there, and each part is checked as its own device.
    gate = poly & diff
    gates = {"NMOS": merged(gate - nwell), "PMOS": merged(gate & nwell)}

    # Build tap rings by type
    rings = {"p-tap": merged((tap & psdm) - nwell), "n-tap": merged(tap & nsdm & nwell)}

    # Find gates outside every ring hole
    for kind, region in gates.items():
        result.devices += region.count()
        inside = enclosed(rings[RING_FOR[kind]])
        for polygon in region.not_inside(inside).each():
            result.unguarded.append(Device(kind=kind, box=polygon.bbox(), area=polygon.area()))

    # Flag an empty cell
    if result.devices == 0:
        result.problem = "no MOS device found"

    result.unguarded.sort(key=lambda device: (device.box.left, device.box.bottom, device.kind))
    return result


def describe(result):
    lines = []
    if result.problem:
        lines.append(f"{result.file}: {result.cell}: {result.problem}")
    for device in result.unguarded:
        place = format_box(device.box, result.dbu)
        lines.append(f"{result.file}: {result.cell}: {device.kind} gate at {place} has no closed {RING_FOR[device.kind]} ring")
    lines.append(f"{result.file}: {result.cell}: {result.devices} devices, {len(result.unguarded)} unguarded")
    return lines


def find_worst(cells):
    # Rank by unguarded area, then by name, so the order of files does not matter
    failed = [cell for cell in cells if not cell.passed]
    if not failed:
        return None
    return min(failed, key=lambda cell: (-round(cell.unguarded_area, 6), cell.cell, cell.file))


# Entry points

def check(paths, cell=None, echo=print):
    if isinstance(paths, (str, Path)):
        paths = [paths]
    result = Result()

    def emit(line):
        result.lines.append(line)
        if echo:
            echo(line)

    # Check each file
    for path in paths:
        file = str(path)
        try:
            layout = read_layout(path)
            for target in select_cells(layout, cell):
                emit(f"checking {file}: {target.name}")
                cell_result = check_cell(layout, target, file)
                result.cells.append(cell_result)
                for line in describe(cell_result):
                    emit(line)
        except CheckError as problem:
            result.errors.append((file, str(problem)))
            emit(f"{file}: error: {problem}")
        except Exception as problem:
            result.errors.append((file, f"{type(problem).__name__}: {problem}"))
            emit(f"{file}: error: {type(problem).__name__}: {problem}")

    # Summarise
    result.worst = find_worst(result.cells)
    area = sum(cell.unguarded_area for cell in result.cells)
    emit(f"summary: {len(result.cells)} cells, {result.devices} devices, "
         f"{result.unguarded} unguarded ({area:.6f} um^2), {len(result.errors)} errors")
    if len(result.cells) > 1:
        if result.worst is None:
            emit("worst: none")
        else:
            emit(f"worst: {result.worst.cell} ({result.worst.unguarded_area:.6f} um^2 unguarded, {result.worst.file})")

    # State the verdict
    counts = f"{len(result.cells)} cells, {result.devices} devices"
    if result.passed:
        emit(f"guard_ring: PASS ({counts})")
    else:
        failed = sum(1 for entry in result.cells if not entry.passed)
        emit(f"guard_ring: FAIL ({counts}, {failed} failing cells, {result.unguarded} unguarded, {len(result.errors)} errors)")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring", description="Check that every MOS gate sits inside a closed tap ring of the right type.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds", help="GDS files to check")
    parser.add_argument("--cell", help="check only this cell (every top cell otherwise)")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else EXIT_ERROR

    try:
        result = check(args.files, cell=args.cell, echo=lambda line: print(line, flush=True))
    except Exception as problem:
        print(f"guard_ring: error: {type(problem).__name__}: {problem}", flush=True)
        return EXIT_ERROR
    return result.exit_code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
