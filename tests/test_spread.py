"""Tests of the GBW spread script"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("spread", ROOT / "scripts" / "spread.py")
spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spread)

HEADER = "row,where,value,unit,netlist"
CORNERS = ("tt", "ss", "ff")
SUPPLIES = (1.08, 1.2, 1.32)


def values(tmp_path, gbw, extra=(), header=HEADER):
    """A values.csv with one gbw value per corner and supply, in the order given, and other rows between."""
    lines = [header, "dc_gain,tt units=1.0 vdd=1.2,55.1,dB,layout"]
    for (corner, vdd), mhz in gbw.items():
        lines.append(f"gbw,{corner} units=8.0 vdd={vdd},{mhz},MHz,layout")
        lines.append(f"phase_margin,{corner} units=8.0 vdd={vdd},100.2,deg,layout")
    lines += list(extra)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def nine(least=30.0, largest=50.0):
    points = {(corner, vdd): 40.0 for corner in CORNERS for vdd in SUPPLIES}
    points["ss", 1.08] = least
    points["ff", 1.32] = largest
    return points


def test_spread_of_a_run(tmp_path, capsys):
    print("spread of nine points")
    assert spread.main([str(values(tmp_path, nine()))]) == 0
    out = capsys.readouterr().out
    assert "gbw_spread = 1.667" in out
    assert "largest 50 MHz at ff 1.32 V" in out and "least 30 MHz at ss 1.08 V" in out


@pytest.mark.parametrize("largest, code", [(59.99, 0), (60.0, 0), (60.01, 1)], ids=["under", "at", "just over"])
def test_limit_of_two(tmp_path, largest, code):
    print(f"spread {largest / 30:.5f}")
    assert spread.main([str(values(tmp_path, nine(30.0, largest)))]) == code


@pytest.mark.parametrize("swap", [False, True], ids=["largest last", "largest first"])
def test_picks_largest_and_least_in_either_order(tmp_path, swap):
    points = nine(31.0, 52.0)
    order = sorted(points, key=lambda key: points[key], reverse=swap)
    ratio, largest, least = spread.spread(spread.read(values(tmp_path, {key: points[key] for key in order})))
    assert ratio == pytest.approx(52.0 / 31.0)
    assert (largest, least) == (("ff", 1.32), ("ss", 1.08))


def test_missing_file_fails(tmp_path):
    assert spread.main([str(tmp_path / "none.csv")]) == 2


@pytest.mark.parametrize("change", [
    lambda points: points.pop(("tt", 1.2)),
    lambda points: points.update({("sf", 1.2): 40.0}),
], ids=["a point missing", "a fourth corner"])
def test_wrong_set_of_points_fails(tmp_path, change):
    points = nine()
    change(points)
    assert spread.main([str(values(tmp_path, points))]) == 2


@pytest.mark.parametrize("extra", [
    "gbw,tt units=8.0 vdd=1.2,41.0,MHz,layout",
    "gbw,tt units=8.0 vdd=1.2 vout_level=0.15,41.0,MHz,layout",
    "gbw,tt units=1.0 vdd=1.2,41.0,MHz,layout",
    "gbw,tt units=8.0 vdd=1.2,fast,MHz,layout",
    "gbw,tt units=8.0 vdd=1.2,41.0,kHz,layout",
    "gbw,tt units=8.0 vdd=1.2,41.0,MHz",
    "gbw,units=8.0 vdd=1.2,41.0,MHz,layout",
    "gbw,tt units=8.0 vdd=1.2,0,MHz,layout",
], ids=["twice", "other parameter", "other units", "not a number", "other unit", "short line", "no corner",
        "zero"])
def test_garbled_values_fail(tmp_path, extra):
    points = nine()
    if extra.startswith("gbw,tt units=8.0 vdd=1.2,") and "vout_level" not in extra:
        points.pop(("tt", 1.2))
        if extra == "gbw,tt units=8.0 vdd=1.2,41.0,MHz,layout":
            points["tt", 1.2] = 40.0
    assert spread.main([str(values(tmp_path, points, [extra]))]) == 2


def test_wrong_header_fails(tmp_path):
    assert spread.main([str(values(tmp_path, nine(), header="row,where,value"))]) == 2


def test_mixed_netlists_fail(tmp_path):
    path = values(tmp_path, nine())
    path.write_text(path.read_text().replace("gbw,tt units=8.0 vdd=1.2,40.0,MHz,layout",
                                             "gbw,tt units=8.0 vdd=1.2,40.0,MHz,schematic"))
    assert spread.main([str(path)]) == 2
