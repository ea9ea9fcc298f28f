"""Tests of the SOA array's loop, leak and op benches"""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tidal_prims.tech import DesignError, spice_header

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STANDINS = ROOT / "tests" / "cases" / "standins"
POST = BENCHES / "loop_gain.py"

spec = importlib.util.spec_from_file_location("loop_gain", POST)
loop_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_gain)


# The bench's load on VOUT
LOAD = 1e-12

# How close a figure must come to the stand-in's formula. A factor of 2 lies far outside each.
TOLERANCE = {"gain_db": 0.05, "gbw_mhz": 0.01, "pm_deg": 0.5}

# ngspice returns 0 after a failed line in .control, so its messages count too
ERROR_LINE = re.compile(r"\berror\b|no such command", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    pass


def header(corner):
    """The kit's model files in the order of signoff's own run header."""
    try:
        return spice_header(corner) + "\n.options klu"
    except DesignError as error:
        raise BenchError(str(error)) from None


# Prepare and run decks
def prepare(bench, corner="tt", cell="soa_array", parameters=None, text=None, bias=STANDINS / "bias_gen.sp"):
    """A deck as signoff writes it: title, models, the cells, the bench, then the row's parameters.

    A bench that instantiates the bias generator gets bias, the stand-in unless a netlist is given.
    """
    lines = (text if text is not None else (BENCHES / bench).read_text()).splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{bench}: no .end line")
    body = lines[1:ends[-1]]
    if isinstance(cell, str):
        cell = STANDINS / f"{cell}.sp"
    included = [f".include {cell}"] if cell else []
    if any(line.split()[-1:] == ["bias_gen"] for line in lines if line.lower().startswith("x")):
        included.append(f".include {bias}")
    values = {"vdd": 1.2, **(parameters or {})}
    added = [".param " + " ".join(f"{name}={value}" for name, value in values.items())]
    return "\n".join([lines[0], header(corner), *included, *body, *added, ".end", ""])


def bias_schematic(directory):
    """The bias generator's schematic, for a bench on the real array."""
    from tidal_prims.blocks.bias import BIAS_GEN

    path = directory / "bias_gen.spice"
    path.write_text(BIAS_GEN.circuit().spice())
    return path


def run(deck, directory):
    (directory / "run.sp").write_text(deck)
    (directory / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                          "set ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"ngspice exit {done.returncode}: {output.strip()[-300:]}")
    errors = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"ngspice error: {errors[0].strip()}")
    return done.stdout


def post(directory):
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "SIGNOFF_DIR": str(directory)})
    if done.returncode != 0:
        raise BenchError(f"loop_gain.py exit {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def figures(output):
    found = {}
    for name, value in FIGURE.findall(output):
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    return found


def loop(directory, corner="tt", cell="soa_array", **parameters):
    print(f"loop on {cell} at {corner}, {parameters}")
    run(prepare("loop.sp", corner, cell, parameters), directory)
    output = post(directory)
    return figures(output), output


def one(directory, bench, corner="tt", cell="soa_array", **parameters):
    print(f"{bench} on {cell} at {corner}, {parameters}")
    return figures(run(prepare(bench, corner, cell, parameters), directory))


# Work out the stand-in's answers
def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip(), re.IGNORECASE)
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def constants(cell):
    text = (STANDINS / f"{cell}.sp").read_text()
    return {name: value(number) for name, number in re.findall(r"^\.param (\w+) = (\S+)$", text, re.MULTILINE)}


def two_pole(cell, units):
    """DC gain in dB, unity-gain frequency in MHz and phase margin of the stand-in in unity feedback into LOAD."""
    c = constants(cell)
    gain = c["g1"] * c["r1"] * c["g2"] * c["r2"]
    first = 1 / (2 * math.pi * c["r1"] * c["c1"])
    second = units / (2 * math.pi * c["r2"] * LOAD)

    # |T|^2 = 1 is a quadratic in the square of the frequency
    a, b = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return {"gain_db": 20 * math.log10(gain), "gbw_mhz": unity / 1e6, "pm_deg": margin}


def agrees(name, measured, expected):
    if name == "gbw_mhz":
        return abs(measured / expected - 1) <= TOLERANCE[name]
    return abs(measured - expected) <= TOLERANCE[name]


def section(text, first, last):
    return text[text.index(first):text.index(last)]


# Compare the loop bench with the two-pole formulas
@pytest.mark.parametrize("corner, vdd, units", [
    ("tt", 1.2, 8),
    ("ss", 1.08, 1),
    ("ff", 1.32, 31),
    ("tt", 1.2, 5),
    ("tt", 1.2, 18),
])
def test_loop_matches_the_two_pole_formulas(tmp_path, corner, vdd, units):
    measured, _ = loop(tmp_path, corner, vdd=vdd, units=units)
    expected = two_pole("soa_array", units)
    for name in TOLERANCE:
        assert agrees(name, measured[name], expected[name]), (name, measured[name], expected[name])


@pytest.mark.parametrize("name", list(TOLERANCE))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_comparison_refuses_a_factor_of_two(name, factor):
    expected = two_pole("soa_array", 8)[name]
    assert agrees(name, expected, expected)
    assert not agrees(name, expected * factor, expected)


def test_loop_sees_twice_the_second_stage(tmp_path):
    standin = (STANDINS / "soa_array.sp").read_text().replace(".param g2 = 3m", ".param g2 = 6m")
    (tmp_path / "doubled.sp").write_text(standin)
    run(prepare("loop.sp", cell=tmp_path / "doubled.sp", parameters={"units": 8}), tmp_path)
    measured = figures(post(tmp_path))
    expected = two_pole("soa_array", 8)
    for name in TOLERANCE:
        assert not agrees(name, measured[name], expected[name]), name


def test_loop_without_a_crossing_prints_a_failing_margin(tmp_path):
    measured, output = loop(tmp_path, cell="soa_array_no_crossing", units=8)
    c = constants("soa_array_no_crossing")

    assert measured["gain_db"] == pytest.approx(20 * math.log10(c["g1"] * c["r1"] * c["g2"] * c["r2"]), abs=0.05)
    assert measured["gain_db"] < 0
    assert measured["pm_deg"] == loop_gain.NO_MARGIN
    assert measured["gbw_mhz"] == 0
    assert "stays below 0 dB" in output


# Break the decks
@pytest.mark.parametrize("bench", ["loop.sp", "leak.sp", "op.sp"])
@pytest.mark.parametrize("marker, line", [
    (".control", "this line is junk"),
    (".endc", "junk_command"),
    (".endc", "let broken = 1/0"),
])
def test_garbled_deck_fails(tmp_path, bench, marker, line):
    text = (BENCHES / bench).read_text().replace(f"\n{marker}\n", f"\n{line}\n{marker}\n", 1)
    with pytest.raises(BenchError):
        run(prepare(bench, parameters={"units": 8}, text=text), tmp_path)
        if bench == "loop.sp":
            post(tmp_path)


@pytest.mark.parametrize("bench", ["loop.sp", "leak.sp", "op.sp"])
def test_missing_cell_fails(tmp_path, bench):
    with pytest.raises(BenchError):
        run(prepare(bench, cell=None, parameters={"units": 8}), tmp_path)
        if bench == "loop.sp":
            post(tmp_path)


def test_loop_without_its_data_fails(tmp_path):
    with pytest.raises(BenchError):
        post(tmp_path)


# Decode the unit count
def test_enables_follow_the_bits_of_units(tmp_path):
    text = (BENCHES / "loop.sp").read_text()
    enables = section(text, "* Decode units", "* Load the array")
    for units in range(1, 32):
        deck = "\n".join(["enables", enables, ".control", "op", *[f"let level{bit} = v(en{bit})" for bit in range(5)],
                          "print level0 level1 level2 level3 level4",
                          ".endc", f".param vdd=1.2 units={units}.0", ".end", ""])
        levels = figures(run(deck, tmp_path))
        bits = [round(levels[f"level{bit}"] / 1.2, 9) for bit in range(5)]
        assert bits == [(units >> bit) & 1 for bit in range(5)], units


# Check the bias of every bench
def test_benches_share_one_bias():
    sections = []
    for bench in ("loop.sp", "leak.sp", "op.sp", "budget.sp"):
        text = (BENCHES / bench).read_text()
        sections.append(text[text.index("* Bias every unit"):text.index("\n", text.index("xbias "))])
        assert "bbias" not in text and "isense" not in text, bench
    assert "xbias vbp vcm vddb 0 bias_gen" in sections[0]
    assert len(set(sections)) == 1


# Read the leak and op benches
@pytest.mark.parametrize("corner, vdd", [("tt", 1.2), ("ff", 1.32), ("ss", 1.08)])
def test_leak_reads_the_array_alone(tmp_path, corner, vdd):
    measured = one(tmp_path, "leak.sp", corner, vdd=vdd)
    assert measured["array_ua"] == pytest.approx(1e6 * constants("soa_array")["i_off"], rel=1e-6)


@pytest.mark.parametrize("corner, vdd", [("tt", 1.2), ("ss", 1.08)])
def test_op_divides_eight_units(tmp_path, corner, vdd):
    c = constants("soa_array")
    measured = one(tmp_path, "op.sp", corner, vdd=vdd)

    assert measured["unit_ua"] == pytest.approx(1e6 * (8 * c["i_unit"] + c["i_off"]) / 8, rel=1e-6)
    assert measured["vout_v"] == pytest.approx(0.4, abs=1e-3)


# Feed the post script made-up sweeps
FREQUENCY = np.logspace(3, 9, 49)


def single_pole(gain, pole, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / pole) * (1 + s / second))


def write(directory, frequency, gain, header=" frequency         t                 t"):
    lines = [header] + [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
    path = directory / loop_gain.DATA
    path.write_text("\n".join(lines) + "\n")
    return path


def shaped(levels, phases):
    """A made-up loop gain through control points of level (dB) and phase (degrees) in log frequency."""
    position = np.log10(FREQUENCY)
    level = np.interp(position, [3, 7.6, 7.9, 8.1, 8.4, 9], levels)
    phase = np.interp(position, [3, 7.5, 7.95, 8.05, 8.5, 9], phases)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def test_post_reads_a_plain_sweep(tmp_path):
    result, reasons = loop_gain.figures(*loop_gain.read(write(tmp_path, FREQUENCY,
                                                              single_pole(1000, 5e4, 5e8))))
    assert result["gain_db"] == pytest.approx(60, abs=0.01)
    assert result["gbw_mhz"] == pytest.approx(49.6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(180 - 90 - math.degrees(math.atan(49.6e6 / 5e8)), abs=0.5)
    assert reasons == []


@pytest.mark.parametrize("first, second", [(-130, -100), (-100, -130)])
def test_post_takes_the_least_margin_of_several_crossings(first, second):
    # |T| falls through 0 dB, rises again and falls once more, with 50 and 80 degrees of margin in either order
    gain = shaped([60, 2, -3, 3, -10, -30], [0, first, first, second, second, second])
    found = loop_gain.crossings(FREQUENCY, gain)
    assert [round(180 + phase, 6) for _, phase in found] == [180 + first, 180 + second]

    result, reasons = loop_gain.figures(FREQUENCY, gain)
    assert result["pm_deg"] == pytest.approx(50)
    assert result["gbw_mhz"] == pytest.approx(found[0][0] / 1e6)
    assert 10 ** 7.6 < found[0][0] < 10 ** 7.9 < 10 ** 8.1 < found[1][0] < 10 ** 8.4
    assert any("2 times" in reason for reason in reasons)


@pytest.mark.parametrize("top_db, fails", [(0.01, True), (-0.01, False)])
def test_post_needs_the_gain_below_0_db_at_the_top(tmp_path, top_db, fails):
    # A flat tail puts the sweep's last point just above or just below 0 dB
    gain = single_pole(1000, 5e4, 1e12)
    level = 20 * np.log10(np.abs(gain))
    tail = level < top_db
    gain = np.where(tail, gain / np.abs(gain) * 10 ** (top_db / 20), gain)
    result, reasons = loop_gain.figures(FREQUENCY, gain)

    if fails:
        assert result["pm_deg"] == loop_gain.NO_MARGIN
        assert result["gbw_mhz"] == pytest.approx(FREQUENCY[-1] / 1e6)
    else:
        assert result["pm_deg"] > 0
        assert result["gbw_mhz"] < FREQUENCY[-1] / 1e6


def test_post_fails_a_gain_that_rises_back_over_0_db():
    gain = shaped([60, 2, -3, 3, 2, 1], [0, -100, -100, -100, -100, -100])
    found = loop_gain.crossings(FREQUENCY, gain)
    result, reasons = loop_gain.figures(FREQUENCY, gain)

    assert len(found) == 1
    assert result["pm_deg"] == loop_gain.NO_MARGIN
    assert result["gbw_mhz"] == pytest.approx(found[0][0] / 1e6)
    assert any("top of the sweep" in reason for reason in reasons)


@pytest.mark.parametrize("start_deg, fails", [(89.0, False), (91.0, True), (-89.0, False), (-91.0, True), (180, True)])
def test_post_refuses_positive_feedback(start_deg, fails):
    gain = single_pole(1000, 5e4, 5e8)
    gain = gain * np.exp(1j * (math.radians(start_deg) - np.angle(gain[0])))
    result, _ = loop_gain.figures(FREQUENCY, gain)
    assert (result["pm_deg"] == loop_gain.NO_MARGIN) == fails


@pytest.mark.parametrize("gain_db, crosses", [(0.01, True), (-0.01, False)])
def test_post_just_past_0_db_at_the_bottom(gain_db, crosses):
    gain = single_pole(10 ** (gain_db / 20), 1e6, 1e12)
    result, _ = loop_gain.figures(FREQUENCY, gain)

    assert result["gain_db"] == pytest.approx(gain_db, abs=1e-3)
    assert (result["pm_deg"] != loop_gain.NO_MARGIN) == crosses
    assert (result["gbw_mhz"] > 0) == crosses


@pytest.mark.parametrize("change", [
    lambda lines: lines[:1],
    lambda lines: [" frequency t"] + lines[1:],
    lambda lines: lines[:3] + [" 1.0e+05 junk 2.0"] + lines[4:],
    lambda lines: lines[:3] + [" 1.0e+05 1.0"] + lines[4:],
    lambda lines: lines[:3] + [" 1.0e+05 nan 0.0"] + lines[4:],
    lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
    lambda lines: [],
], ids=["no rows", "header", "junk", "short row", "nan", "falling frequency", "empty"])
def test_post_refuses_a_garbled_sweep(tmp_path, change):
    path = write(tmp_path, FREQUENCY, single_pole(1000, 5e4, 5e8))
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read(path)
    with pytest.raises(BenchError):
        post(tmp_path)


def test_post_prints_each_figure_once(tmp_path):
    write(tmp_path, FREQUENCY, single_pole(1000, 5e4, 5e8))
    printed = figures(post(tmp_path))
    assert set(printed) == {"gain_db", "gbw_mhz", "pm_deg"}


# Check the schematic against a hand calculation
# With the nulling resistor's zero and the second pole near the crossing, the loop's unity-gain
# frequency may stand some way from gm1/Cc, but not by a factor of 2.
HAND_TOLERANCE = 0.15


def hand_lines(array, bit):
    """Control lines that sum gm1 of the on units' pair (side A, at VG) and their Miller capacitance."""
    units = [item.name.lower() for item in array.placement if item.bit == bit]
    pair = [f"@m.xdut.x{unit}.xpair.xma_{finger}.msky130_fd_pr__pfet_01v8_lvt[gm]"
            for unit in units for finger in range(array.unit.pair.fingers)]
    miller = [f"@c.xdut.x{unit}.xcc.c1[capacitance]" for unit in units]
    lines = ["op", "let gm1 = 0", *[f"let gm1 = gm1 + {item}" for item in pair],
             "let cc = 0", *[f"let cc = cc + {item}" for item in miller],
             "let hand_mhz = gm1/(2*pi*cc)/1e6", "print hand_mhz"]
    return lines


# The first layout missed here while its nulling zero lay below the crossing with 8 units (review row R34)
def test_gbw_agrees_with_gm1_over_cc(tmp_path):
    from tidal_prims.blocks.soa import SOA_ARRAY

    netlist = tmp_path / "soa_array.spice"
    netlist.write_text(SOA_ARRAY.circuit().spice())
    text = (BENCHES / "loop.sp").read_text().replace(".control\n", ".control\n" + "\n".join(hand_lines(SOA_ARRAY, 3)) +
                                                    "\n", 1)
    print("loop on the schematic of soa_array at tt, 1.2 V, 8 units")
    output = run(prepare("loop.sp", "tt", netlist, {"vdd": 1.2, "units": 8}, text=text, bias=bias_schematic(tmp_path)),
                 tmp_path)
    hand = figures(output)["hand_mhz"]
    measured = figures(post(tmp_path))["gbw_mhz"]
    print(f"gm1/(2 pi Cc) {hand:.2f} MHz, loop {measured:.2f} MHz")

    assert abs(measured / hand - 1) <= HAND_TOLERANCE


# Read the offload bench
def test_offload_reads_each_node_with_the_other_held(tmp_path):
    measured = one(tmp_path, "offload.sp", "tt", cell="soa_array_caps")
    print(f"offload on fixed capacitors: {measured}")
    assert measured["vout_pf"] == pytest.approx(2.3, rel=1e-6)
    assert measured["vg_pf"] == pytest.approx(0.8, rel=1e-6)


def test_offload_without_the_array_fails(tmp_path):
    with pytest.raises(BenchError):
        run(prepare("offload.sp", cell=None), tmp_path)
