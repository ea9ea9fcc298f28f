"""Tests of the Bode plot, the off-current budget and their run helpers"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.test_soa_benches import BENCHES, bias_schematic, prepare, run
from tidal_prims.blocks.soa import SOA_ARRAY, SOA_UNIT, enable_gates

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bode  # noqa: E402
import budget_table  # noqa: E402
import hand  # noqa: E402
import runs  # noqa: E402

spec = importlib.util.spec_from_file_location("budget", BENCHES / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


# Run folders
def run_folder(directory, corner="tt", vdd=1.2, units=None, logs=None):
    directory.mkdir(parents=True, exist_ok=True)
    lines = [f"* run at {corner}, {vdd:g} V, 27 C", ".param MC_MM_SWITCH=0", f".param vdd={vdd:g}"]
    if units is not None:
        lines.append(f".param units={units:.1f}")
    (directory / "run.sp").write_text("\n".join(lines + [".end", ""]))
    for name, text in (logs or {}).items():
        (directory / name).write_text(text)
    return directory


def test_point_reads_the_run_header(tmp_path):
    assert runs.point(run_folder(tmp_path / "a", "ss", 1.08, 8)) == ("ss", 1.08, 8.0)
    assert runs.point(run_folder(tmp_path / "b", "ff", 1.32)) == ("ff", 1.32, None)


@pytest.mark.parametrize("text", ["", ".param vdd=1.2\n", "* run at tt, 1.2 V, 27 C\n.param units=8.0\n",
                                  "* run at tt, 1.2 V, 27 C\n.param vdd=junk\n"],
                         ids=["empty", "no header", "no vdd", "junk vdd"])
def test_point_refuses_a_garbled_deck(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(runs.RunError):
        runs.point(tmp_path)


def test_point_refuses_a_missing_deck(tmp_path):
    with pytest.raises(runs.RunError):
        runs.point(tmp_path)


def test_folders_key_each_run(tmp_path):
    run_folder(tmp_path / "spec" / "loop" / "one", units=1)
    run_folder(tmp_path / "spec" / "loop" / "eight", units=8)
    assert set(runs.folders(tmp_path, "loop")) == {("tt", 1.2, 1.0), ("tt", 1.2, 8.0)}


def test_folders_refuse_none_or_twins(tmp_path):
    with pytest.raises(runs.RunError):
        runs.folders(tmp_path, "loop")
    run_folder(tmp_path / "spec" / "loop" / "one", units=1)
    run_folder(tmp_path / "spec" / "loop" / "again", units=1)
    with pytest.raises(runs.RunError):
        runs.folders(tmp_path, "loop")


def test_figures_come_from_both_logs(tmp_path):
    folder = run_folder(tmp_path, logs={"run.log": "unit_na = 1.25e+01\nother = 3\n", "post.log": "tail_na = 2\n"})
    assert runs.figures(folder, ("unit_na", "tail_na")) == {"unit_na": 12.5, "tail_na": 2.0}


@pytest.mark.parametrize("logs", [
    {"run.log": "unit_na = 1\n"},
    {"run.log": "unit_na = 1\ntail_na = 2\n", "post.log": "tail_na = 2\n"},
    {"run.log": "unit_na = 1\ntail_na = nan\n"},
    {"run.log": "unit_na = 1\ntail_na = junk\n"},
    {},
], ids=["missing", "twice", "nan", "junk", "no logs"])
def test_figures_refuse_a_missing_or_garbled_log(tmp_path, logs):
    folder = run_folder(tmp_path, logs=logs)
    with pytest.raises(runs.RunError):
        runs.figures(folder, ("unit_na", "tail_na"))


def fake_signoff(monkeypatch, code, printed, log="unit_na = 1\n"):
    def fake(command, **options):
        out = Path(command[command.index("--out") + 1])
        run_folder(out / "spec" / "budget" / "ff_vdd_1.32", "ff", 1.32, logs={"run.log": log})
        return subprocess.CompletedProcess(command, code, printed, "")
    monkeypatch.setattr(runs.subprocess, "run", fake)


@pytest.mark.parametrize("code", [0, 1])
def test_simulate_takes_a_missed_row(tmp_path, monkeypatch, code):
    fake_signoff(monkeypatch, code, "budget ff vdd=1.32: unit_na=1, pass_na=0.3\nrow x, missed: 2\n")
    assert set(runs.simulate("budget", tmp_path, "ff", {"vdd": [1.32]})) == {("ff", 1.32, None)}


@pytest.mark.parametrize("code, printed, log", [
    (2, "budget ff vdd=1.32: unit_na=1\n", "unit_na = 1\n"),
    (1, "budget ff vdd=1.32: ngspice stopped: singular matrix; see run.log\n", "unit_na = 1\n"),
    (1, "row x, missed: 2\n", "unit_na = 1\n"),
    (0, "budget ff vdd=1.32: unit_na=1\n", "Error: no such vector\nunit_na = 1\n"),
], ids=["exit 2", "failed run", "no run", "error in the log"])
def test_simulate_refuses_a_failed_run(tmp_path, monkeypatch, code, printed, log):
    fake_signoff(monkeypatch, code, printed, log)
    with pytest.raises(runs.RunError):
        runs.simulate("budget", tmp_path, "ff", {"vdd": [1.32]})


# Least phase margin of a signoff run
def values_csv(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},deg,layout" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("first, second", [(("tt units=8.0 vdd=1.2", 60.1), ("ss units=1.0 vdd=1.32", 50.2)),
                                           (("ss units=1.0 vdd=1.32", 50.2), ("tt units=8.0 vdd=1.2", 60.1))])
def test_least_margin_in_either_order(tmp_path, first, second):
    path = values_csv(tmp_path / "values.csv", [("phase_margin", *first), ("dc_gain", "ff units=1.0 vdd=1.08", 40),
                                                ("phase_margin", *second)])
    assert bode.least_margin(path) == ("ss", 1.32)


@pytest.mark.parametrize("rows", [
    [],
    [("dc_gain", "tt units=8.0 vdd=1.2", 49)],
    [("phase_margin", "tt units=8.0 vdd=1.2", "junk")],
    [("phase_margin", "tt units=8.0", 60)],
    [("phase_margin", "", 60)],
    [("phase_margin", "tt units=8.0 vdd=1.2", "nan")],
], ids=["empty", "no margin row", "junk value", "no vdd", "no place", "nan"])
def test_least_margin_refuses_a_garbled_file(tmp_path, rows):
    with pytest.raises(runs.RunError):
        bode.least_margin(values_csv(tmp_path / "values.csv", rows))


def test_least_margin_refuses_a_missing_file(tmp_path):
    with pytest.raises(runs.RunError):
        bode.least_margin(tmp_path / "values.csv")


def test_bode_stops_on_a_missing_values_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        bode.main(["--values", str(tmp_path / "values.csv"), "--out", str(tmp_path / "runs"),
                   "--figure", str(tmp_path / "bode.png")])
    assert "bode:" in str(stop.value.code)
    assert not (tmp_path / "bode.png").exists()


# Sweeps and the figure
FREQUENCY = np.logspace(3, 9, 49)


def loop_data(directory, units):
    gain = 300 / ((1 + 1j * FREQUENCY / 1.5e5) * (1 + 1j * FREQUENCY / (units * 2e7)))
    lines = [" frequency         t                 t"]
    lines += [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(FREQUENCY, gain)]
    (directory / "loop_gain.txt").write_text("\n".join(lines) + "\n")


def fake_simulate(tmp_path, units=bode.UNITS, garble=None):
    def simulate(bench, out, corner, at, **options):
        found = {}
        for count in units:
            folder = run_folder(tmp_path / f"{corner}_{count}", corner, at["vdd"][0], count)
            loop_data(folder, count)
            if count == garble:
                (folder / "loop_gain.txt").write_text("junk\n")
            found[(corner, at["vdd"][0], float(count))] = folder
        return found
    return simulate


def test_sweep_and_draw(tmp_path, monkeypatch):
    monkeypatch.setattr(bode, "simulate", fake_simulate(tmp_path))
    sweeps = {bode.TYPICAL: bode.sweep(tmp_path, "tt", 1.2, 1), ("ss", 1.32): bode.sweep(tmp_path, "ss", 1.32, 1)}
    rows = bode.draw(sweeps, tmp_path / "doc" / "bode.png")

    assert (tmp_path / "doc" / "bode.png").stat().st_size > 10000
    assert [(corner, units) for corner, _, units, _ in rows] == [("tt", 1), ("tt", 8), ("tt", 31), ("ss", 1),
                                                                  ("ss", 8), ("ss", 31)]
    margins = [result["pm_deg"] for _, _, _, result in rows[:3]]
    assert margins == sorted(margins)


def test_sweep_refuses_a_missing_unit_count(tmp_path, monkeypatch):
    monkeypatch.setattr(bode, "simulate", fake_simulate(tmp_path, units=(1, 8)))
    with pytest.raises(runs.RunError):
        bode.sweep(tmp_path, "tt", 1.2, 1)


def test_sweep_refuses_a_garbled_loop_gain(tmp_path, monkeypatch):
    monkeypatch.setattr(bode, "simulate", fake_simulate(tmp_path, garble=8))
    with pytest.raises(runs.RunError):
        bode.sweep(tmp_path, "tt", 1.2, 1)


# Off-current budget from a raw file
def raw_file(path, values, flags="real", points=1, count=None):
    names = list(values)
    lines = ["Title: made up", "Date: none", "Plotname: Operating Point", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[names[0]]}"] + [f"\t{values[name]}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def device(path, kind, value):
    return {f"i(@m.{path}.msky130_fd_pr__{kind}_01v8_lvt[id])": value}


def made_up():
    """Two bits: three units and the dummy in the array, and one unit apart."""
    values = {"v(vdda)": 1.32, "i(vunit)": 10e-9, "i(vpass)": 0.3e-9, "i(vdummy)": 12e-9, "i(varray)": 45.5e-9}
    values.update(device("xunit.xsources.xm0_0", "pfet", 1e-9))
    values.update(device("xunit.xsources.xm0_1", "pfet", 1e-9))
    values.update(device("xunit.xsources.xm1_0", "pfet", 7e-9))
    values.update(device("xunit.xstrip.xpull_up_0", "pfet", 0.2e-9))
    values.update(device("xunit.xstrip.xpull_up_1", "pfet", 0.15e-9))
    values.update(device("xunit.xpair.xma_0", "pfet", 5e-9))
    for bit in range(2):
        values.update(device(f"xarray.xenable{bit}.xminv_p_0", "pfet", 1e-9))
        values.update(device(f"xarray.xenable{bit}.xmon_pa_0", "pfet", 0.5e-9))
        values.update(device(f"xarray.xenable{bit}.xminv_n_0", "nfet", 4e-9))
    for unit in ("xu0_0", "xu1_0", "xu1_1", "xudummy"):
        values.update(device(f"xarray.{unit}.xsources.xm0_0", "pfet", 1e-9))
    return values


def test_paths_of_a_made_up_raw(tmp_path):
    result = budget.paths(budget.read(raw_file(tmp_path / "budget.raw", made_up())))
    assert result["tail"] == pytest.approx(2e-9)
    assert result["stage2"] == pytest.approx(7e-9)
    assert result["pass"] == pytest.approx(0.3e-9)
    assert result["pullup"] == pytest.approx(0.05e-9)
    assert result["rest"] == pytest.approx(10e-9 - 2e-9 - 7e-9 - 0.35e-9)
    assert result["gates"] == pytest.approx(3e-9)
    assert (result["bits"], result["units"]) == (2, 3)
    assert result["budget"] == pytest.approx(3 * 10e-9 + 12e-9 + 3e-9)

    printed = budget.figures(result)
    assert printed["tail_na"] == pytest.approx(2)
    assert printed["budget_ua"] == pytest.approx(0.045)
    assert "unit_na" not in printed and "array_ua" not in printed


def garbled(values):
    bad = dict(values)
    bad["i(vunit)"] = "junk"
    return bad


@pytest.mark.parametrize("write", [
    lambda path: path.write_text(""),
    lambda path: path.write_text("Title: x\nVariables:\n\t0\tv(a)\tvoltage\n"),
    lambda path: raw_file(path, made_up(), count=3),
    lambda path: raw_file(path, made_up(), flags="complex"),
    lambda path: raw_file(path, made_up(), points=2),
    lambda path: raw_file(path, garbled(made_up())),
    lambda path: raw_file(path, {**made_up(), "i(vdummy)": "nan"}),
], ids=["empty", "no values", "count", "complex", "two points", "junk", "nan"])
def test_read_refuses_a_garbled_raw(tmp_path, write):
    path = tmp_path / "budget.raw"
    write(path)
    with pytest.raises(budget.BudgetError):
        budget.read(path)


def test_read_refuses_a_missing_raw(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read(tmp_path / "budget.raw")


@pytest.mark.parametrize("drop", ["i(vpass)", "xsources.xm0_", "xpull_up_", "xenable", "xarray.xu1_1."],
                         ids=["ammeter", "tail", "pull-up", "gates", "a unit"])
def test_paths_refuse_a_raw_without_a_part(tmp_path, drop):
    values = {name: value for name, value in made_up().items() if drop not in name}
    with pytest.raises(budget.BudgetError):
        budget.paths(budget.read(raw_file(tmp_path / "budget.raw", values)))


def post_budget(directory):
    return subprocess.run([sys.executable, str(BENCHES / "budget.py")], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(directory)}, timeout=60)


def test_post_prints_the_paths(tmp_path):
    raw_file(tmp_path / "budget.raw", made_up())
    done = post_budget(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    assert set(printed) == {"tail_na", "stage2_na", "pullup_na", "rest_na", "gates_na", "units", "budget_ua"}


def test_post_fails_without_its_raw(tmp_path):
    done = post_budget(tmp_path)
    assert done.returncode != 0
    assert "budget:" in done.stderr


# The budget's groups against the unit's circuit
def unit_paths(test):
    """Paths of the off unit's fingers in the deck, as budget.py sees them, whose nets pass a test."""
    return {"xunit." + path.rsplit(".m", 1)[0] for path, item, nets in hand.fingers(SOA_UNIT.circuit())
            if test(item, nets)}


def matched(pattern):
    return {"xunit." + path.rsplit(".m", 1)[0] for path, _, _ in hand.fingers(SOA_UNIT.circuit())
            if pattern.fullmatch("xunit." + path.rsplit(".m", 1)[0])}


def test_groups_are_the_devices_they_name():
    pmos = lambda item: item.kind.startswith("pfet")  # noqa: E731
    tail = unit_paths(lambda item, nets: pmos(item) and nets[2] == "VDDA" and nets[0] == "TAIL")
    stage2 = unit_paths(lambda item, nets: pmos(item) and nets[2] == "VDDA" and nets[0] == "VOUT")
    pull_up = unit_paths(lambda item, nets: pmos(item) and nets[2] == "VDDA" and nets[0:2] == ("PGATE", "EN"))
    assert tail and stage2 and pull_up
    assert matched(budget.TAIL) == tail
    assert matched(budget.STAGE2_SOURCE) == stage2
    assert matched(budget.PULL_UP) == pull_up


def test_every_enable_pmos_takes_its_source_from_vdda():
    gates = enable_gates("gates", SOA_ARRAY.inverter_n, SOA_ARRAY.inverter_p)
    pmos = [item for item in gates.devices if item.kind.startswith("pfet")]
    assert pmos and all(item.source == "VDDA" for item in pmos)


def test_deck_ties_the_dummy_as_the_array_does():
    line = next(line for line in (BENCHES / "budget.sp").read_text().splitlines() if line.startswith("xdummy "))
    nets = line.split()[1:-1]
    dummy = next(item for item in SOA_ARRAY.circuit().devices if item.name == "UDUMMY")
    named = {"0": "VSS", "vdda_dummy": "VDDA"}
    assert [named.get(net, net) for net in nets] == list(dummy.connections)


def test_deck_shares_the_bias_of_the_leak_bench():
    def bias(name):
        text = (BENCHES / name).read_text()
        return text[text.index("* Bias every unit"):text.index("\n", text.index("xbias "))]
    assert bias("budget.sp") == bias("leak.sp")


# The table
BUDGET = {"tail_na": 1.8, "stage2_na": 9.1, "pass_na": 0.31, "pullup_na": 0.006, "rest_na": 0.14, "unit_na": 11.356,
          "dummy_na": 12.7, "gates_na": 10.7, "units": 31, "budget_ua": 0.375436, "array_ua": 0.3754}


def test_table_says_how_far_apart(tmp_path):
    text = budget_table.table(BUDGET, {"array_ua": 0.37}, "ff", 1.32, "make budget")
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by make budget")
    composed = 31 * 11.356 + 12.7 + 10.7
    assert f"     - {composed:.4g}" in lines
    assert f"     - {composed - 370:+.3g} ({100 * (composed - 370) / 370:+.2g} %)" in lines
    assert "     - 370" in lines


@pytest.mark.parametrize("change", [{"units": 30.5}, {"units": 0}, {"units": 30}, {"budget_ua": 0.5}],
                         ids=["fraction", "none", "not binary", "inconsistent"])
def test_table_refuses_garbled_figures(change):
    with pytest.raises(runs.RunError):
        budget_table.table({**BUDGET, **change}, {"array_ua": 0.37}, "ff", 1.32, "make budget")


def test_table_stops_without_runs(tmp_path):
    with pytest.raises(SystemExit) as stop:
        budget_table.main(["--reuse", "--out", str(tmp_path), "--table", str(tmp_path / "budget.rst")])
    assert "budget_table:" in str(stop.value.code)
    assert not (tmp_path / "budget.rst").exists()


def test_table_from_runs_left_under_out(tmp_path):
    logs = "\n".join(f"{name} = {value}" for name, value in BUDGET.items())
    run_folder(tmp_path / "budget" / "spec" / "budget" / "ff_vdd_1.32", "ff", 1.32, logs={"run.log": logs})
    run_folder(tmp_path / "leak" / "spec" / "leak" / "ff_vdd_1.32", "ff", 1.32, logs={"run.log": "array_ua = 0.37"})
    budget_table.main(["--reuse", "--out", str(tmp_path), "--table", str(tmp_path / "budget.rst")])
    assert (tmp_path / "budget.rst").read_text().startswith(".. Generated by")


# The deck on the schematic
def test_budget_closes_on_the_schematic_array(tmp_path):
    netlist = tmp_path / "soa_array.spice"
    netlist.write_text(SOA_ARRAY.circuit().spice())
    print("budget deck on the schematic at ff, 1.32 V")
    run(prepare("budget.sp", "ff", netlist, {"vdd": 1.32}, bias=bias_schematic(tmp_path)), tmp_path)
    result = budget.paths(budget.read(tmp_path / budget.DATA))
    print(", ".join(f"{name} {value:.4g}" for name, value in result.items()))

    assert result["units"] == 2 ** SOA_ARRAY.bits - 1
    assert result["budget"] == pytest.approx(result["array"], rel=0.01)
    assert min(result["tail"], result["stage2"], result["pass"], result["gates"]) > 0
