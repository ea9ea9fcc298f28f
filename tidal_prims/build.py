"""Write the GDS, SPICE and LEF views of cells"""

import pathlib
import shutil
import tempfile
import time

from . import layout
from .tech import DesignError

FOLDERS = ("gds", "spice", "lef")


def uses(cell):
    rails = {"VDD": "POWER", "VDDA": "POWER", "VDDB": "POWER", "VSS": "GROUND"}
    return {port: rails.get(port, "SIGNAL") for port in cell.circuit().ports}


def views(cell):
    """Draw and netlist one cell, without writing anything."""
    try:
        circuit = cell.circuit()
        canvas = cell.layout()
        return circuit, canvas, layout.lef(canvas, uses(cell))
    except DesignError as error:
        if str(error).startswith(f"{cell.name}:"):
            raise
        raise DesignError(f"{cell.name}: {error}") from error


def unique(cells):
    """Refuse two cells of one name, because the second would overwrite the first's views."""
    seen = set()
    for cell in cells:
        if cell.name.lower() in seen:
            raise DesignError(f"{cell.name}: name = {cell.name!r}: another cell of the build has this name")
        seen.add(cell.name.lower())
    return cells


def build(cells, out):
    """Draw every cell, write the views to a fresh folder beside out, then put them in place.

    A bad description or a failed write leaves out as it was. The gds, spice and lef folders of out
    are replaced whole, so a cell that left the library leaves no stale view behind.
    """
    out = pathlib.Path(out)
    unique(cells)
    if out.exists() and not out.is_dir():
        raise DesignError(f"--out {out}: is a file, not a folder")
    made, seconds = [], {}
    for cell in cells:
        start = time.perf_counter()
        made.append(views(cell))
        seconds[cell.name] = time.perf_counter() - start

    try:
        out.mkdir(parents=True, exist_ok=True)
        fresh = pathlib.Path(tempfile.mkdtemp(prefix=".build-", dir=out))
    except OSError as error:
        raise DesignError(f"--out {out}: can't write there ({error.strerror})") from error
    try:
        # Write every view into the fresh folder
        for folder in FOLDERS:
            (fresh / folder).mkdir()
        for circuit, canvas, abstract in made:
            start = time.perf_counter()
            canvas.layout.write(str(fresh / "gds" / f"{canvas.name}.gds"))
            (fresh / "spice" / f"{canvas.name}.spice").write_text(circuit.spice())
            (fresh / "lef" / f"{canvas.name}.lef").write_text(abstract)
            seconds[canvas.name] += time.perf_counter() - start

        # Swap the folders in
        for folder in FOLDERS:
            old = out / folder
            if old.exists():
                old.rename(fresh / f"old-{folder}")
            (fresh / folder).rename(old)
    except OSError as error:
        raise DesignError(f"--out {out}: writing the views failed ({error.strerror})") from error
    finally:
        shutil.rmtree(fresh, ignore_errors=True)
    return seconds
