"""Hand model of the SOA unit"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import unit_model  # noqa: E402

# Extracted figures of doc/soa.rst that the fitted model must predict
EXTRACTED_GBW_MHZ = 30.2
EXTRACTED_PM_DEG = 57.0
RATIO_TOLERANCE = 0.03
PM_TOLERANCE_DEG = 2.0


def hand_two_pole(gain, first, second):
    """Unity-gain frequency in Hz and phase margin of gain / ((1 + s/first)(1 + s/second)), poles in rad/s."""
    a, b = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    unity = math.sqrt(square)
    return unity / (2 * math.pi), 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


# Check the solver against closed forms
@pytest.mark.parametrize("gm, capacitance", [(100e-6, 0.5e-12), (300e-6, 2e-12), (30e-6, 0.1e-12)])
def test_single_pole_crosses_at_gm_over_2_pi_c(gm, capacitance):
    unit = unit_model.two_pole(gm, 1.0, 0.0, 1.0, 1e-9, capacitance)
    found, reasons = unit_model.figures(unit, 1, 0.0)
    expected = gm / (2 * math.pi * (capacitance + unit_model.LOAD_F)) / 1e6
    print(f"gm {1e6 * gm:g} uS, C {1e12 * capacitance:g} pF + 1 pF: {found['gbw_mhz']:.4f} MHz against "
          f"{expected:.4f}, margin {found['pm_deg']:.2f} deg")
    assert not reasons
    assert found["gbw_mhz"] == pytest.approx(expected, rel=1e-3)
    assert found["pm_deg"] == pytest.approx(90, abs=0.1)


@pytest.mark.parametrize("second_mhz", [20.0, 40.0, 80.0])
def test_two_poles_match_the_hand_margin(second_mhz):
    gm1, g1, c1 = 50e-6, 0.5e-6, 1e-12
    g2 = 100e-6
    c2 = g2 / (2 * math.pi * second_mhz * 1e6) - unit_model.LOAD_F
    unit = unit_model.two_pole(gm1, g1, c1, 1e-3, g2, c2)
    found, _ = unit_model.figures(unit, 1, 0.0)
    unity, margin = hand_two_pole(gm1 / g1 * 1e-3 / g2, g1 / c1, g2 / (c2 + unit_model.LOAD_F))
    print(f"second pole {second_mhz:g} MHz: {found['gbw_mhz']:.3f} MHz, {found['pm_deg']:.2f} deg against "
          f"{unity / 1e6:.3f} MHz, {margin:.2f} deg by hand")
    assert found["gbw_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert found["gain_db"] == pytest.approx(20 * math.log10(gm1 / g1 * 1e-3 / g2), abs=0.01)


def test_off_units_load_the_output():
    unit = unit_model.two_pole(100e-6, 1.0, 0.0, 1.0, 1e-9, 0.0)
    alone = unit_model.figures(unit, 1, 0.0)[0]["gbw_mhz"]
    loaded = unit_model.figures(unit, 1, 3.2e-12)[0]["gbw_mhz"]
    print(f"one unit alone {alone:.3f} MHz, with 31 of 32 positions of 3.2 pF off {loaded:.3f} MHz")
    assert loaded == pytest.approx(alone / (1 + 3.1), rel=1e-3)


# Check each limit from both sides
@pytest.mark.parametrize("gbw, margin, expected", [
    (39.99, 60.0, False), (40.01, 60.0, True), (60.0, 54.99, False), (60.0, 55.01, True),
    (39.99, 55.01, False), (40.01, 54.99, False), (40.01, 55.01, True), (39.99, 54.99, False),
])
def test_limits(gbw, margin, expected):
    print(f"gbw {gbw} MHz, margin {margin} deg: holds {unit_model.holds(gbw, margin)}")
    assert unit_model.holds(gbw, margin) is expected


@pytest.mark.parametrize("level, expected", [(0.999, True), (1.001, False)])
def test_shelf_limit(level, expected):
    print(f"shelf {level}: holds {unit_model.holds(60.0, 60.0, shelf_level=level)}")
    assert unit_model.holds(60.0, 60.0, shelf_level=level) is expected


def test_shelf_of_a_miller_chain():
    unit = {"gm1": 60e-6, "gm2": 1e-3, "chain": [("r", 1000.0), ("c", 4e-13), ("r", 14000.0)]}
    assert unit_model.shelf(unit) == pytest.approx(60e-6 * (15000 - 1000))


@pytest.mark.parametrize("target, expected", [(39.99, False), (40.01, True)])
def test_modelled_gbw_just_past_the_limit(target, expected):
    capacitance = 0.5e-12
    gm = 2 * math.pi * target * 1e6 * (capacitance + unit_model.LOAD_F)
    found = unit_model.figures(unit_model.two_pole(gm, 1.0, 0.0, 1.0, 1e-9, capacitance), 1, 0.0)[0]
    print(f"aimed at {target} MHz, modelled {found['gbw_mhz']:.4f} MHz")
    assert unit_model.holds(found["gbw_mhz"], found["pm_deg"]) is expected


def second_pole_for(margin_deg, gm1=50e-6, g1=0.5e-6, c1=1e-12, gm2=1e-3, g2=100e-6):
    """Capacitance on the second node that puts the two-pole loop's margin at margin_deg, by bisection."""
    low, high = 1e-15, 1e-9
    for _ in range(200):
        middle = math.sqrt(low * high)
        _, margin = hand_two_pole(gm1 / g1 * gm2 / g2, g1 / c1, g2 / middle)
        low, high = (middle, high) if margin > margin_deg else (low, middle)
    return math.sqrt(low * high) - unit_model.LOAD_F


@pytest.mark.parametrize("target, expected", [(54.99, False), (55.01, True)])
def test_modelled_margin_just_past_the_limit(target, expected):
    unit = unit_model.two_pole(50e-6, 0.5e-6, 1e-12, 1e-3, 100e-6, second_pole_for(target))
    frequency = np.logspace(3, 10, 7001)
    found = unit_model.figures(unit, 1, 0.0, frequency)[0]
    print(f"aimed at {target} deg, modelled {found['pm_deg']:.4f} deg at {found['gbw_mhz']:.2f} MHz")
    assert found["pm_deg"] == pytest.approx(target, abs=0.005)
    assert unit_model.holds(100.0, found["pm_deg"]) is expected


# Pick the worst in either order
@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    results = [("one unit", {"pm_deg": 54.99}), ("31 units", {"pm_deg": 55.01})][::order]
    print(f"order {order}: {unit_model.least_margin(results)}")
    assert unit_model.least_margin(results) == (54.99, "one unit")


@pytest.mark.parametrize("order", [1, -1])
def test_a_missing_margin_is_the_worst(order):
    results = [("no crossing", {"pm_deg": None}), ("crossed", {"pm_deg": 70.0})][::order]
    assert unit_model.least_margin(results) == (unit_model.loop_gain.NO_MARGIN, "no crossing")


def test_least_margin_refuses_nothing_to_judge():
    with pytest.raises(unit_model.ModelError):
        unit_model.least_margin([])


# Fail without a crossing
def test_a_loop_below_0_db_fails():
    unit = unit_model.two_pole(1e-6, 1.0, 0.0, 1.0, 1e-3, 0.0)
    found, reasons = unit_model.figures(unit, 1, 0.0)
    print(f"DC gain {found['gain_db']:.1f} dB: {reasons}")
    assert found["gbw_mhz"] == 0.0
    assert found["pm_deg"] == unit_model.loop_gain.NO_MARGIN
    assert reasons and "no unity-gain frequency" in reasons[0]
    assert not unit_model.holds(found["gbw_mhz"], found["pm_deg"])


def test_a_loop_above_0_db_at_the_top_fails():
    unit = unit_model.two_pole(1.0, 1.0, 0.0, 1.0, 1e-9, 0.0)
    found, reasons = unit_model.figures(unit, 1, 0.0)
    print(f"top of the sweep: {reasons}")
    assert found["pm_deg"] == unit_model.loop_gain.NO_MARGIN
    assert not unit_model.holds(found["gbw_mhz"], found["pm_deg"])


@pytest.mark.parametrize("units", [0, 32, 8.0, "8"])
def test_unit_count_out_of_range_is_refused(units):
    with pytest.raises(unit_model.ModelError):
        unit_model.loop_response(unit_model.two_pole(1e-4, 1.0, 0.0, 1.0, 1e-9, 0.0), units, 0.0)


# Refuse a garbled or missing input
@pytest.fixture(scope="module")
def inputs():
    print(f"reading {unit_model.INPUTS}")
    return unit_model.read_inputs()


def garble(inputs_text, old, new):
    assert old in inputs_text
    return inputs_text.replace(old, new, 1)


@pytest.mark.parametrize("change", [
    ("[kit]", "[kit"),
    ("[fit]", "[fitted]"),
    ("cc_f = ", "cc_f = -"),
    ("rz_ohm = ", "rz_ohm = 'x' # "),
    ("gm2 = ", "gm2 = nan # "),
    ("[corner_factors.ss]", "[corner_factors.ss]\ncc = 0.0 # "),
], ids=["broken table", "no fit", "negative", "text", "nan", "zero factor"])
def test_garbled_inputs_are_refused(tmp_path, change):
    text = garble(unit_model.INPUTS.read_text(), *change)
    path = tmp_path / "inputs.toml"
    path.write_text(text)
    with pytest.raises(unit_model.ModelError) as error:
        unit_model.read_inputs(path)
    print(f"{change[0]!r} -> {change[1]!r}: {error.value}")


def test_a_missing_input_is_refused(tmp_path):
    with pytest.raises(unit_model.ModelError, match="No such file"):
        unit_model.read_inputs(tmp_path / "absent.toml")


def test_the_command_line_fails_plainly_on_a_garbled_input(tmp_path):
    path = tmp_path / "inputs.toml"
    path.write_text("[kit]\ncc_f = 1e-13\n")
    with pytest.raises(SystemExit) as error:
        unit_model.main(["--inputs", str(path), "scan", "--gm2", "1"])
    print(error.value.code)
    assert str(error.value.code).startswith("unit_model: ")


def test_a_garbled_extracted_run_is_refused(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_text(" frequency t t\n1e3 1.0 junk\n")
    with pytest.raises(unit_model.ModelError):
        unit_model.read_run(path)


def test_an_unknown_switch_is_refused(inputs):
    with pytest.raises(unit_model.ModelError):
        unit_model.unit_at(inputs, "tt", 1.2, switch="nowhere")


def test_a_point_without_an_operating_point_is_refused(inputs):
    with pytest.raises(unit_model.ModelError):
        unit_model.unit_at(inputs, "tt", 1.08)


# Predict the extraction from the record. The 8-unit GBW sits on the nulling zero's shelf, where the model reads
# high, so the test holds the error that the scan takes out.
def test_the_record_predicts_the_extracted_gbw_and_margin(inputs):
    off = inputs["load"]["off_f"]
    gbw = unit_model.figures(unit_model.unit_at(inputs, "ss", 1.08), 8, off)[0]["gbw_mhz"]
    margin = unit_model.figures(unit_model.unit_at(inputs, "ff", 1.32), 1, off)[0]["pm_deg"]
    print(f"ss, 1.08 V, 8 units: {gbw:.1f} MHz (extracted {EXTRACTED_GBW_MHZ}); ff, 1.32 V, one unit: "
          f"{margin:.1f} deg (extracted {EXTRACTED_PM_DEG})")
    assert abs(gbw / EXTRACTED_GBW_MHZ / unit_model.GBW_RATIO - 1) <= RATIO_TOLERANCE
    assert abs(margin - EXTRACTED_PM_DEG) <= PM_TOLERANCE_DEG
