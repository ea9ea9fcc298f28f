"""Bode plots of the SOA array's loop gain"""

import argparse
import csv
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from runs import RunError, simulate  # noqa: E402

spec = importlib.util.spec_from_file_location("loop_gain", ROOT / "benches" / "loop_gain.py")
loop_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_gain)

UNITS = (1, 8, 31)

# The bench's VOUT level in use, at VCM
VCM = 0.4
TYPICAL = ("tt", 1.2)
COLOURS = {1: "tab:blue", 8: "tab:orange", 31: "tab:green"}


def least_margin(path):
    """Corner and supply of the least phase_margin in a signoff run's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    except csv.Error as error:
        raise RunError(f"{path}: {error}") from None

    found = []
    for number, row in enumerate(rows, start=2):
        if row.get("row") != "phase_margin":
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise RunError(f"{path}: line {number}: phase_margin value {row.get('value')!r} is not a number") from None
        words = (row.get("where") or "").split()
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            vdd = float(settings["vdd"])
        except (KeyError, ValueError):
            raise RunError(f"{path}: line {number}: {row.get('where')!r} names no corner and vdd") from None
        if not math.isfinite(value) or not words:
            raise RunError(f"{path}: line {number}: phase_margin {row.get('value')!r} at {row.get('where')!r}")
        found.append((value, words[0], vdd))
    if not found:
        raise RunError(f"{path}: no phase_margin row")
    value, corner, vdd = min(found, key=lambda item: item[0])
    print(f"least phase margin {value:.2f} deg at {corner}, {vdd:g} V, from {path}")
    return corner, vdd



def sweep(out, corner, vdd, jobs):
    """Frequency and loop gain at 1, 8 and 31 units at one corner and supply."""
    # Hold VOUT at VCM, so that the own swing row adds no runs of its own
    at = {"units": UNITS, "vdd": [vdd], "vout_level": [VCM]}
    runs = simulate("loop", Path(out) / f"{corner}_{vdd:g}", corner, at, jobs=jobs)
    curves = {}
    for units in UNITS:
        folder = runs.get((corner, vdd, float(units)))
        if folder is None:
            raise RunError(f"no loop run at {corner}, {vdd:g} V, {units} units under {out}")
        try:
            curves[units] = loop_gain.read(folder / loop_gain.DATA)
        except loop_gain.LoopError as error:
            raise RunError(str(error)) from None
    return curves


def draw(sweeps, path):
    """Magnitude and phase of T, solid at tt and 1.2 V, dashed elsewhere, each crossing marked."""
    figure = Figure(figsize=(8, 7), dpi=100)
    FigureCanvasAgg(figure)
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    rows = []

    for (corner, vdd), curves in sweeps.items():
        style = "-" if (corner, vdd) == TYPICAL else "--"
        for units, (frequency, gain) in curves.items():
            level = 20 * np.log10(np.abs(gain))
            angle = np.degrees(np.unwrap(np.angle(gain)))
            result, _ = loop_gain.figures(frequency, gain)
            found = loop_gain.crossings(frequency, gain)
            label = f"{units} unit{'s' * (units > 1)}, {corner} {vdd:g} V"
            if found:
                label += f": {result['gbw_mhz']:.1f} MHz, {result['pm_deg']:.1f} deg"
            colour = COLOURS[units]
            magnitude.semilogx(frequency, level, style, color=colour, label=label)
            phase.semilogx(frequency, angle, style, color=colour)

            # Mark the crossing
            for crossing, at in found:
                magnitude.plot(crossing, 0, "o", color=colour, markersize=5)
                phase.plot(crossing, at, "o", color=colour, markersize=5)
            rows.append((corner, vdd, units, result))

    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=8, loc="lower left")
    magnitude.set_title("SOA array loop gain in unity feedback into 1 pF")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", help="a signoff run's spec/values.csv; adds its least phase margin's point")
    parser.add_argument("--out", default="build/signoff/bode", help="folder for the signoff sim runs")
    parser.add_argument("--figure", default="doc/soa/bode.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        points = [TYPICAL]
        if args.values:
            worst = least_margin(args.values)
            if worst != TYPICAL:
                points.append(worst)
        sweeps = {(corner, vdd): sweep(args.out, corner, vdd, args.jobs) for corner, vdd in points}
    except RunError as error:
        sys.exit(f"bode: {error}")

    rows = draw(sweeps, args.figure)
    for corner, vdd, units, result in rows:
        print(f"{corner} {vdd:g} V, {units:2d} unit{'s' * (units > 1)}: gain {result['gain_db']:.2f} dB, "
              f"crossing {result['gbw_mhz']:.2f} MHz, margin {result['pm_deg']:.2f} deg")
    print(f"wrote {args.figure}")


if __name__ == "__main__":
    main()
