"""Tests for the build of the Miller fault's spec entries"""

import os
import shutil
import subprocess
from pathlib import Path

from tests.cases.fault_copy import patched_copy

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "miller_shorted.patch"
SCRIPT = ROOT / "tests" / "faults" / "miller_shorted_build.sh"
CONFIG = 'include = "signoff/integrator1.limits.toml"\n\n[vars]\nmerged = "build/merged/soa_array.spice"\n'


def project(target, config=CONFIG, patched=True):
    """A small tree with the fault's patch, a configuration and a merged netlist."""
    if patched:
        patched_copy(ROOT, PATCH, target)
    else:
        shutil.copytree(ROOT / "tidal_prims", target / "tidal_prims")
    (target / "tests" / "faults").mkdir(parents=True)
    shutil.copy(PATCH, target / "tests" / "faults")
    (target / "signoff").mkdir()
    (target / "signoff" / "integrator1.toml").write_text(config)
    (target / "build" / "merged").mkdir(parents=True)
    (target / "build" / "merged" / "soa_array.spice").write_text("* merged\n")


def run(target):
    # Skip the layout build: PYTHON=true accepts any arguments and exits 0
    return subprocess.run(["bash", str(SCRIPT)], cwd=target, capture_output=True, text=True,
                          env={**os.environ, "PYTHON": "true"})


def test_build_points_the_copy_at_magic_netlist(tmp_path):
    project(tmp_path)
    done = run(tmp_path)

    assert done.returncode == 0, done.stderr
    assert (tmp_path / "signoff" / "integrator1.toml").read_text() == CONFIG.replace(
        'merged = "build/merged/soa_array.spice"', 'merged = ""')
    assert not (tmp_path / "build" / "merged" / "soa_array.spice").exists()


def test_build_refuses_a_configuration_without_merged(tmp_path):
    project(tmp_path, config='include = "signoff/integrator1.limits.toml"\n')
    done = run(tmp_path)

    assert done.returncode != 0
    assert "no merged entry" in done.stderr
    assert (tmp_path / "build" / "merged" / "soa_array.spice").exists()


def test_build_refuses_an_unpatched_tree(tmp_path):
    project(tmp_path, patched=False)
    done = run(tmp_path)

    assert done.returncode != 0
    assert "is not applied here" in done.stderr
    assert (tmp_path / "signoff" / "integrator1.toml").read_text() == CONFIG
