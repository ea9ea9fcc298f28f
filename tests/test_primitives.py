"""Tests for the primitives' circuits and checks"""

import re

import pytest

from tidal_prims.library import CELLS
from tidal_prims.primitives import GuardRing, Mirror, Pair
from tidal_prims.primitives.mirror import interleave
from tidal_prims.tech import DesignError

MIRRORS = [cell for cell in CELLS.values() if isinstance(cell, Mirror)]
PAIRS = [cell for cell in CELLS.values() if isinstance(cell, Pair)]
RINGS = [cell for cell in CELLS.values() if isinstance(cell, GuardRing)]


def name_of(cell):
    return cell.name


def nm(um):
    return round(um * 1000)


def rail(device):
    return "VSS" if device.startswith("nfet") else "VDD"


def on_rail(item, net):
    return item.nets == (net, net, net, net)


# Library

def test_every_cell_is_a_known_primitive():
    assert len(MIRRORS) + len(PAIRS) + len(RINGS) == len(CELLS) > 0


# Mirror circuits

@pytest.mark.parametrize("cell", MIRRORS, ids=name_of)
def test_mirror_ports(cell):
    drains = [f"D{index}" for index in range(len(cell.ratios))]
    gate = [] if cell.diode else ["G"]

    assert sorted(cell.circuit().ports) == sorted([*gate, *drains, rail(cell.device)])


@pytest.mark.parametrize("cell", MIRRORS, ids=name_of)
def test_mirror_devices(cell):
    circuit = cell.circuit()
    power = rail(cell.device)
    gate = "D0" if cell.diode else "G"
    branches = [item for item in circuit.devices if not on_rail(item, power)]
    dummies = [item for item in circuit.devices if on_rail(item, power)]

    assert [(item.drain, item.gate, item.source, item.body, item.m) for item in branches] == [
        (f"D{index}", gate, power, power, ratio * cell.fingers) for index, ratio in enumerate(cell.ratios)]
    assert sum(item.m for item in dummies) == 2
    assert {(item.kind, item.w, item.l) for item in circuit.devices} == {(cell.device, nm(cell.w), nm(cell.l))}


# Pair circuits

@pytest.mark.parametrize("cell", PAIRS, ids=name_of)
def test_pair_ports(cell):
    assert sorted(cell.circuit().ports) == sorted(["GA", "GB", "DA", "DB", "S", rail(cell.device)])


@pytest.mark.parametrize("cell", PAIRS, ids=name_of)
def test_pair_devices(cell):
    circuit = cell.circuit()
    power = rail(cell.device)
    sides = [item for item in circuit.devices if not on_rail(item, power)]
    dummies = [item for item in circuit.devices if on_rail(item, power)]

    assert sorted((item.drain, item.gate, item.source, item.body, item.m) for item in sides) == [
        ("DA", "GA", "S", power, cell.fingers), ("DB", "GB", "S", power, cell.fingers)]
    assert sum(item.m for item in dummies) == 4
    assert {(item.kind, item.w, item.l) for item in circuit.devices} == {(cell.device, nm(cell.w), nm(cell.l))}


# Guard-ring circuits

@pytest.mark.parametrize("cell", RINGS, ids=name_of)
def test_ring_port_is_its_body(cell):
    circuit = cell.circuit()
    body = "VSS" if cell.polarity == "p" else "VDD"

    assert circuit.ports == (body,)
    assert circuit.devices == ()


# SPICE text

@pytest.mark.parametrize("name, line", [
    ("mirror_n_1to4_small", "XM1_7 D1 D0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35"),
    ("mirror_p_tail", "XM1_7 D1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1"),
    ("pair_p_input", "XMA_15 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4"),
    ("pair_p_small", "XMDUMMY_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35"),
])
def test_spice_line(name, line):
    assert line in CELLS[name].circuit().spice().splitlines()


# Bad descriptions

MIRROR = dict(name="mirror_bad", device="nfet_01v8_lvt", w=0.42, l=0.35, fingers=2, ratios=(1, 4))
PAIR = dict(name="pair_bad", w=0.5, l=0.35, fingers=8)
RING = dict(name="ring_bad", polarity="p", width=2.0, height=1.5)
BASES = {Mirror: MIRROR, Pair: PAIR, GuardRing: RING}


def bad(kind, field, value, named):
    return pytest.param(kind, field, value, named, id=f"{kind.__name__}-{field}-{value!r}")


BAD = [
    bad(Mirror, "w", 0, "W"),
    bad(Mirror, "w", -0.42, "W"),
    bad(Pair, "l", 0, "L"),
    bad(Pair, "l", -0.35, "L"),
    bad(Mirror, "w", 0.4225, "W"),
    bad(Pair, "l", 0.3525, "L"),
    bad(Mirror, "w", 0.415, "W"),
    bad(Pair, "w", 0.4, "W"),
    bad(Mirror, "l", 0.345, "L"),
    bad(Mirror, "l", 8.005, "L"),
    bad(Pair, "l", 10.0, "L"),
    bad(Mirror, "device", "nfet_01v8", "device"),
    bad(Pair, "device", "pmos", "device"),
    bad(Mirror, "kit", "nokit", "kit"),
    bad(Pair, "kit", "nokit", "kit"),
    bad(GuardRing, "kit", "nokit", "kit"),
    bad(Mirror, "fingers", 3, "fingers"),
    bad(Pair, "fingers", 12, "fingers"),
    bad(Pair, "fingers", 4, "fingers"),
    bad(Mirror, "ratios", (0, 1), "ratio"),
    bad(Mirror, "ratios", [1, 4], "ratios"),
    bad(Mirror, "fingers", 2.5, "fingers"),
    bad(Pair, "fingers", 8.0, "fingers"),
    bad(Mirror, "fingers", True, "fingers"),
    bad(Mirror, "w", True, "W"),
    bad(Pair, "l", False, "L"),
    bad(GuardRing, "width", 0, "width"),
    bad(GuardRing, "height", -1.5, "height"),
    bad(GuardRing, "ring", 0.2925, "ring"),
    bad(GuardRing, "width", True, "width"),
    bad(GuardRing, "width", 0.625, "width"),
    bad(GuardRing, "height", 0.005, "height"),
    bad(GuardRing, "polarity", "x", "polarity"),
]


@pytest.mark.parametrize("kind, field, value, named", BAD)
def test_bad_description_is_refused(kind, field, value, named):
    description = {**BASES[kind], field: value}

    with pytest.raises(DesignError) as error:
        kind(**description)

    message = str(error.value)
    assert description["name"] in message
    assert re.search(rf"\b{named}\b", message)


# Mirror interleaving

def centroid(order, branch):
    places = [index for index, item in enumerate(order) if item == branch]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts, single", [([1, 4], 0), ([4, 1], 1)])
def test_interleave_is_symmetric(counts, single):
    order = interleave(counts)

    assert order == order[::-1]
    assert order[len(order) // 2] == single


@pytest.mark.parametrize("counts", [[1, 4], [4, 1], [2, 2], [1, 1]])
def test_interleave_centres_every_branch(counts):
    order = interleave(counts)
    centre = (len(order) - 1) / 2

    assert [order.count(branch) for branch in range(len(counts))] == counts
    for branch in range(len(counts)):
        assert abs(centroid(order, branch) - centre) <= 0.5
