"""Test cells for the guard-ring check"""

import random
import sys
from pathlib import Path

import klayout.db as db

# Find the library when this file is run as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tidal_prims.tech import LAYERS as KIT_LAYERS  # noqa: E402

# Layers from the library's own table, apart from the check's
LAYERS = {name: (KIT_LAYERS[name].gds, KIT_LAYERS[name].datatype)
          for name in ("nwell", "diff", "tap", "poly", "nsdm", "psdm")}

# Drawing sizes in um
SOURCE_DRAIN = 0.29
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
RING_SPACE = 0.3
RING_WIDTH = 0.3
GRID = 0.005


def grow(box, amount):
    x1, y1, x2, y2 = box
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


class Drawing:
    """Cells of one GDS file"""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def band(self, cell, layer, inner, width):
        # Draw four abutting bars around the inner box
        x1, y1, x2, y2 = inner
        self.box(cell, layer, x1 - width, y1 - width, x2 + width, y1)
        self.box(cell, layer, x1 - width, y2, x2 + width, y2 + width)
        self.box(cell, layer, x1 - width, y1, x1, y2)
        self.box(cell, layer, x2, y1, x2 + width, y2)

    def mos(self, cell, kind, x, y, width=1.0, length=0.15):
        """Draw one transistor and return its outline"""
        right = x + 2 * SOURCE_DRAIN + length
        self.box(cell, "diff", x, y, right, y + width)
        self.box(cell, "poly", x + SOURCE_DRAIN, y - ENDCAP, x + SOURCE_DRAIN + length, y + width + ENDCAP)
        implant = "nsdm" if kind == "nmos" else "psdm"
        self.box(cell, implant, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
        return (x - IMPLANT, y - ENDCAP, right + IMPLANT, y + width + ENDCAP)

    def ring(self, cell, kind, inner, width=RING_WIDTH, gap=0.0, side="top", corner=False):
        """Draw a p-tap or n-tap ring around the inner box"""
        x1, y1, x2, y2 = inner

        # Draw the closed sides
        self.box(cell, "tap", x1 - width, y1 - width, x2 + width, y1)
        self.box(cell, "tap", x2, y1, x2 + width, y2)
        if side == "left" and gap > 0:
            middle = (y1 + y2) / 2
            self.box(cell, "tap", x1 - width, y1, x1, middle)
            self.box(cell, "tap", x1 - width, middle + gap, x1, y2)
        else:
            self.box(cell, "tap", x1 - width, y1, x1, y2)

        # Draw the top side
        top_right = x2 if corner else x2 + width
        if side == "top" and gap > 0:
            middle = (x1 + x2) / 2
            self.box(cell, "tap", x1 - width, y2, middle, y2 + width)
            self.box(cell, "tap", middle + gap, y2, top_right, y2 + width)
        else:
            self.box(cell, "tap", x1 - width, y2, top_right, y2 + width)

        # Cover with implant and well
        implant = "psdm" if kind == "p" else "nsdm"
        self.band(cell, implant, grow(inner, -IMPLANT), width + 2 * IMPLANT)
        if kind == "n":
            self.band(cell, "nwell", grow(inner, -WELL), width + 2 * WELL)

    def write(self, path):
        self.layout.write(str(path))
        names = ", ".join(cell.name for cell in self.layout.top_cells())
        print(f"wrote {path} ({names})", flush=True)
        return Path(path)


# Cell builders

def nmos_in_ring(drawing, name, ring="p", width=1.0, gap=0.0, side="top", corner=False):
    cell = drawing.cell(name)
    outline = drawing.mos(cell, "nmos", 0.0, 0.0, width)
    if ring:
        drawing.ring(cell, ring, grow(outline, RING_SPACE), gap=gap, side=side, corner=corner)
    return cell


def pmos_in_ring(drawing, name, ring="n", width=1.0, gap=0.0, side="top"):
    cell = drawing.cell(name)
    outline = drawing.mos(cell, "pmos", 0.0, 0.0, width)

    # Put the n-tap ring inside the well, the p-tap ring outside it
    if ring == "n":
        inner = grow(outline, RING_SPACE)
        drawing.box(cell, "nwell", *grow(inner, RING_WIDTH + WELL))
        drawing.ring(cell, "n", inner, gap=gap, side=side)
    elif ring == "p":
        well = grow(outline, WELL)
        drawing.box(cell, "nwell", *well)
        drawing.ring(cell, "p", grow(well, RING_SPACE), gap=gap, side=side)
    else:
        drawing.box(cell, "nwell", *grow(outline, WELL))
    return cell


def two_nmos(drawing, name):
    # Guard the first device only; the second sits at x = 5 um
    cell = drawing.cell(name)
    outline = drawing.mos(cell, "nmos", 0.0, 0.0)
    drawing.ring(cell, "p", grow(outline, RING_SPACE))
    drawing.mos(cell, "nmos", 5.0, 0.0)
    return cell


def nmos_child(drawing, name, inside=True):
    # Place a rotated device cell inside or beside the ring
    core = drawing.cell(f"{name}_core")
    drawing.mos(core, "nmos", 0.0, 0.0)
    cell = drawing.cell(name)
    ring = (-2.0, -1.0, 1.0, 1.0)
    drawing.ring(cell, "p", ring)
    x = -0.5 if inside else 3.0
    placement = db.DCplxTrans(1.0, 90.0, False, x, -0.5)
    cell.insert(db.DCellInstArray(core.cell_index(), placement))
    return cell


def nmos_abutting_ring(drawing, name):
    # Touch a closed ring from outside, along the bottom edge of the gate
    cell = drawing.cell(name)
    drawing.mos(cell, "nmos", 0.0, 0.0)
    drawing.ring(cell, "p", (-1.0, -2.0 - RING_WIDTH, 2.0, -RING_WIDTH))
    return cell


def ring_only(drawing, name):
    cell = drawing.cell(name)
    drawing.ring(cell, "p", (0.0, 0.0, 2.0, 2.0))
    return cell


# Named cases
CASES = {
    "nmos_ptap_ring": (nmos_in_ring, {}),
    "pmos_ntap_ring": (pmos_in_ring, {}),
    "nmos_gap_top": (nmos_in_ring, {"gap": GRID, "side": "top"}),
    "nmos_gap_left": (nmos_in_ring, {"gap": GRID, "side": "left"}),
    "pmos_gap_top": (pmos_in_ring, {"gap": GRID, "side": "top"}),
    "nmos_corner_joint": (nmos_in_ring, {"corner": True}),
    "nmos_ntap_ring": (nmos_in_ring, {"ring": "n"}),
    "pmos_ptap_ring": (pmos_in_ring, {"ring": "p"}),
    "nmos_bare": (nmos_in_ring, {"ring": None}),
    "nmos_wide_bare": (nmos_in_ring, {"ring": None, "width": 3.0}),
    "pmos_bare": (pmos_in_ring, {"ring": None}),
    "two_nmos_one_ring": (two_nmos, {}),
    "nmos_child_in_ring": (nmos_child, {"inside": True}),
    "nmos_child_beside_ring": (nmos_child, {"inside": False}),
    "nmos_abutting_ring": (nmos_abutting_ring, {}),
    "ring_only": (ring_only, {}),
}


def draw(drawing, name):
    builder, options = CASES[name]
    return builder(drawing, name, **options)


def write_cases(path, *names):
    drawing = Drawing()
    for name in names:
        draw(drawing, name)
    return drawing.write(path)


# Broken inputs

def write_garbled(path, size=2048, seed=130):
    data = random.Random(seed).randbytes(size)
    Path(path).write_bytes(data)
    print(f"wrote {path} ({size} random bytes)", flush=True)
    return Path(path)


def write_no_cell(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.write(str(path))
    print(f"wrote {path} (no cell)", flush=True)
    return Path(path)


def main(argv):
    # Write every case
    directory = Path(argv[0] if argv else "build/guard_ring_cases")
    directory.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        write_cases(directory / f"{name}.gds", name)
    write_garbled(directory / "garbled.gds")
    write_no_cell(directory / "no_cell.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
