"""Tests of the SOA unit's and array's circuits"""

import collections
import dataclasses
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tests.cases.soa import runs
from tidal_prims.blocks import soa
from tidal_prims.blocks.soa import (SOA_ARRAY, SOA_UNIT, Fingers, SoaArray, SoaUnit, centroid_offsets, flatten,
                                    logic_levels, placement, short_off_pmos, worst_offset)
from tidal_prims.circuit import Instance, Mos, Subcircuit
from tidal_prims.library import CELLS
from tidal_prims.primitives import Mirror, Pair
from tidal_prims.tech import DesignError

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
UNIT_OFF = {"VSS": 0, "EN": 0, "ENB": 1}
UNIT_ON = {"VSS": 0, "EN": 1, "ENB": 0}
ROOT = Path(__file__).resolve().parents[1]


def refused(make):
    with pytest.raises(DesignError) as error:
        make()
    return re.fullmatch(r"(\S+): (\S+) = (.+?): (.+)", str(error.value)).groups()


def instances(circuit, cell_name):
    return [item for item in circuit.devices if isinstance(item, Instance) and item.cell.name == cell_name]


def fingers(circuit):
    return sum(item.m if isinstance(item, Mos) else fingers(item.cell)
               for item in circuit.devices if isinstance(item, (Mos, Instance)))


def code(array, units):
    return {"VSS": 0, **{pin: units >> bit & 1 for bit, pin in enumerate(array.enables)}}


# Ports and devices

def test_unit_ports():
    assert SOA_UNIT.circuit().ports == ("VCM", "VG", "VOUT", "VBP", "EN", "ENB", "VDDA", "VSS")


def test_array_ports():
    assert SOA_ARRAY.circuit().ports == ("VCM", "VG", "VOUT", "VBP", "EN0", "EN1", "EN2", "EN3", "EN4", "VDDA",
                                         "VSS")


def test_unit_devices():
    circuit = SOA_UNIT.circuit()
    kinds = collections.Counter(type(item).__name__ for item in circuit.devices)
    by_name = {item.name: item for item in circuit.devices}

    assert kinds == {"Instance": 5, "Mos": 2, "Mim": 1, "Resistor": 1}
    assert by_name["PAIR"].connections == ("VG", "VCM", "MIRROR", "STAGE1", "TAIL", "VDDA")
    assert by_name["LOAD"].connections == ("MIRROR", "STAGE1", "VSS")
    assert by_name["SOURCES"].connections == ("PGATE", "TAIL", "VOUT", "VDDA")
    assert by_name["MSTAGE2"].nets == ("VOUT", "STAGE1", "VSS", "VSS")
    assert by_name["MSTAGE2"].m == SOA_UNIT.stage2.fingers
    assert by_name["MSTAGE2DUMMY"].shorted and by_name["MSTAGE2DUMMY"].m == 2
    assert by_name["CC"].nets == ("VOUT", "CMILLER")
    assert by_name["RZ"].nets == ("ZERO", "STAGE1", "VSS")
    assert by_name["STRIP"].connections == soa.STRIP_PORTS
    assert by_name["MILLER"].connections == soa.MILLER_PORTS == ("CMILLER", "ZERO", "ENB", "VDDA")


def test_unit_fingers_from_the_description():
    unit = SOA_UNIT
    strip = sum(switch.fingers for part in (unit.strip, unit.miller) for switch in part.switches) + \
        2 * len(unit.strip.polarities) + 2 * len(unit.miller.polarities)
    expected = (2 * unit.pair.fingers + 4 + 2 * unit.load.fingers + 2
                + unit.sources.fingers * sum(unit.sources.ratios) + 2 + unit.stage2.fingers + 2 + strip)

    assert fingers(unit.circuit()) == expected


def test_array_devices():
    circuit = SOA_ARRAY.circuit()
    units = instances(circuit, SOA_UNIT.name)
    gates = instances(circuit, SOA_ARRAY.enable_name)

    assert len(circuit.devices) == len(units) + len(gates)
    assert len(units) == 32 and len(gates) == 5
    assert [item.connections for item in gates] == [(f"EN{bit}", f"ON{bit}", f"OFF{bit}", "VDDA", "VSS")
                                                    for bit in range(5)]
    assert fingers(circuit) == 32 * fingers(SOA_UNIT.circuit()) + 5 * fingers(gates[0].cell)


def test_enable_gates_devices():
    gates = soa.enable_gates("gates", SOA_ARRAY.inverter_n, SOA_ARRAY.inverter_p)
    kinds = collections.Counter(item.kind for item in gates.devices if not item.shorted)

    assert gates.ports == ("E", "EN", "ENB", "VDDA", "VSS")
    assert kinds == {N: 5, P: 5}
    assert [item.m for item in gates.devices if item.shorted] == [2, 2]


def test_dummy_unit_is_held_off():
    dummy = next(item for item in SOA_ARRAY.circuit().devices if item.name == "UDUMMY")
    nets = dict(zip(SOA_UNIT.ports, dummy.connections))

    assert (nets["EN"], nets["ENB"]) == ("VSS", "VDDA")
    assert {nets["VCM"], nets["VG"], nets["VOUT"]} == {"VSS"}
    assert nets["VBP"] == "VDDA"


def test_units_of_a_bit_share_its_enables():
    for item in instances(SOA_ARRAY.circuit(), SOA_UNIT.name):
        if item.name != "UDUMMY":
            bit = int(item.name[1:].split("_")[0])
            assert item.connections == ("VCM", "VG", "VOUT", "VBP", f"ON{bit}", f"OFF{bit}", "VDDA", "VSS")


def test_strip_keeps_the_library_switches_but_the_miller_one():
    switches = {switch.name: switch for switch in SOA_UNIT.strip.switches}
    library = {switch.name: switch for switch in CELLS["strip_soa_unit"].switches}

    assert set(switches) == set(library) - {"MILLER"}
    assert all(switches[name] == library[name] for name in switches)


def test_miller_switch_is_a_pmos_between_the_capacitor_and_the_resistor():
    switches = SOA_UNIT.miller.switches
    assert [(switch.name, switch.device, switch.fingers) for switch in switches] == [("MILLER_P", "pfet_01v8_lvt", 8)]
    assert (switches[0].terminals, switches[0].enable) == (("CMILLER", "ZERO"), "ENB")


# Enable logic, switch by switch

@pytest.mark.parametrize("level", [0, 1], ids=["pin_low", "pin_high"])
def test_enable_gates_follow_the_pin(level):
    gates = soa.enable_gates("gates", SOA_ARRAY.inverter_n, SOA_ARRAY.inverter_p)
    levels = logic_levels(flatten(gates), {"VDDA": 1, "VSS": 0, "E": level})

    assert (levels["EN"], levels["ENB"]) == (level, 1 - level)


@pytest.mark.parametrize("units", [0, 1, 10, 21, 31])
def test_array_code_turns_on_its_units(units):
    levels = logic_levels(flatten(SOA_ARRAY.circuit()), {"VDDA": 1, **code(SOA_ARRAY, units)})

    for bit in range(5):
        on = units >> bit & 1
        assert (levels[f"ON{bit}"], levels[f"OFF{bit}"]) == (on, 1 - on)


# Review row R1: every PMOS that is off with VDDA on its source is long, or has an off device in series

@pytest.mark.parametrize("state", [UNIT_OFF, UNIT_ON], ids=["off", "on"])
def test_unit_meets_r1(state):
    assert short_off_pmos(SOA_UNIT.circuit(), state) == []


@pytest.mark.parametrize("units", [0, 5, 26, 31])
def test_array_meets_r1(units):
    assert short_off_pmos(SOA_ARRAY.circuit(), code(SOA_ARRAY, units)) == []


def test_short_sources_are_found():
    short = Mirror("soa_sources", P, SOA_UNIT.sources.w, 0.5, SOA_UNIT.sources.fingers, SOA_UNIT.sources.ratios,
                   diode=False)
    circuit = SOA_UNIT.circuit()
    devices = tuple(Instance("SOURCES", short.circuit(), item.connections) if item.name == "SOURCES" else item
                    for item in circuit.devices)

    found = short_off_pmos(Subcircuit("soa_unit", circuit.ports, devices), UNIT_OFF)

    assert found == ["SOURCES.M0", "SOURCES.M1"]


def leaky(l_nm, series_off, reverse):
    """A PMOS held off from VDDA into X, X pulled down by an NMOS, optionally through an off PMOS."""
    devices = [Mos("MTOP", P, "X", "VDDA", "VDDA", "VDDA", 1000, l_nm)]
    if series_off:
        devices.append(Mos("MSERIES", P, "Y", "VDDA", "X", "VDDA", 1000, 1000))
        devices.append(Mos("MDOWN", N, "Y", "VDDA", "VSS", "VSS", 1000, 350))
    else:
        devices.append(Mos("MDOWN", N, "X", "VDDA", "VSS", "VSS", 1000, 350))
    return Subcircuit("leaky", ("VDDA", "VSS"), tuple(reversed(devices) if reverse else devices))


@pytest.mark.parametrize("reverse", [False, True], ids=["top_first", "top_last"])
def test_short_off_pmos_just_under_1um_is_found(reverse):
    assert short_off_pmos(leaky(995, False, reverse), {"VSS": 0}) == ["MTOP"]


@pytest.mark.parametrize("reverse", [False, True], ids=["top_first", "top_last"])
def test_off_pmos_of_1um_passes(reverse):
    assert short_off_pmos(leaky(1000, False, reverse), {"VSS": 0}) == []


@pytest.mark.parametrize("reverse", [False, True], ids=["top_first", "top_last"])
def test_short_off_pmos_with_an_off_device_below_passes(reverse):
    assert short_off_pmos(leaky(350, True, reverse), {"VSS": 0}) == []


def test_short_off_pmos_into_a_port_is_found():
    circuit = Subcircuit("leaky", ("VDDA", "X"), (Mos("MTOP", P, "X", "VDDA", "VDDA", "VDDA", 1000, 350),))

    assert short_off_pmos(circuit, {"VSS": 0}) == ["MTOP"]


def test_short_pmos_with_an_unknown_gate_is_not_judged_off():
    circuit = Subcircuit("leaky", ("VDDA", "G", "VSS"), (Mos("MTOP", P, "X", "G", "VDDA", "VDDA", 1000, 350),
                                                         Mos("MDOWN", N, "X", "VDDA", "VSS", "VSS", 1000, 350)))

    assert short_off_pmos(circuit, {"VSS": 0}) == []


# Array placement

def test_grid_holds_each_bit_and_the_dummy():
    grid = placement(5)
    counts = collections.Counter(bit for line in grid for bit in line)

    assert (len(grid), len(grid[0])) == (4, 8)
    assert counts == {None: 1, 0: 1, 1: 2, 2: 4, 3: 8, 4: 16}


def test_bits_are_centred():
    offsets = centroid_offsets(placement(5), 5)

    assert offsets[0] == pytest.approx(math.sqrt(0.5))
    assert all(offsets[bit] == pytest.approx(0) for bit in range(1, 5))


def test_bits_of_four_units_or_more_fill_every_quadrant_alike():
    grid = placement(5)
    for bit in (2, 3, 4):
        quadrants = collections.Counter((row < 2, column < 4) for row, line in enumerate(grid)
                                        for column, value in enumerate(line) if value == bit)
        assert len(quadrants) == 4 and len(set(quadrants.values())) == 1


def test_bit_zero_and_the_dummy_sit_beside_the_centre():
    grid = placement(5)

    assert (grid[1][3], grid[2][4]) == (0, None)


@pytest.mark.parametrize("bits", range(2, 9))
def test_every_size_places_its_bits_about_the_centre(bits):
    bit, offset = worst_offset(placement(bits), bits)

    assert (bit, offset) == (0, pytest.approx(math.sqrt(0.5)))


def test_placement_names_match_the_circuit():
    names = [item.name for item in SOA_ARRAY.placement]
    units = [item.name for item in instances(SOA_ARRAY.circuit(), SOA_UNIT.name)]

    assert names == units and len(set(names)) == 32
    assert all(SOA_ARRAY.placement[index].bit == placement(5)[item.row][item.column]
               for index, item in enumerate(SOA_ARRAY.placement))


# Two bits off the centre by different amounts, the lower bit the farther
LOWER_FARTHER = (
    (3, 3, 3, 3),
    (1, 0, 2, 2),
    (1, 2, None, 2),
    (3, 3, 3, 3),
)

# The same with the higher bit the farther
HIGHER_FARTHER = (
    (2, 2, 3, 3),
    (2, 2, 0, 3),
    (3, 1, None, 3),
    (3, 1, 3, 3),
)


def test_worst_offset_picks_the_farther_lower_bit():
    offsets = centroid_offsets(LOWER_FARTHER, 4)

    assert offsets[1] == pytest.approx(1.5) and offsets[2] == pytest.approx(0.75)
    assert worst_offset(LOWER_FARTHER, 4) == (1, pytest.approx(1.5))


def test_worst_offset_picks_the_farther_higher_bit():
    offsets = centroid_offsets(HIGHER_FARTHER, 4)

    assert offsets[2] == pytest.approx(math.sqrt(2)) and offsets[1] == pytest.approx(math.sqrt(1.25))
    assert worst_offset(HIGHER_FARTHER, 4) == (2, pytest.approx(math.sqrt(2)))


def test_worst_offset_takes_the_lower_bit_of_a_tie():
    grid = ((1, 0, 1, 2), (2, 2, 2, None))
    offsets = centroid_offsets(grid, 3)

    assert offsets[0] == offsets[1] > offsets[2]
    assert worst_offset(grid, 3) == (0, offsets[0])


@pytest.mark.parametrize("grid", [
    (),
    ((0, 1), (1,)),
    ((0, 1), (1, 1)),
    ((0, 1), (None, None)),
    ((0, 2), (None, 1)),
], ids=["empty", "ragged", "no_dummy", "two_dummies", "unknown_bit"])
def test_garbled_placement_is_refused(grid):
    with pytest.raises(DesignError, match="placement of 2 bits"):
        centroid_offsets(grid, 2)


# Refusals, each as CELL: FIELD = VALUE: RULE

def unit(**changes):
    return dataclasses.replace(SOA_UNIT, **changes)


def sources(l):
    return Mirror("soa_sources", P, SOA_UNIT.sources.w, l, SOA_UNIT.sources.fingers, SOA_UNIT.sources.ratios,
                  diode=False)


UNIT_REFUSALS = [
    (lambda: unit(sources=sources(0.995)), "sources.l", "0.995"),
    (lambda: unit(sources=Mirror("soa_sources", P, 1.5, 1.0, 8, (1, 5))), "sources", "'soa_sources'"),
    (lambda: unit(sources=Mirror("soa_sources", P, 1.5, 1.0, 8, (1, 5, 5), diode=False)), "sources",
     "'soa_sources'"),
    (lambda: unit(load=Mirror("soa_load", N, 0.5, 0.5, 4, (1, 2))), "load", "'soa_load'"),
    (lambda: unit(load=Mirror("soa_load", P, 0.5, 0.5, 4, (1, 1))), "load", "'soa_load'"),
    (lambda: unit(pair=Pair("soa_pair", 1.0, 0.6, 16, device=N)), "pair", "'soa_pair'"),
    (lambda: unit(pair="soa_pair"), "pair", "'soa_pair'"),
    (lambda: unit(stage2=(1.0, 0.5, 20)), "stage2", "(1.0, 0.5, 20)"),
    (lambda: unit(stage2=Fingers(0.415, 0.5, 20)), "stage2.w", "0.415"),
    (lambda: unit(stage2=Fingers(1.0, 0.345, 20)), "stage2.l", "0.345"),
    (lambda: unit(stage2=Fingers(1.0, 0.5, 0)), "stage2.fingers", "0"),
    (lambda: unit(stage2=Fingers(1.0, 0.5, 2.0)), "stage2.fingers", "2.0"),
    (lambda: unit(stage2=Fingers(1.0, 0.5, True)), "stage2.fingers", "True"),
    (lambda: unit(cc_w=0.995), "cc_w", "0.995"),
    (lambda: unit(cc_l=10.001), "cc_l", "10.001"),
    (lambda: unit(rz_kind="res_xhigh_po_0p35"), "rz_kind", "'res_xhigh_po_0p35'"),
    (lambda: unit(rz_kind="res_high_po_0p5"), "rz_kind", "'res_high_po_0p5'"),
    (lambda: unit(rz_l=0.505), "rz_l", "0.505"),
    (lambda: unit(strip=CELLS["strip_small"]), "strip", "'strip_small'"),
    (lambda: unit(kit="nokit"), "kit", "'nokit'"),
    (lambda: unit(name="vout"), "name", "'vout'"),
    (lambda: unit(name="2unit"), "name", "'2unit'"),
]


@pytest.mark.parametrize("make, field, value", UNIT_REFUSALS, ids=[f"{item[1]}={item[2]}" for item in UNIT_REFUSALS])
def test_bad_unit_is_refused(make, field, value):
    cell, named, given, rule = refused(make)

    assert (cell, named, given) == (SOA_UNIT.name if field != "name" else value.strip("'"), field, value)
    assert len(rule) > 10


def test_unit_at_the_limits_is_accepted():
    edge = unit(sources=sources(1.0), cc_w=1.0, cc_l=1.0, rz_l=0.51, stage2=Fingers(0.42, 0.35, 1))

    assert edge.circuit().name == SOA_UNIT.name


def test_r1_refusal_names_the_rule():
    cell, field, given, rule = refused(lambda: unit(sources=sources(0.5)))

    assert "R1" in rule and "VDDA" in rule


def array(**changes):
    return dataclasses.replace(SOA_ARRAY, **changes)


ARRAY_REFUSALS = [
    (lambda: array(bits=1), "bits", "1"),
    (lambda: array(bits=9), "bits", "9"),
    (lambda: array(bits=5.0), "bits", "5.0"),
    (lambda: array(bits=True), "bits", "True"),
    (lambda: array(unit="soa_unit"), "unit", "'soa_unit'"),
    (lambda: array(inverter_p=Fingers(1.0, 0.995, 4)), "inverter_p.l", "0.995"),
    (lambda: array(inverter_p=Fingers(0.415, 1.0, 4)), "inverter_p.w", "0.415"),
    (lambda: array(inverter_n=Fingers(0.42, 0.35, 0)), "inverter_n.fingers", "0"),
    (lambda: array(inverter_n=(0.42, 0.35, 4)), "inverter_n", "(0.42, 0.35, 4)"),
    (lambda: array(kit="nokit"), "kit", "'nokit'"),
    (lambda: array(name="soa_unit"), "name", "'soa_unit'"),
    (lambda: array(name="soa_pair"), "name", "'soa_pair'"),
    (lambda: array(name="en0"), "name", "'en0'"),
]


@pytest.mark.parametrize("make, field, value", ARRAY_REFUSALS, ids=[f"{item[1]}={item[2]}" for item in ARRAY_REFUSALS])
def test_bad_array_is_refused(make, field, value):
    cell, named, given, rule = refused(make)

    assert (named, given) == (field, value)
    assert cell == (value.strip("'") if field == "name" else SOA_ARRAY.name)
    assert len(rule) > 10


@pytest.mark.parametrize("bits", [2, 8])
def test_array_at_the_limits_of_bits_is_accepted(bits):
    circuit = array(bits=bits).circuit()

    assert len(instances(circuit, SOA_UNIT.name)) == 2 ** bits


def test_enable_pmos_of_1um_is_accepted():
    assert array(inverter_p=Fingers(0.42, 1.0, 1)).circuit().name == SOA_ARRAY.name


# Break-before-make of the enable gates (review row R26), in ngspice

def enable_deck(corner):
    vdd = {"tt": 1.2, "ss": 1.08, "ff": 1.32}[corner]
    strip = SOA_UNIT.strip
    nets = {"EN": "on", "ENB": "off", "VSS": "0"}
    ports = " ".join(nets.get(port, port.lower()) for port in strip.circuit().ports)
    loads = [f"xload{index} {ports} {strip.name}" for index in range(16)]
    return "\n".join([
        f"enable gates at {corner}", runs.header(corner), ".include cells.spice", f"vdda vdda 0 {vdd}",
        f"vpin pin 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)",
        f"vpgate pgate 0 {vdd / 2}", f"vvbp vbp 0 {vdd / 2}", "vmirror mirror 0 0.5", "vstage1 stage1 0 0.6",
        "vcmiller cmiller 0 0.4", "vvout vout 0 0.4", f"xgates pin on off vdda 0 {SOA_ARRAY.enable_name}", *loads,
        ".control", "tran 20p 100n",
        f"let low = {vdd / 2}", "let both = (v(on) lt low) and (v(off) lt low)",
        "let overlap = 1e12*integ(both)", "let overlap_ps = overlap[length(overlap) - 1]", "print overlap_ps",
        "meas tran on_end find v(on) at=50n", "meas tran off_end find v(off) at=50n",
        "meas tran on_after find v(on) at=99n", "meas tran off_after find v(off) at=99n",
        ".endc", ".end", ""])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_enable_and_its_complement_are_never_low_together(corner, tmp_path):
    cells = SOA_ARRAY.circuit().children()
    netlist = "\n".join(cell.spice() for cell in cells if cell.name in (SOA_ARRAY.enable_name, SOA_UNIT.strip.name))
    (tmp_path / "cells.spice").write_text(netlist)

    values = runs.ngspice(enable_deck(corner), tmp_path)
    vdd = {"tt": 1.2, "ss": 1.08, "ff": 1.32}[corner]

    assert values["overlap_ps"] == 0
    assert values["on_end"] > 0.9 * vdd and values["off_end"] < 0.1 * vdd
    assert values["on_after"] < 0.1 * vdd and values["off_after"] > 0.9 * vdd


# Sizing runs: the loop-gain probe and its figures

def test_probe_returns_the_loop_gain_of_a_known_loop(tmp_path):
    deck = "\n".join([
        "probe check", "g1 vout 0 vg 0 1m", "ro vout 0 100k", "co vout 0 1p", "cin vg 0 0.5p", "rin vg 0 50k",
        "vz vg vout dc 0 ac 0", "iz 0 vout dc 0 ac 0", ".control", "set wr_singlescale",
        "alter vz acmag = 1", "ac dec 5 1k 1g", "wrdata voltage.txt v(vout) v(vg)",
        "alter vz acmag = 0", "alter iz acmag = 1", "ac dec 5 1k 1g", "wrdata current.txt i(vz)",
        ".endc", ".end", ""])
    runs.ngspice(deck, tmp_path)

    frequency, gain = runs.loop_gain(tmp_path)
    exact = 1e-3 / (1 / 100e3 + 1 / 50e3 + 2j * np.pi * frequency * 1.5e-12)

    assert np.max(np.abs(gain / exact - 1)) < 1e-6


def single_pole(gain, pole_hz, frequency):
    return gain / (1 + 1j * frequency / pole_hz)


def test_figures_of_a_single_pole_loop():
    frequency = np.logspace(0, 10, 401)
    gain_db, crossing_mhz, pm_deg = runs.figures(frequency, single_pole(1000, 1e4, frequency))

    assert gain_db == pytest.approx(60)
    assert crossing_mhz == pytest.approx(10, rel=1e-3)
    assert pm_deg == pytest.approx(90.06, abs=0.05)


def test_figures_of_a_loop_that_never_reaches_unity():
    frequency = np.logspace(0, 10, 401)

    assert runs.figures(frequency, np.full(frequency.shape, 0.999 + 0j)) == (pytest.approx(-0.00869, abs=1e-4),
                                                                               None, None)


def test_figures_take_the_first_of_two_crossings():
    frequency = np.logspace(0, 10, 401)
    gain = single_pole(1000, 1e4, frequency) * ((1 + 1j * frequency / 1e8) / (1 + 1j * frequency / 1e10)) ** 2

    dense = np.logspace(6, 8, 200001)
    dense_gain = single_pole(1000, 1e4, dense) * ((1 + 1j * dense / 1e8) / (1 + 1j * dense / 1e10)) ** 2
    first = dense[np.nonzero(np.abs(dense_gain) < 1)[0][0]]

    assert np.abs(gain[frequency > 3e9][0]) > 1
    assert runs.figures(frequency, gain)[1] == pytest.approx(first / 1e6, rel=1e-3)


def test_garbled_probe_data_is_refused(tmp_path):
    (tmp_path / "voltage.txt").write_text("1 0 0 0 0\n2 0 0 0 0\n")
    (tmp_path / "current.txt").write_text("1 0 0\n")

    with pytest.raises(runs.RunError, match="do not match"):
        runs.loop_gain(tmp_path)


def result(corner, units, gain, gbw, pm, supply):
    return {"corner": corner, "vdd": 1.2, "units": units, "gain_db": gain, "gbw_mhz": gbw, "pm_deg": pm,
            "supply_ua": supply}


@pytest.mark.parametrize("reverse", [False, True], ids=["worst_first", "worst_last"])
def test_summary_names_the_worst_of_each_row(reverse):
    results = [result("ss", 8, 55.0, 41.0, 70.0, 400.0), result("ff", 8, 52.0, 60.0, 65.0, 800.0),
               result("ff", 1, 52.0, 50.0, 57.5, 100.0)]
    lines = runs.summary(list(reversed(results)) if reverse else results)

    assert "gbw: 41 at ss, 1.2 V, 8 units" in lines
    assert "phase_margin: 57.5 at ff, 1.2 V, 1 units" in lines
    assert "unit_current: 100 at ff, 1.2 V, 8 units" in lines


def test_summary_names_a_run_without_a_crossing():
    lines = runs.summary([result("ss", 8, 55.0, None, None, 400.0)])

    assert "gbw: no value at ss, 1.2 V, 8 units" in lines


@pytest.mark.parametrize("text, counts", [("1,8,31", [1, 8, 31]), ("1-3,31", [1, 2, 3, 31])])
def test_unit_counts_are_read(text, counts):
    assert runs.units_of(text) == counts


@pytest.mark.parametrize("text", ["", "1-", "a", "3-1"])
def test_garbled_unit_counts_are_refused(text):
    with pytest.raises(runs.RunError, match="units"):
        runs.units_of(text)


def test_merged_netlist_keeps_each_device_and_its_count():
    netlist = SOA_UNIT.circuit().spice()
    merged = runs.merged(netlist)
    counted = collections.Counter()
    for line in merged.splitlines():
        found = re.match(r"X(\S+) .* m=(\d+)$", line)
        if found:
            counted[found.group(1)] += int(found.group(2))

    assert sum(counted.values()) == len(re.findall(r"^X\S+ .*fet_01v8_lvt", netlist, re.MULTILINE))
    assert counted["MSTAGE2"] == SOA_UNIT.stage2.fingers
