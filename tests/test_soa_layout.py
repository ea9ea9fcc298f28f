"""Tests for the SOA unit and array layout"""

import dataclasses
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tests.cases.fault_copy import patched_copy

from tidal_prims.blocks import soa_layout
from tidal_prims.blocks.soa import SOA_ARRAY, SOA_UNIT, Fingers
from tidal_prims.circuit import Instance, Mos
from tidal_prims.layout import Box, Canvas, moved
from tidal_prims.primitives import Mirror, Pair
from tidal_prims.tech import LABEL_DATATYPE, PIN_DATATYPE, RULES, DesignError

ROOT = Path(__file__).resolve().parents[1]
METALS = ("li", "met1", "met2", "met3", "met4")
CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


guard_ring = load("guard_ring", ROOT / "rules" / "guard_ring.py")


@pytest.fixture(scope="module")
def unit():
    print("drawing the SOA unit")
    return SOA_UNIT.layout()


@pytest.fixture(scope="module")
def array():
    print("drawing the SOA array")
    return SOA_ARRAY.layout()


@pytest.fixture(scope="module")
def tied():
    print("drawing the dummy unit")
    return soa_layout.draw_unit(SOA_UNIT, soa_layout.TIED)


class Nets:
    """Metal connectivity of a drawn cell, through every cut but not through diffusion.

    A via 3 over capm lands on the capacitor's top plate, not on the metal 3 of its bottom plate.
    """

    def __init__(self, canvas):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(canvas.layout, canvas.cell, []))
        self.layers = {name: self.l2n.make_layer(canvas.index(name), name) for name in CONDUCTORS + ("capm",)}
        plate_cuts = self.layers["via3"] & self.layers["capm"]
        self.layers["via3"] = self.layers["via3"] - self.layers["capm"]
        self.l2n.register(self.layers["via3"], "via3_on_met3")
        self.l2n.register(plate_cuts, "via3_on_capm")
        for name in CONDUCTORS + ("capm",):
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.connect(self.layers["capm"], plate_cuts)
        self.l2n.connect(plate_cuts, self.layers["met4"])
        self.l2n.extract_netlist()

    def at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], db.Point(*point))
        assert net is not None, f"no {layer} at {point}"
        return net.cluster_id

    def reaches(self, layer, point, other):
        """Whether the net at point has shapes on another layer."""
        net = self.l2n.probe_net(self.layers[layer], db.Point(*point))
        return not self.l2n.shapes_of_net(net, self.layers[other], True).is_empty()


def centre(box):
    return (box.x1 + box.x2) // 2, (box.y1 + box.y2) // 2


def pin_box(canvas, net):
    return canvas.pins[net][0][1]


def fingers(circuit):
    """MOS fingers of a circuit with every subcircuit instance opened."""
    return sum(item.m if isinstance(item, Mos) else fingers(item.cell) if isinstance(item, Instance) else 0
               for item in circuit.devices)


def top_labels(canvas, metal):
    """Labels of the top cell alone, because the cells below lose theirs when Magic flattens."""
    found = []
    for shape in canvas.cell.shapes(canvas.index(metal, LABEL_DATATYPE)).each():
        if shape.is_text():
            found.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    return found


def pinned_ports(canvas):
    pinned = set()
    for metal in METALS:
        pins = db.Region(canvas.cell.shapes(canvas.index(metal, PIN_DATATYPE)))
        drawn = db.Region(canvas.cell.begin_shapes_rec(canvas.index(metal)))
        for text, point in top_labels(canvas, metal):
            if any(polygon.inside(point) for polygon in pins.each()) and \
                    any(polygon.inside(point) for polygon in drawn.each()):
                pinned.add(text)
    return pinned


def gates(canvas):
    return (db.Region(canvas.cell.begin_shapes_rec(canvas.index("poly")))
            & db.Region(canvas.cell.begin_shapes_rec(canvas.index("diff")))).merged()


# Ports and devices

def test_unit_ports_are_pinned_on_metal(unit):
    assert sorted(pinned_ports(unit)) == sorted(SOA_UNIT.circuit().ports)


def test_array_ports_are_pinned_on_metal(array):
    assert sorted(pinned_ports(array)) == sorted(SOA_ARRAY.circuit().ports)


def test_unit_gates_match_circuit_fingers(unit):
    print(f"{fingers(SOA_UNIT.circuit())} fingers in the unit's circuit")
    assert gates(unit).count() == fingers(SOA_UNIT.circuit())


def test_array_gates_match_circuit_fingers(array):
    print(f"{fingers(SOA_ARRAY.circuit())} fingers in the array's circuit")
    assert gates(array).count() == fingers(SOA_ARRAY.circuit())


def test_unit_and_array_start_at_origin(unit, array):
    for canvas in (unit, array):
        box = canvas.cell.bbox()
        assert (box.left, box.bottom) == (0, 0)


# Guard rings

@pytest.mark.parametrize("which", ["unit", "array"])
def test_every_device_sits_in_a_closed_ring(tmp_path, request, which):
    canvas = request.getfixturevalue(which)
    path = tmp_path / f"{canvas.name}.gds"
    canvas.layout.write(str(path))
    print(f"running the guard-ring check on {path.name}")
    result = guard_ring.check([path], echo=None)

    assert result.passed, result.lines
    assert result.devices == gates(canvas).count()


# Wiring of the unit

def test_bus_spans_the_unit(unit):
    width = unit.bbox().width
    for net, _, _ in soa_layout.BUSES:
        metal, bus = unit.pins[net][0]
        assert (metal, bus.x1, bus.x2) == ("met4", 0, width), net


def test_capacitor_keeps_foreign_metal_away(unit):
    nets = Nets(unit)
    capm = db.Region(unit.cell.begin_shapes_rec(unit.index("capm"))).merged()
    assert capm.count() == 1
    plate = capm.bbox()
    top = nets.at("met4", (plate.center().x, plate.center().y))
    cmiller = nets.at("met3", (plate.center().x, plate.bottom - RULES["capm.3"] // 2))
    assert top == nets.at("met4", centre(pin_box(unit, "VOUT")))
    assert top != cmiller

    # Every piece of metal 3 and metal 4 near the capacitor belongs to one of its plates
    near = db.Region(plate.enlarged(RULES["capm.11"], RULES["capm.11"]))
    for metal in ("met3", "met4"):
        pieces = (db.Region(unit.cell.begin_shapes_rec(unit.index(metal))) & near).merged()
        for piece in pieces.each():
            inside = piece.bbox().center()
            assert piece.inside(inside)
            assert nets.at(metal, (inside.x, inside.y)) in (top, cmiller), (metal, piece.bbox())


@pytest.mark.parametrize("variant", [
    {"sources": Mirror("soa_sources", "pfet_01v8_lvt", 1.5, 1.0, 8, (1, 5), diode=False, rows=2)},
    {"pair": Pair("soa_pair", 3.0, 0.5, 24)},
    {"rz_l": 30.0},
], ids=["sources_in_two_rows", "wide_pair", "long_resistor"])
def test_capacitor_plates_join_their_nets_in_other_floorplans(variant):
    # The capacitor lies beyond the strip's CMILLER track, or the resistor beyond the capacitor
    unit = dataclasses.replace(SOA_UNIT, name="soa_variant", **variant)
    print(f"drawing a unit with {', '.join(variant)} changed")
    canvas = unit.layout()
    nets = Nets(canvas)
    plate = db.Region(canvas.cell.begin_shapes_rec(canvas.index("capm"))).bbox()
    top = nets.at("met4", (plate.center().x, plate.center().y))
    cmiller = nets.at("met3", (plate.center().x, plate.bottom - RULES["capm.3"] // 2))

    assert top == nets.at("met4", centre(pin_box(canvas, "VOUT")))
    assert top != cmiller
    assert nets.reaches("met4", (plate.center().x, plate.center().y), "licon")
    assert nets.reaches("met3", (plate.center().x, plate.bottom - RULES["capm.3"] // 2), "licon")


def test_unit_pins_are_separate_nets(unit):
    nets = Nets(unit)
    found = {net: nets.at(metal, centre(box)) for net, shapes in unit.pins.items() for metal, box in shapes[:1]}

    assert len(set(found.values())) == len(found)


def risers_on(canvas, bus):
    """Centres of the via 3 cuts on a bus."""
    cuts = db.Region(canvas.cell.begin_shapes_rec(canvas.index("via3"))) & db.Region(bus.db())
    return [(piece.bbox().center().x, piece.bbox().center().y) for piece in cuts.each()]


def test_dummy_pins_land_on_the_rails(unit, tied):
    drops = lambda canvas, net: len(risers_on(canvas, pin_box(canvas, net)))
    nets = Nets(tied)
    buses = [net for net, _, _ in soa_layout.BUSES]

    # The dummy's buses only pass through, apart from each other
    assert len({nets.at("met4", centre(pin_box(tied, net))) for net in buses}) == len(buses)
    assert "EN" not in tied.pins and "ENB" not in tied.pins

    # Every column that lands on a tied bus in the unit lands on its rail in the dummy, EN and ENB too
    for rail in ("VSS", "VDDA"):
        moved_here = [net for net, target in soa_layout.TIED.items() if target == rail]
        expected = drops(unit, rail) + sum(drops(unit, net) if net in buses else 1 for net in moved_here)
        assert drops(tied, rail) == expected, rail
    for net in soa_layout.TIED:
        if net in buses:
            assert drops(unit, net) > 0 and drops(tied, net) == 0, net


# Array

def instances(canvas):
    return [(canvas.layout.cell(item.cell_index).name, item.trans.disp.x, item.trans.disp.y)
            for item in canvas.cell.each_inst()]


def test_array_grid_matches_bit_map(array):
    placed = [item for item in instances(array) if item[0] in ("soa_unit", "soa_unit_tied")]
    columns = sorted({x for _, x, _ in placed})
    rows = sorted({y for _, _, y in placed})
    expected = {(item.row, item.column): item.bit for item in SOA_ARRAY.placement}

    assert len(placed) == len(expected) == 32
    assert (len(rows), len(columns)) == soa_layout.grid_of(SOA_ARRAY)
    for name, x, y in placed:
        bit = expected[rows.index(y), columns.index(x)]
        assert (name == "soa_unit_tied") == (bit is None), (name, x, y)


def test_array_enables_reach_their_bits(unit, array):
    nets = Nets(array)
    gates_cell = soa_layout.enable_cell(SOA_ARRAY)
    gate_origins = [(x, y) for name, x, y in instances(array) if name == SOA_ARRAY.enable_name]
    assert len(gate_origins) == SOA_ARRAY.bits

    # Find the gates that each pin EN<k> drives, and the nets of their EN and ENB outputs
    outputs = {}
    for bit in range(SOA_ARRAY.bits):
        pin = nets.at("met2", centre(pin_box(array, f"EN{bit}")))
        for x, y in gate_origins:
            entry = moved(pin_box(gates_cell, "E"), db.Trans(x, y))
            if nets.at("met2", centre(entry)) == pin:
                outputs[bit] = tuple(nets.at("met2", centre(moved(pin_box(gates_cell, net), db.Trans(x, y))))
                                     for net in ("EN", "ENB"))
    assert sorted(outputs) == list(range(SOA_ARRAY.bits))
    assert len({net for pair in outputs.values() for net in pair}) == 2 * SOA_ARRAY.bits

    # Every unit's EN and ENB stubs reach the outputs of its own bit's gates
    placed = sorted((x, y) for name, x, y in instances(array) if name in ("soa_unit", "soa_unit_tied"))
    by_grid = {(item.row, item.column): item for item in SOA_ARRAY.placement}
    columns, rows = sorted({x for x, _ in placed}), sorted({y for _, y in placed})
    for x, y in placed:
        item = by_grid[rows.index(y), columns.index(x)]
        if item.bit is None:
            continue
        stubs = tuple(nets.at("met3", centre(moved(pin_box(unit, net), db.Trans(x, y)))) for net in ("EN", "ENB"))
        assert stubs == outputs[item.bit], item.name


def test_array_cells_below_carry_no_labels(array):
    below = [array.layout.cell(index) for index in array.cell.called_cells()]
    texts = [cell.name for cell in below for metal in METALS
             if not cell.shapes(array.index(metal, LABEL_DATATYPE)).is_empty()
             or not cell.shapes(array.index(metal, PIN_DATATYPE)).is_empty()]

    assert {cell.name for cell in below} >= {"soa_unit", "soa_unit_tied", SOA_ARRAY.enable_name}
    assert texts == []


def test_array_buses_join_at_both_sides(array):
    nets = Nets(array)
    for net, _, _ in soa_layout.SPINES:
        shapes = array.pins[net]
        assert [metal for metal, _ in shapes] == ["met3", "met3"], net
        assert nets.at("met3", centre(shapes[0][1])) == nets.at("met3", centre(shapes[1][1])), net
    assert len({nets.at("met3", centre(array.pins[net][0][1])) for net, _, _ in soa_layout.SPINES}) == 6


# Column router

def blocked_canvas(*boxes):
    canvas = Canvas("router_case")
    for box in boxes:
        canvas.rect("met3", box)
    return canvas


def test_column_keeps_exactly_the_spacing():
    obstacle = Box(0, 0, 1000, 1000)
    half = soa_layout.RISER_WIDTH // 2
    at_limit = 1000 + RULES["m3.2"] + half
    risers = soa_layout.Risers(blocked_canvas(obstacle))

    assert risers.column("A", [(500, "met3", (at_limit, at_limit))]) == at_limit


def test_column_refuses_one_step_closer():
    obstacle = Box(0, 0, 1000, 1000)
    closer = 1000 + RULES["m3.2"] + soa_layout.RISER_WIDTH // 2 - 5
    risers = soa_layout.Risers(blocked_canvas(obstacle))

    with pytest.raises(DesignError, match="router_case: no room for a metal 3 column of A"):
        risers.column("A", [(500, "met3", (closer, closer))])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("left_gap, right_gap, side", [(300, 900, "left"), (900, 300, "right")])
def test_column_takes_the_nearest_opening(order, left_gap, right_gap, side):
    # A block in the middle, with the preferred centre left_gap from its free left edge and right_gap from its right
    half = soa_layout.RISER_WIDTH // 2
    clear = RULES["m3.2"] + half
    prefer = 10000
    block = Box(prefer - left_gap + clear, 0, prefer + right_gap - clear, 1000)
    others = [Box(0, 0, 2000, 1000), Box(18000, 0, 20000, 1000)]
    risers = soa_layout.Risers(blocked_canvas(*([block] + others)[::order]))
    x = risers.column("A", [(500, "met3", (0, 20000))], prefer=prefer)

    assert x == (prefer - left_gap if side == "left" else prefer + right_gap)


def test_column_skips_the_keep_out_it_joins():
    risers = soa_layout.Risers(blocked_canvas())
    risers.keep_out(Box(0, 0, 2000, 2000), RULES["capm.11"], "capm")

    with pytest.raises(DesignError, match="no room"):
        risers.column("B", [(1000, "met3", (1000, 1000))])
    assert risers.column("B", [(1000, "met3", (1000, 1000))], through=("capm",)) == 1000


def test_column_with_no_common_range_fails():
    risers = soa_layout.Risers(blocked_canvas())

    with pytest.raises(DesignError, match="router_case: the stops of a A column share no x range"):
        risers.column("A", [(0, "met2", (0, 1000)), (5000, "met2", (1500, 3000))])


def test_short_column_keeps_metal_3_area():
    canvas = blocked_canvas()
    soa_layout.Risers(canvas).column("A", [(1000, "met1", (1000, 1000)), (1000, "met4", (0, 2000))])
    area = canvas.region("met3").merged().area()

    assert area >= 240000


def test_bridge_refuses_tracks_at_two_heights():
    canvas = Canvas("bridge_case")

    with pytest.raises(DesignError, match="bridge_case: tracks .* are not at one height"):
        soa_layout.bridge(canvas, Box(0, 0, 1000, 500), Box(2000, 5, 3000, 505))


# Descriptions that can't be drawn

def test_odd_second_stage_is_refused():
    unit = dataclasses.replace(SOA_UNIT, name="soa_odd", stage2=Fingers(1.0, 0.5, 19))

    with pytest.raises(DesignError, match="^soa_odd: stage2.fingers = 19: must be an even whole number"):
        unit.layout()


def test_device_row_of_two_sizes_is_refused():
    devices = [Mos("MA", "nfet_01v8_lvt", "A", "G", "VSS", "VSS", 840, 350, 2),
               Mos("MB", "nfet_01v8_lvt", "B", "G", "VSS", "VSS", 1000, 350, 2),
               Mos("MDUMMY", "nfet_01v8_lvt", "VSS", "VSS", "VSS", "VSS", 840, 350, 2)]

    with pytest.raises(DesignError, match="^row_case: a device row needs devices of one kind, W and L"):
        soa_layout.device_group("row_case", devices)


def test_device_row_without_dummy_is_refused():
    devices = [Mos("MA", "nfet_01v8_lvt", "A", "G", "VSS", "VSS", 840, 350, 2)]

    with pytest.raises(DesignError, match="one shorted dummy of m = 2"):
        soa_layout.device_group("row_case", devices)


# Planted fault

def test_miller_fault_patch_shorts_the_capacitor(tmp_path):
    patched_copy(ROOT, ROOT / "tests" / "faults" / "miller_shorted.patch", tmp_path)
    probe = ("import klayout.db as db\n"
             "from tidal_prims.blocks.soa import SOA_UNIT\n"
             "canvas = SOA_UNIT.layout()\n"
             "canvas.layout.write('unit.gds')\n"
             "print(SOA_UNIT.circuit().spice().count('cap_mim_m3_1'))\n")
    done = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["1"]

    # The schematic keeps its capacitor, while the layout joins the plates
    layout = db.Layout()
    layout.read(str(tmp_path / "unit.gds"))
    canvas = Canvas("patched")
    canvas.layout, canvas.cell = layout, layout.top_cell()
    nets = Nets(canvas)
    plate = db.Region(canvas.cell.begin_shapes_rec(canvas.index("capm"))).bbox()
    top = nets.at("met4", (plate.center().x, plate.center().y))
    cmiller = nets.at("met3", (plate.center().x, plate.bottom - RULES["capm.3"] // 2))

    assert top == cmiller
