"""Tests for the guard-ring check"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "guard_ring.py"
FIRST_GATE = "gate at (0.290, 0.000)-(0.440, 1.000) um"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


guard_ring = load("guard_ring", SCRIPT)
cases = load("guard_ring_cases", ROOT / "tests" / "cases" / "guard_ring_cases.py")


def write(directory, *names):
    return cases.write_cases(directory / f"{names[0]}.gds", *names)


def findings(result):
    return [line for line in result.lines if " gate at " in line or "no MOS device" in line]


def worst_line(result):
    return [line for line in result.lines if line.startswith("worst: ")]


# Closed rings

@pytest.mark.parametrize("name", ["nmos_ptap_ring", "pmos_ntap_ring", "nmos_child_in_ring"])
def test_closed_ring_passes(tmp_path, name):
    result = guard_ring.check([write(tmp_path, name)])

    assert result.passed
    assert result.exit_code == 0
    assert findings(result) == []
    assert result.lines[-1] == "guard_ring: PASS (1 cells, 1 devices)"


# Gaps of one grid step

@pytest.mark.parametrize("name, kind, ring", [
    ("nmos_gap_top", "NMOS", "p-tap"),
    ("nmos_gap_left", "NMOS", "p-tap"),
    ("pmos_gap_top", "PMOS", "n-tap"),
])
def test_ring_with_gap_fails(tmp_path, name, kind, ring):
    path = write(tmp_path, name)

    # Confirm the drawn gap is exactly 5 nm
    layout = db.Layout()
    layout.read(str(path))
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(db.LayerInfo(65, 44))))
    assert tap.space_check(5).is_empty()
    assert not tap.space_check(6).is_empty()

    result = guard_ring.check([path])

    assert result.exit_code == 1
    assert findings(result) == [f"{path}: {name}: {kind} {FIRST_GATE} has no closed {ring} ring"]
    assert result.lines[-1].startswith("guard_ring: FAIL (")


# Unguarded single devices

@pytest.mark.parametrize("name, finding", [
    ("nmos_ntap_ring", f"NMOS {FIRST_GATE} has no closed p-tap ring"),
    ("pmos_ptap_ring", f"PMOS {FIRST_GATE} has no closed n-tap ring"),
    ("nmos_bare", f"NMOS {FIRST_GATE} has no closed p-tap ring"),
    ("pmos_bare", f"PMOS {FIRST_GATE} has no closed n-tap ring"),
    ("nmos_corner_joint", f"NMOS {FIRST_GATE} has no closed p-tap ring"),
    ("nmos_abutting_ring", f"NMOS {FIRST_GATE} has no closed p-tap ring"),
    ("nmos_child_beside_ring", "NMOS gate at (2.000, -0.210)-(3.000, -0.060) um has no closed p-tap ring"),
])
def test_unguarded_device_fails(tmp_path, name, finding):
    path = write(tmp_path, name)
    result = guard_ring.check([path])

    assert result.exit_code == 1
    assert findings(result) == [f"{path}: {name}: {finding}"]
    assert result.lines[-1].startswith("guard_ring: FAIL (")


def test_only_unguarded_device_named(tmp_path):
    path = write(tmp_path, "two_nmos_one_ring")
    result = guard_ring.check([path])

    assert result.exit_code == 1
    assert result.devices == 2
    assert findings(result) == [
        f"{path}: two_nmos_one_ring: NMOS gate at (5.290, 0.000)-(5.440, 1.000) um has no closed p-tap ring"
    ]


# Worst cell across files

@pytest.mark.parametrize("names, worst", [
    (("nmos_ptap_ring", "nmos_bare"), "nmos_bare"),
    (("nmos_bare", "nmos_wide_bare"), "nmos_wide_bare"),
    (("pmos_bare", "nmos_bare"), "nmos_bare"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_cell_ignores_file_order(tmp_path, names, worst, reverse):
    paths = [write(tmp_path, name) for name in names]
    if reverse:
        paths.reverse()
    result = guard_ring.check(paths)

    assert result.exit_code == 1
    assert result.worst.cell == worst
    assert len(worst_line(result)) == 1
    assert worst_line(result)[0].startswith(f"worst: {worst} (")


def test_worst_area_in_square_microns(tmp_path):
    paths = [write(tmp_path, "nmos_bare"), write(tmp_path, "nmos_wide_bare")]
    result = guard_ring.check(paths)

    assert result.worst.unguarded_area == pytest.approx(0.45)
    assert "(0.450000 um^2 unguarded" in worst_line(result)[0]


def test_clean_cells_have_no_worst(tmp_path):
    paths = [write(tmp_path, "nmos_ptap_ring"), write(tmp_path, "pmos_ntap_ring")]
    result = guard_ring.check(paths)

    assert result.exit_code == 0
    assert result.worst is None
    assert result.lines[-1] == "guard_ring: PASS (2 cells, 2 devices)"


# Inputs the check cannot use

def test_missing_file_fails(tmp_path):
    path = tmp_path / "missing.gds"
    result = guard_ring.check([path])

    assert result.exit_code == 2
    assert f"{path}: error: file not found" in result.lines
    assert result.lines[-1].startswith("guard_ring: FAIL (")


def test_missing_file_not_hidden_by_clean_file(tmp_path):
    paths = [write(tmp_path, "nmos_ptap_ring"), tmp_path / "missing.gds"]

    assert guard_ring.check(paths).exit_code == 2


def test_garbled_file_fails(tmp_path):
    path = cases.write_garbled(tmp_path / "garbled.gds")
    result = guard_ring.check([path])

    assert result.exit_code != 0
    assert any(line.startswith(f"{path}: error: not a readable GDS") for line in result.lines)


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path, "nmos_ptap_ring")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result = guard_ring.check([path])

    assert result.exit_code != 0
    assert any(line.startswith(f"{path}: error: not a readable GDS") for line in result.lines)


def test_file_without_cells_fails(tmp_path):
    path = cases.write_no_cell(tmp_path / "no_cell.gds")
    result = guard_ring.check([path])

    assert result.exit_code != 0
    assert f"{path}: error: no top cell" in result.lines


def test_empty_file_list_fails():
    result = guard_ring.check([])

    assert result.exit_code == 2
    assert result.lines[-1].startswith("guard_ring: FAIL (0 cells")


# Cell selection

def test_cell_without_device_fails(tmp_path):
    path = write(tmp_path, "nmos_ptap_ring", "ring_only")
    result = guard_ring.check([path], cell="ring_only")

    assert result.exit_code != 0
    assert findings(result) == [f"{path}: ring_only: no MOS device found"]
    assert guard_ring.main(["--cell", "ring_only", str(path)]) != 0


def test_cell_option_restricts_check(tmp_path):
    path = write(tmp_path, "nmos_ptap_ring", "ring_only")

    assert guard_ring.check([path], cell="nmos_ptap_ring").exit_code == 0
    assert guard_ring.check([path]).exit_code == 1


def test_unknown_cell_fails(tmp_path):
    path = write(tmp_path, "nmos_ptap_ring")
    result = guard_ring.check([path], cell="absent")

    assert result.exit_code == 2
    assert f"{path}: error: cell absent not found" in result.lines


# Command line

def test_command_line_exit_codes(tmp_path):
    clean = write(tmp_path, "nmos_ptap_ring")
    open_ring = write(tmp_path, "nmos_gap_top")
    missing = tmp_path / "missing.gds"

    # Run the script as a user would
    def run(*arguments):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True, timeout=120)

    passed = run(clean)
    failed = run(clean, open_ring)
    broken = run(missing)
    print(passed.stdout, failed.stdout, broken.stdout, sep="\n")

    assert passed.returncode == 0
    assert passed.stdout.splitlines()[-1] == "guard_ring: PASS (1 cells, 1 devices)"
    assert failed.returncode == 1
    assert "worst: nmos_gap_top (" in failed.stdout
    assert failed.stdout.splitlines()[-1].startswith("guard_ring: FAIL (")
    assert broken.returncode != 0
    assert f"{missing}: error: file not found" in broken.stdout
