"""Hand calculations of the SOA unit against the loop bench"""

import math
import sys
from pathlib import Path

import pytest

from tests.test_soa_benches import BENCHES, bias_schematic, figures, post, prepare, run
from tidal_prims.blocks.soa import SOA_ARRAY, SOA_UNIT, SoaUnit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import hand  # noqa: E402

# The unity-gain frequency sits near gm1/(2 pi Cc), moved by the nulling zero and the second pole
GBW_TOLERANCE = 0.3
GAIN_TOLERANCE_DB = 3.0


def gbw_agrees(measured, estimate):
    return abs(measured / estimate - 1) <= GBW_TOLERANCE


def gain_agrees(measured, estimate):
    return abs(measured - estimate) <= GAIN_TOLERANCE_DB


@pytest.fixture(scope="module")
def loop_point(tmp_path_factory):
    """Gain devices' gm and gds of one on unit and the loop's figures, schematic, tt, 1.2 V, 8 units."""
    directory = tmp_path_factory.mktemp("hand")
    netlist = directory / "soa_array.spice"
    netlist.write_text(SOA_ARRAY.circuit().spice())
    lines = "\n".join(hand.op_lines(SOA_ARRAY, 3))
    text = (BENCHES / "loop.sp").read_text().replace(".control\n", f".control\n{lines}\n", 1)
    print("loop on the schematic of soa_array at tt, 1.2 V, 8 units, with the operating point of unit U3_0")
    deck = prepare("loop.sp", "tt", netlist, {"vdd": 1.2, "units": 8}, text=text, bias=bias_schematic(directory))
    point = figures(run(deck, directory))
    return point, figures(post(directory))


# Compare with the loop bench; the first layout missed here while its crossing rode the shelf of review row R34
def test_gbw_is_gm1_over_cc(loop_point):
    point, loop = loop_point
    cc = hand.miller_farads(SOA_UNIT, *hand.mim_constants())
    estimate = hand.gbw_mhz(point, cc)
    print(f"gm1 {1e6 * point['input_gm']:.2f} uS, Cc {1e15 * cc:.1f} fF, gm1/(2 pi Cc) {estimate:.2f} MHz, "
          f"loop {loop['gbw_mhz']:.2f} MHz")
    assert gbw_agrees(loop["gbw_mhz"], estimate)


def test_dc_gain_from_the_gain_devices(loop_point):
    point, loop = loop_point
    estimate = hand.gain_db(point)
    print(", ".join(f"{name} {1e6 * value:.3f} uS" for name, value in point.items()))
    print(f"hand {estimate:.2f} dB, loop {loop['gain_db']:.2f} dB")
    assert gain_agrees(loop["gain_db"], estimate)


# Check the tolerances
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_gbw_tolerance_refuses_a_factor_of_two(factor):
    assert gbw_agrees(40.0, 40.0)
    assert not gbw_agrees(40.0 * factor, 40.0)


@pytest.mark.parametrize("ratio, agrees", [(1 + GBW_TOLERANCE - 1e-6, True), (1 + GBW_TOLERANCE + 1e-6, False),
                                           (1 - GBW_TOLERANCE + 1e-6, True), (1 - GBW_TOLERANCE - 1e-6, False)])
def test_gbw_tolerance_edges(ratio, agrees):
    assert gbw_agrees(40.0 * ratio, 40.0) == agrees


@pytest.mark.parametrize("offset", [20 * math.log10(2), -20 * math.log10(2)])
def test_gain_tolerance_refuses_6_db(offset):
    assert gain_agrees(50.0, 50.0)
    assert not gain_agrees(50.0 + offset, 50.0)


@pytest.mark.parametrize("offset, agrees", [(GAIN_TOLERANCE_DB - 1e-6, True), (GAIN_TOLERANCE_DB + 1e-6, False),
                                            (-GAIN_TOLERANCE_DB + 1e-6, True), (-GAIN_TOLERANCE_DB - 1e-6, False)])
def test_gain_tolerance_edges(offset, agrees):
    assert gain_agrees(50.0 + offset, 50.0) == agrees


# Work out the formulas on made-up values
POINT = {"input_gm": 80e-6, "pair_out_gds": 1e-6, "load_out_gds": 1e-6, "stage2_gm": 1e-3, "stage2_gds": 10e-6,
         "stage2_source_gds": 10e-6}


def test_formulas():
    assert hand.gain_db(POINT) == pytest.approx(20 * math.log10(40 * 50))
    assert hand.gbw_mhz(POINT, 250e-15) == pytest.approx(80e-6 / (2 * math.pi * 250e-15) / 1e6)
    assert hand.miller_farads(SOA_UNIT, 2e-15, 0.15) == pytest.approx(2e-15 * (SOA_UNIT.cc_w + 0.15) *
                                                                      (SOA_UNIT.cc_l + 0.15))


def test_gain_refuses_a_missing_or_negative_figure():
    with pytest.raises(hand.HandError):
        hand.gain_db({name: value for name, value in POINT.items() if name != "stage2_gds"})
    with pytest.raises(hand.HandError):
        hand.gain_db({**POINT, "load_out_gds": -3e-6})
    with pytest.raises(hand.HandError):
        hand.gbw_mhz({}, 250e-15)


# Read the kit
def kit(directory, text):
    path = directory / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return directory


def test_mim_constants_of_a_made_up_kit(tmp_path):
    root = kit(tmp_path, ".param sw_cap_mim_ca = {3e-15+corner_factor*1e-16} + x\n"
                         ".param sw_cap_mim_dw = {1e-07+corner_factor*-2e-08} + y\n")
    area, offset = hand.mim_constants(root=root)
    assert area == pytest.approx(3.1e-15)
    assert offset == pytest.approx(0.08)


def test_mim_constants_of_the_kit():
    area, offset = hand.mim_constants()
    assert 1e-15 < area < 3e-15
    assert 0 < offset < 0.5


@pytest.mark.parametrize("text", [
    "",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n",
    ".param sw_cap_mim_ca = 2e-15\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*junk}\n",
    ".param sw_cap_mim_ca = {2e-9+corner_factor*0.0}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n",
], ids=["empty", "no offset", "plain number", "junk", "out of range"])
def test_mim_constants_refuse_a_garbled_kit(tmp_path, text):
    with pytest.raises(hand.HandError):
        hand.mim_constants(root=kit(tmp_path, text))


def test_mim_constants_refuse_a_missing_kit(tmp_path):
    with pytest.raises(hand.HandError):
        hand.mim_constants(root=tmp_path)


# Find the gain devices
def test_every_role_has_its_fingers():
    found = hand.role_fingers(SOA_UNIT)
    assert len(found["input"]) == len(found["pair_out"]) == SOA_UNIT.pair.fingers
    assert len(found["stage2"]) == SOA_UNIT.stage2.fingers
    assert all(path.startswith("xsources.xm1_") for path in found["stage2_source"])
    assert all(path.startswith("xload.xm1_") for path in found["load_out"])


def test_op_lines_refuse_a_bit_the_array_lacks():
    with pytest.raises(hand.HandError):
        hand.op_lines(SOA_ARRAY, SOA_ARRAY.bits)


def test_op_lines_refuse_a_unit_without_a_second_stage():
    import dataclasses

    from tidal_prims.circuit import Subcircuit

    class Stageless(SoaUnit):
        def circuit(self):
            full = super().circuit()
            return Subcircuit(full.name, full.ports, tuple(item for item in full.devices
                                                           if not item.name.startswith("MSTAGE2")))

    unit = Stageless(**{field.name: getattr(SOA_UNIT, field.name) for field in dataclasses.fields(SOA_UNIT)})
    with pytest.raises(hand.HandError):
        hand.role_fingers(unit)

