"""Tests for the bias generator layout"""

import dataclasses

import klayout.db as db
import pytest

from tests.test_soa_layout import guard_ring
from tidal_prims.blocks import bias_layout
from tidal_prims.blocks.bias import BIAS_GEN, START_CHAIN
from tidal_prims.blocks.soa import Fingers
from tidal_prims.circuit import Instance, Mos
from tidal_prims.tech import LABEL_DATATYPE, PIN_DATATYPE, DesignError

CONDUCTORS = ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")


@pytest.fixture(scope="module")
def cell():
    print("drawing the bias generator")
    canvas = BIAS_GEN.layout()
    box = canvas.bbox()
    print(f"bias_gen is {box.width / 1000:g} by {box.height / 1000:g} um, {box.width * box.height / 1e6:.1f} um2")
    return canvas


@pytest.fixture(scope="module")
def nets(cell):
    print("extracting the metal nets")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.cell, []))
    layers = {name: l2n.make_layer(cell.index(name), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def net_at(nets, layer, point):
    l2n, layers = nets
    net = l2n.probe_net(layers[layer], db.Point(*point))
    assert net is not None, f"no {layer} at {point}"
    return net


def fingers(circuit):
    return sum(item.m if isinstance(item, Mos) else fingers(item.cell) if isinstance(item, Instance) else 0
               for item in circuit.devices)


def gates(canvas):
    return (canvas.region("poly") & canvas.region("diff")).merged()


def top_texts(canvas, metal):
    return {shape.text.string: (shape.text.x, shape.text.y)
            for shape in canvas.cell.shapes(canvas.index(metal, LABEL_DATATYPE)).each() if shape.is_text()}


# Ports and devices

def test_pins_are_buses_across_the_cell(cell):
    width = cell.bbox().width
    assert sorted(cell.pins) == sorted(BIAS_GEN.ports)
    for net in BIAS_GEN.ports:
        [(metal, bus)] = cell.pins[net]
        assert (metal, bus.x1, bus.x2) == ("met4", 0, width), net
        assert net in top_texts(cell, "met4")


def test_pins_are_separate_nets(cell, nets):
    found = {net_at(nets, "met4", cell.pins[net][0][1].center).cluster_id for net in BIAS_GEN.ports}

    assert len(found) == len(BIAS_GEN.ports)


def test_gates_match_circuit_fingers(cell):
    print(f"{fingers(BIAS_GEN.circuit())} fingers in the circuit")
    assert gates(cell).count() == fingers(BIAS_GEN.circuit())


def test_cell_starts_at_origin(cell):
    box = cell.cell.bbox()

    assert (box.left, box.bottom) == (0, 0)


# Device rows in their rings

def test_every_device_sits_in_a_closed_ring(tmp_path, cell):
    path = tmp_path / "bias_gen.gds"
    cell.layout.write(str(path))
    print(f"running the guard-ring check on {path.name}")
    result = guard_ring.check([path], echo=None)

    assert result.passed, result.lines
    assert result.devices == gates(cell).count()


def test_each_device_group_gets_its_own_row():
    rows = bias_layout.device_rows(BIAS_GEN, BIAS_GEN.circuit())
    counts = {name: gates(canvas).count() for name, canvas in rows.items()}
    print(f"gates a row: {counts}")

    gen = BIAS_GEN
    assert counts == {"core": (1 + gen.k) * gen.core.fingers + 2, "tail": gen.tail.fingers + 2,
                      "half": gen.half.fingers + 2, "start_p": START_CHAIN * gen.start_p.fingers + 2,
                      "start_n": gen.start_n.fingers + 1 + 2}


# Internal nets and VBP

def test_pb_and_nb_are_named_in_the_top_cell(cell, nets):
    texts = top_texts(cell, "met2")
    pins = db.Region(cell.cell.shapes(cell.index("met2", PIN_DATATYPE)))

    assert set(bias_layout.NAMED) <= set(texts)
    assert pins.is_empty()
    named = {net_at(nets, "met2", texts[net]).cluster_id for net in bias_layout.NAMED}
    ports = {net_at(nets, "met4", cell.pins[net][0][1].center).cluster_id for net in BIAS_GEN.ports}
    assert len(named) == 2 and not named & ports


def test_vbp_runs_in_wide_metal(cell, nets):
    l2n, layers = nets
    bus = cell.pins["VBP"][0][1]
    vbp = net_at(nets, "met4", bus.center)
    # Columns that come down to the bus from MC's drains, not the tail's gate column or the drops
    columns = [polygon.bbox() for polygon in l2n.shapes_of_net(vbp, layers["met3"], True).merged().each()
               if polygon.bbox().bottom <= bus.y2 and polygon.bbox().height() > 10000]
    print(f"VBP columns down to the bus: {[(box.width(), box.height()) for box in columns]}")

    assert bus.height >= 1000
    assert len(columns) == bias_layout.VBP_COLUMNS
    assert all(box.width() >= 1000 for box in columns)


# Descriptions that can't be drawn

def test_start_up_row_longer_than_the_core_is_refused():
    gen = dataclasses.replace(BIAS_GEN, name="bias_long", start_p=Fingers(0.42, 8.0, 8))

    with pytest.raises(DesignError, match="^bias_long: start_p.fingers = 8: the start-up PMOS row is .* um long"):
        gen.layout()
