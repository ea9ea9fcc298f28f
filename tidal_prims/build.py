"""Write the GDS, SPICE and LEF views of cells"""

import pathlib
import time

from . import layout
from .tech import DesignError


def uses(cell):
    rails = {"VDD": "POWER", "VSS": "GROUND"}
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


def build(cells, out):
    """Make every view first, so that a bad description writes nothing."""
    out = pathlib.Path(out)
    made, seconds = [], {}
    for cell in cells:
        start = time.perf_counter()
        made.append(views(cell))
        seconds[cell.name] = time.perf_counter() - start
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for circuit, canvas, abstract in made:
        start = time.perf_counter()
        canvas.layout.write(str(out / "gds" / f"{canvas.name}.gds"))
        (out / "spice" / f"{canvas.name}.spice").write_text(circuit.spice())
        (out / "lef" / f"{canvas.name}.lef").write_text(abstract)
        seconds[canvas.name] += time.perf_counter() - start
    return seconds
