"""Tests of the split of the off units' load"""

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loads" / "array.spice"

spec = importlib.util.spec_from_file_location("loads", ROOT / "scripts" / "loads.py")
loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loads)

KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"

# How close the hand calculation of the devices on VOUT must come to the measured share
HAND_TOLERANCE = 0.15


def agrees(measured, hand):
    return abs(measured / hand - 1) <= HAND_TOLERANCE


def values(tmp_path, vout="5.0", vg="2.0"):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    f"offload_vout,tt vdd=1.2,{vout},pF,layout\noffload_vg,tt vdd=1.2,{vg},pF,layout\n"
                    "offload_vout,ss vdd=1.2,9.0,pF,layout\n")
    return path


# Reading
def test_wiring_of_each_node_by_net():
    caps, fingers = loads.read(CASE)
    print(f"{len(caps)} capacitors, {len(fingers)} fingers")
    assert loads.wiring(caps, "VOUT") == pytest.approx({"VSS": 1e-12, "VDDA": 0.5e-12, "net_1": 0.2e-12,
                                                         "VG": 0.05e-12})
    assert loads.wiring(caps, "VG") == pytest.approx({"VCM": 0.3e-12, "net_2": 0.1e-12, "VOUT": 0.05e-12})
    assert len(fingers) == 2 and fingers[1][5]["ps"] == pytest.approx(2618.92) and fingers[1][5]["m"] == 2


def test_split_puts_floating_nets_apart():
    caps, _ = loads.read(CASE)
    parts = loads.split(2.0e-12, loads.wiring(caps, "VOUT"))
    assert parts == pytest.approx({"devices": 0.25e-12, "held": 1.55e-12, "floating": 0.2e-12})


def test_wiring_above_the_measured_total_fails():
    caps, _ = loads.read(CASE)
    with pytest.raises(loads.LoadError):
        loads.split(1.7e-12, loads.wiring(caps, "VOUT"))


@pytest.mark.parametrize("line", ["Cw9 VOUT VSS lots", "Cw9 VOUT 1p", "X9 VOUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1"],
                         ids=["value", "one net", "no junctions"])
def test_garbled_netlist_fails(tmp_path, line):
    path = tmp_path / "array.spice"
    path.write_text(CASE.read_text().replace(".ends", f"{line}\n.ends"))
    with pytest.raises(loads.LoadError):
        loads.read(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(loads.LoadError):
        loads.read(tmp_path / "none.spice")


def test_offload_figures_at_tt_only(tmp_path):
    assert loads.offload(values(tmp_path)) == pytest.approx({"VOUT": 5e-12, "VG": 2e-12})


def test_offload_without_its_rows_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffload_vout,tt vdd=1.2,5.0,pF,layout\n")
    with pytest.raises(loads.LoadError):
        loads.offload(path)


# The kit's parameters and the junction law
def test_card_reads_the_kit():
    n, p = loads.card(KIT, "n"), loads.card(KIT, "p")
    print(f"nfet {n}\npfet {p}")
    assert n["cjs"] == pytest.approx(1.21e-3, rel=1e-3) and n["cgdo"] == pytest.approx(2.392894381e-10, rel=1e-6)
    assert p["cjs"] == pytest.approx(7.682e-4 * 0.0007408 / 7.3802e-4, rel=1e-6)


def test_card_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(loads.LoadError):
        loads.card(tmp_path / "nokit", "n")


def test_junction_at_zero_bias_is_the_card_sum():
    card = {"cjs": 1e-3, "cjsws": 1e-10, "cjswgs": 2e-10, "mjs": 0.5, "mjsws": 0.3, "mjswgs": 0.8, "pbs": 0.7,
            "pbsws": 0.7, "pbswgs": 0.8, "cgdo": 0}
    assert loads.junction(card, 2.0, 6.0, 1.0, 0.0) == pytest.approx(2e-12 * 1e-3 + 5e-6 * 1e-10 + 1e-6 * 2e-10)
    assert loads.junction(card, 2.0, 6.0, 1.0, 0.7) == pytest.approx(2e-15 / 2 ** 0.5 + 5e-16 / 2 ** 0.3
                                                                     + 2e-16 / 1.875 ** 0.8)


@pytest.mark.parametrize("factor, expected", [(1.0, True), (1.14, True), (1.16, False), (2.0, False), (0.5, False)])
def test_comparison_refuses_a_factor_of_two(factor, expected):
    assert agrees(1e-12 * factor, 1e-12) is expected


# The extracted array against the hand calculation
def test_devices_on_vout_agree_with_the_hand_calculation(tmp_path):
    netlist = ROOT / "build" / "extracted" / "soa_array.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make merged first")
    print("offload bench on the extraction at tt, 1.2 V (signoff sim)")
    done = subprocess.run(["signoff", "sim", "signoff/integrator1.toml", "offload", "--corner", "tt", "--out",
                           str(tmp_path / "sim")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert (tmp_path / "sim" / "spec" / "values.csv").is_file(), done.stdout[-500:] + done.stderr[-500:]
    caps, fingers = loads.read(netlist)
    total = loads.offload(tmp_path / "sim" / "spec" / "values.csv")["VOUT"]
    measured = loads.split(total, loads.wiring(caps, "VOUT"))["devices"]
    cards = {polarity: loads.card(KIT, polarity) for polarity in ("n", "p")}
    hand = loads.devices_by_hand(fingers, "VOUT", 0.4, 1.2, cards) + \
        loads.branches_by_hand(loads.capacitors(netlist), caps, fingers, "VOUT", 1.2, cards, *loads.hand_mim(KIT))
    print(f"devices on VOUT: measured less wiring {1e12 * measured:.3f} pF, by hand {1e12 * hand:.3f} pF")
    assert agrees(measured, hand)


# Miller branches of the off units
def test_branch_is_the_series_of_its_capacitor_and_shunt():
    mims = [("VOUT", "CM", 10.0, 10.0)]
    caps = [("CM", "VSS", 40e-15), ("CM", "VOUT", 10e-15)]
    found = loads.branches_by_hand(mims, caps, [], "VOUT", 1.2, {}, 2e-15, 0.0)
    main = 200e-15 + 10e-15
    assert found == pytest.approx(main * 40e-15 / (main + 40e-15) - 10e-15)


def test_branch_with_the_plates_swapped_gives_the_same_load():
    caps = [("CM", "VSS", 40e-15)]
    one = loads.branches_by_hand([("VOUT", "CM", 10.0, 10.0)], caps, [], "VOUT", 1.2, {}, 2e-15, 0.0)
    other = loads.branches_by_hand([("CM", "VOUT", 10.0, 10.0)], caps, [], "VOUT", 1.2, {}, 2e-15, 0.0)
    assert one == pytest.approx(other) and one > 0


def test_branch_off_the_node_adds_nothing():
    assert loads.branches_by_hand([("A", "B", 10.0, 10.0)], [("B", "VSS", 1e-14)], [], "VOUT", 1.2, {}, 2e-15,
                                  0.0) == 0.0


def test_capacitor_without_its_sides_is_refused(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("X1 VOUT CM sky130_fd_pr__cap_mim_m3_1 l=10\n")
    with pytest.raises(loads.LoadError, match="not a MIM capacitor"):
        loads.capacitors(path)


def test_missing_netlist_of_capacitors_is_refused(tmp_path):
    with pytest.raises(loads.LoadError):
        loads.capacitors(tmp_path / "none.spice")


def test_netlist_without_capacitors_is_refused(tmp_path):
    path = tmp_path / "none.spice"
    path.write_text("X1 VOUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 ad=1 as=1 pd=4 ps=4\n")
    with pytest.raises(loads.LoadError, match="no cap_mim_m3_1"):
        loads.capacitors(path)
