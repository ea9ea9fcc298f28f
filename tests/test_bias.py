"""Tests of the bias generator's circuit, its start-up and its law"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tests.test_soa_benches import figures, prepare, run
from tidal_prims.blocks.bias import BIAS_GEN, BiasGen
from tidal_prims.blocks.soa import Fingers
from tidal_prims.tech import DesignError

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "no_startup.patch"
sys.path.insert(0, str(ROOT / "scripts"))

import bias_hand  # noqa: E402

# How close the law comes to the schematic's core current; the mirror's and MP2's output conductance are left out
HAND_TOLERANCE = 0.2


def agrees(measured, estimate):
    return abs(measured / estimate - 1) <= HAND_TOLERANCE


def schematic(directory, package=None):
    """The generator's schematic, written by this tree's package or by a copy of it."""
    path = directory / "bias_gen.spice"
    if package is None:
        path.write_text(BIAS_GEN.circuit().spice())
        return path
    done = subprocess.run([sys.executable, "-c", "from tidal_prims.blocks.bias import BIAS_GEN; "
                           "print(BIAS_GEN.circuit().spice())"], cwd=package, capture_output=True, text=True,
                          env={"PYTHONPATH": str(package), "PATH": "/usr/bin:/bin"}, timeout=120)
    assert done.returncode == 0, done.stderr
    path.write_text(done.stdout)
    return path


def bias(directory, netlist, corner, **parameters):
    print(f"bias bench on {netlist.name} at {corner}, {parameters}")
    return figures(run(prepare("bias.sp", corner, netlist, parameters), directory))


# Circuit
def test_ports_and_devices():
    circuit = BIAS_GEN.circuit()
    assert circuit.ports == ("VBP", "VCM", "VDDB", "VSS")
    names = {item.name for item in circuit.devices}
    assert {"MP1", "MP2", "MD", "MC", "MS1A", "MS1C", "MS2", "MS3", "RCORE", "MIRROR"} <= names
    assert BIAS_GEN.output_ratio == 16


@pytest.mark.parametrize("change, field", [
    ({"k": 1}, "k"),
    ({"start_n": Fingers(0.42, 1.0, 0)}, "start_n.fingers"),
    ({"tail": Fingers(0.3, 1.0, 32)}, "tail.w"),
], ids=["k of one", "no start-up fingers", "narrow tail"])
def test_refuses_a_bad_description(change, field):
    fields = {name: getattr(BIAS_GEN, name) for name in BIAS_GEN.__dataclass_fields__}
    with pytest.raises(DesignError, match=field):
        BiasGen(**{**fields, **change})


# The law
def test_law_meets_weak_inversion():
    ohm, k = 20e3, 4
    current = bias_hand.law(ohm, 1.0, k)
    assert current == pytest.approx(bias_hand.UT * math.log(k) / ohm, rel=1e-3)


def test_law_meets_strong_inversion():
    ohm, k, ispec = 20e3, 4, 1e-9
    current = bias_hand.law(ohm, ispec, k)
    expected = (2 * bias_hand.UT * (1 - 1 / math.sqrt(k))) ** 2 / (ohm ** 2 * ispec)
    assert current == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("ohm, ispec, k", [(0, 1e-6, 4), (20e3, -1e-6, 4), (20e3, 1e-6, 1)])
def test_law_refuses_bad_inputs(ohm, ispec, k):
    with pytest.raises(bias_hand.HandError):
        bias_hand.law(ohm, ispec, k)


@pytest.mark.parametrize("factor, expected", [(1.0, True), (2.0, False), (0.5, False), (1.19, True), (1.21, False)])
def test_comparison_refuses_a_factor_of_two(factor, expected):
    assert agrees(4e-6 * factor, 4e-6) is expected


def test_core_current_agrees_with_the_law(tmp_path):
    hand, ohm, ispec = bias_hand.core_current(BIAS_GEN, "tt")
    measured = bias(tmp_path, schematic(tmp_path), "tt", vdd=1.2, ramp="100n")
    # The supply feeds the core's two branches, the output stack and the bench's tail
    core = 1e-6 * (measured["supply_ua"] - measured["bias_ua"]) / (2 + BIAS_GEN.output_ratio)
    print(f"R {ohm:.0f} ohm, Ispec {1e6 * ispec:.3f} uA: law {1e6 * hand:.3f} uA, schematic {1e6 * core:.3f} uA")
    assert agrees(core, hand)


# Start-up
@pytest.mark.parametrize("corner, vdd, ramp, held", [("ss", 1.08, "100n", 0), ("ff", 1.08, "100n", 0),
                                                     ("ss", 1.08, "100n", 1)],
                         ids=["ss ramp", "ff ramp", "ss held"])
def test_schematic_starts(tmp_path, corner, vdd, ramp, held):
    measured = bias(tmp_path, schematic(tmp_path), corner, vdd=vdd, ramp=ramp, held=held)
    assert measured["start_ok"] == 1
    assert measured["end_ua"] == pytest.approx(measured["bias_ua"], rel=0.02)


# Start-up: the most it may draw once the loop runs
START_UP_MOST_UA = 1.0


@pytest.fixture(scope="module")
def unstarted(tmp_path_factory):
    """The schematic of a copy of the package with the deliberate test bug that removes the start-up branch."""
    folder = tmp_path_factory.mktemp("no_startup")
    copy = folder / "copy"
    shutil.copytree(ROOT / "tidal_prims", copy / "tidal_prims", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = schematic(folder, copy)
    assert "XMS2_0" not in netlist.read_text() and "XMP1_0" in netlist.read_text()
    return netlist


def test_without_its_start_up_branch_the_generator_stays_off(tmp_path, unstarted):
    measured = bias(tmp_path, unstarted, "ss", vdd=1.08, ramp="100n", held=1)
    assert measured["start_ok"] == 0
    assert measured["end_ua"] < 0.01 * measured["bias_ua"]


@pytest.mark.parametrize("corner, vdd", [("ff", 1.32), ("ss", 1.08)])
def test_start_up_draws_almost_nothing(tmp_path, unstarted, corner, vdd):
    (tmp_path / "with").mkdir()
    (tmp_path / "without").mkdir()
    with_branch = bias(tmp_path / "with", schematic(tmp_path / "with"), corner, vdd=vdd, ramp="100n")
    without = bias(tmp_path / "without", unstarted, corner, vdd=vdd, ramp="100n")
    drawn = with_branch["supply_ua"] - without["supply_ua"]
    print(f"start-up branch draws {drawn:.3f} uA of {with_branch['supply_ua']:.2f} uA at {corner}, {vdd} V")
    assert without["bias_ua"] == pytest.approx(with_branch["bias_ua"], rel=0.01)
    assert 0 <= drawn <= START_UP_MOST_UA


# The extraction against the schematic, at a corner other than the law's
SECOND_TOLERANCE = 0.02


def test_extraction_agrees_with_the_schematic(tmp_path):
    if not (ROOT / "build" / "gds" / "bias_gen.gds").is_file():
        pytest.fail("build/gds/bias_gen.gds is missing: run make build first")
    print("bias bench on the extraction at ss, 1.08 V (signoff sim)")
    done = subprocess.run(["signoff", "sim", "signoff/integrator1.toml", "bias", "--corner", "ss", "--at", "vdd=1.08",
                           "--at", "ramp=100n", "--out", str(tmp_path / "sim")], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-500:] + done.stderr[-500:]
    log = (tmp_path / "sim" / "spec" / "bias" / "ss_ramp_100n_vdd_1.08" / "run.log").read_text()
    extracted = figures("\n".join(line for line in log.splitlines() if line.startswith(("bias_ua", "supply_ua"))))
    (tmp_path / "schematic").mkdir()
    drawn = bias(tmp_path / "schematic", schematic(tmp_path / "schematic"), "ss", vdd=1.08, ramp="100n")
    print(f"extracted {extracted}, schematic bias_ua {drawn['bias_ua']:.4f}, supply_ua {drawn['supply_ua']:.3f}")
    for name in ("bias_ua", "supply_ua"):
        assert abs(extracted[name] / drawn[name] - 1) <= SECOND_TOLERANCE, name


@pytest.mark.parametrize("factor, expected", [(1.0, True), (1.019, True), (1.021, False), (2.0, False), (0.5, False)])
def test_second_comparison_refuses_a_factor_of_two(factor, expected):
    assert (abs(factor - 1) <= SECOND_TOLERANCE) is expected
