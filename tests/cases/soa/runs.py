"""SOA unit and array sizing runs"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from tidal_prims.blocks import soa  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SPREADS = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}
SUPPLIES = (1.08, 1.2, 1.32)
LOAD = "1p"
FREQUENCIES = "dec 20 10 10g"

# Bench sense resistor for the 1/R^2 bias current (review row R4)
SENSE = "sky130_fd_pr__res_high_po_1p41 l=20"

# Estimated diffusion of a finger, um: half of a shared contacted diffusion each side
DIFFUSION_UM = 0.2

# The model files of signoff's own run header
HEADER = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {models}/continuous/parameters_fet_{corner}.spice
.include {models}/continuous/parameters_res_{spread}.spice
.include {models}/continuous/parameters_cap_{spread}.spice
.include {models}/continuous/models_global.spice
.include {models}/continuous/models_fet.spice
.include {models}/continuous/models_diodes.spice
.include {models}/continuous/models_resistors.spice
.include {models}/continuous/models_capacitors.spice
.include {models}/corners/{corner}.spice
.include {models}/corners/{corner}/specialized_cells.spice
.include {models}/rescap/res_{rescap}__cap_{rescap}.spice
.include {models}/rescap/res_{rescap}__cap_{rescap}__lin.spice
.temp 27
"""

NUMBER = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"\berror\b|no such command|singular matrix|timestep too small", re.IGNORECASE)


class RunError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Setup:
    """What a run simulates: the array, the bias, and the parasitics added to the schematic."""
    array: soa.SoaArray = soa.SOA_ARRAY
    tail_ua: float = soa.TAIL_UA
    vcm: float = soa.VCM
    junctions: bool = False
    wiring_ff: float = 0.0
    fingers: bool = False


def header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise RunError("PDK_ROOT does not hold sky130A")
    spread, rescap = SPREADS[corner]
    return HEADER.format(models=f"{root}/sky130A/libs.tech/combined", corner=corner, spread=spread, rescap=rescap)


def with_junctions(netlist):
    """Give every MOS finger drain and source areas (um, as the kit scales them), which a schematic leaves at zero."""
    lines = []
    for line in netlist.splitlines():
        found = re.match(r"(X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_01v8_lvt W=(\S+) L=\S+)$", line)
        if found:
            w = float(found.group(2))
            area, perimeter = w * DIFFUSION_UM, w + 2 * DIFFUSION_UM
            line += f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        lines.append(line)
    return "\n".join(lines)


def merged(netlist):
    """Join the fingers of each device into one instance with m, which ngspice reads many times faster.

    The array written one instance a finger takes about 9 minutes to read; merged it takes seconds, with
    the same operating point and loop gain (one point of each was compared).
    """
    lines, counts, block = [], {}, 0
    for line in netlist.splitlines():
        block += line.startswith(".subckt")
        found = re.match(r"X(\S+)_\d+ (\S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_01v8_lvt .*)$", line)
        if not found:
            lines.append(line)
            continue
        key = (*found.groups(), block)
        if key not in counts:
            counts[key] = 0
            lines.append(key)
        counts[key] += 1
    return "\n".join(line if isinstance(line, str) else f"X{line[0]} {line[1]} m={counts[line]}" for line in lines)


def cells(setup):
    netlist = setup.array.circuit().spice()
    if setup.junctions:
        netlist = with_junctions(netlist)
    return netlist if setup.fingers else merged(netlist)


def diode(setup):
    """The bench's VBP diode: a copy of one unit's tail branch, so the tail carries the reference current."""
    sources = setup.array.unit.sources
    count = sources.fingers * sources.ratios[0]
    return [f"xdiode{index} vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w={sources.w} l={sources.l}"
            for index in range(count)]


def common(setup, corner, vdd, units, r_nom):
    """Supplies, VCM, enables for a unit count, the 1/R^2 bias and the array."""
    bits = setup.array.bits
    if not 0 <= units < 2 ** bits:
        raise RunError(f"units = {units}: must lie from 0 to {2 ** bits - 1}")
    enables = " ".join(f"en{bit}" for bit in range(bits))
    lines = [header(corner), ".include cells.spice",
             f"vdda vdda 0 {vdd}", f"vddb vddb 0 {vdd}", f"vcm vcm 0 {setup.vcm}"]
    lines += [f"ven{bit} en{bit} 0 {vdd if units >> bit & 1 else 0}" for bit in range(bits)]
    lines += ["vsense sense 0 1", f"xsense sense 0 0 {SENSE}",
              f"bbias vbp 0 i = {setup.tail_ua * 1e-6:g}*({r_nom:.6g}*abs(i(vsense)))^2"]
    lines += diode(setup)
    lines.append(f"xarray vcm vg vout vbp {enables} vdda 0 {setup.array.name}")
    if setup.wiring_ff:
        lines += [f"cwire_out vout 0 {setup.wiring_ff:g}f", f"cwire_g vg 0 {setup.wiring_ff:g}f"]
    return lines


def loop_deck(setup, corner, vdd, units, r_nom):
    """Unity feedback into 1 pF, broken between VOUT and VG by a double-injection probe."""
    lines = [f"soa array loop gain, {corner}, {vdd} V, {units} units"]
    lines += common(setup, corner, vdd, units, r_nom)
    lines += [f"cl vout 0 {LOAD}", "vz vg vout dc 0 ac 0", "iz 0 vout dc 0 ac 0",
              ".control", "set wr_singlescale", "op",
              "let supply_ua = -1e6*i(vdda)", "let vout_v = v(vout)", "let vbp_v = v(vbp)",
              "print supply_ua vout_v vbp_v",
              "alter vz acmag = 1", f"ac {FREQUENCIES}", "wrdata voltage.txt v(vout) v(vg)",
              "alter vz acmag = 0", "alter iz acmag = 1", f"ac {FREQUENCIES}", "wrdata current.txt i(vz)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def leak_deck(setup, corner, vdd, r_nom, vout):
    """Every unit off, VOUT and VG held, current into VDDA."""
    lines = [f"soa array off current, {corner}, {vdd} V"]
    lines += common(setup, corner, vdd, 0, r_nom)
    lines += [f"vhold vout 0 {vout}", f"vholdg vg 0 {setup.vcm}", ".control", "op",
              "let array_na = -1e9*i(vdda)", "print array_na", ".endc", ".end", ""]
    return "\n".join(lines)


def budget_deck(setup, corner, vdd, r_nom, vout):
    """One off unit and one bit's enable gates with its pin low, each PMOS path from VDDA on its own."""
    array = setup.array
    lines = [f"soa unit off-current paths, {corner}, {vdd} V", header(corner), ".include cells.spice",
             f"vdda vdda 0 {vdd}", f"vddb vddb 0 {vdd}", f"vdde vdde 0 {vdd}", f"vcm vcm 0 {setup.vcm}",
             "ven en 0 0", f"venb enb 0 {vdd}", "vpin pin 0 0",
             "vsense sense 0 1", f"xsense sense 0 0 {SENSE}",
             f"bbias vbp 0 i = {setup.tail_ua * 1e-6:g}*({r_nom:.6g}*abs(i(vsense)))^2"]
    lines += diode(setup)
    lines += [f"xu vcm vg vout vbp en enb vdda 0 {array.unit.name}", f"vhold vout 0 {vout}",
              f"vholdg vg 0 {setup.vcm}", f"xgates pin on off vdde 0 {array.enable_name}",
              ".control", "op", "let unit_na = -1e9*i(vdda)", "let gates_na = -1e9*i(vdde)"]
    names = ["unit_na", "gates_na"]
    for group, devices in off_paths(array.unit).items():
        terms = [f"abs(@m.xu.{device}.msky130_fd_pr__pfet_01v8_lvt[id])" for device in devices]
        lines.append(f"let {group}_na = 1e9*({' + '.join(terms)})")
        names.append(f"{group}_na")
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines)


# Finger 0 of each device that sets the unit's gain and poles, with its finger count
def op_devices(unit):
    sources = unit.sources
    return {
        "pair": ("xpair.xma_0", "p", unit.pair.fingers),
        "load": ("xload.xm1_0", "n", unit.load.fingers),
        "tail": ("xsources.xm0_0", "p", sources.fingers * sources.ratios[0]),
        "source2": ("xsources.xm1_0", "p", sources.fingers * sources.ratios[1]),
        "stage2": ("xmstage2_0", "n", unit.stage2.fingers),
        "miller": ("xstrip.xmiller_p_0", "p", miller_fingers(unit)),
    }


def miller_fingers(unit):
    return next(switch.fingers for switch in unit.strip.switches if switch.name == "MILLER_P")


def op_deck(setup, corner, vdd, r_nom):
    """One unit in unity feedback: each device's small-signal figures, the Miller capacitor and the resistor."""
    unit = setup.array.unit
    lines = [f"soa unit operating point, {corner}, {vdd} V", header(corner), ".include cells.spice",
             f"vdda vdda 0 {vdd}", f"vddb vddb 0 {vdd}", f"vcm vcm 0 {setup.vcm}", f"ven en 0 {vdd}", "venb enb 0 0",
             "vsense sense 0 1", f"xsense sense 0 0 {SENSE}",
             f"bbias vbp 0 i = {setup.tail_ua * 1e-6:g}*({r_nom:.6g}*abs(i(vsense)))^2"]
    lines += diode(setup)
    lines += [f"xu vcm vout vout vbp en enb vdda 0 {unit.name}", f"cl vout 0 {LOAD}",
              "vrz rz 0 1", f"xrz rz 0 0 sky130_fd_pr__{unit.rz_kind} l={unit.rz_l}",
              "vcc cc 0 dc 0 ac 1", f"xcc cc 0 sky130_fd_pr__cap_mim_m3_1 W={unit.cc_w} L={unit.cc_l}",
              ".control", "op",
              "let supply_ua = -1e6*i(vdda)", "let rz_ohm = 1/abs(i(vrz))",
              "print supply_ua rz_ohm v(vout) v(vbp) v(xu.tail) v(xu.stage1) v(xu.mirror)"]
    names = []
    for group, (device, polarity, count) in op_devices(unit).items():
        path = f"@m.xu.{device}.msky130_fd_pr__{polarity}fet_01v8_lvt"
        for figure in ("gm", "gds", "id", "cgg"):
            scale = 1e15 if figure == "cgg" else 1e6
            lines.append(f"let {group}_{figure} = {scale * count:g}*abs({path}[{figure}])")
            names.append(f"{group}_{figure}")
        for figure in ("vdsat", "vth"):
            lines.append(f"let {group}_{figure} = abs({path}[{figure}])")
            names.append(f"{group}_{figure}")
    lines += ["print " + " ".join(names), "ac lin 1 1meg 1meg", "let cc_ff = 1e15*abs(i(vcc))/(2*pi*1e6)",
              "print cc_ff", ".endc", ".end", ""]
    return "\n".join(lines)


def off_paths(unit):
    """PMOS fingers of one unit with VDDA on a terminal, grouped by the path they open while the unit is off."""
    sources = unit.sources
    tail = sources.fingers * sources.ratios[0]
    second = sources.fingers * sources.ratios[1]
    strip = {switch.name: switch.fingers for switch in unit.strip.switches}
    return {
        "tail": [f"xsources.xm0_{index}" for index in range(tail)],
        "stage2_source": [f"xsources.xm1_{index}" for index in range(second)],
        "pull_up": [f"xstrip.xpull_up_{index}" for index in range(strip["PULL_UP"])],
    }


def ngspice(deck, folder):
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    output = done.stdout + done.stderr
    if done.returncode != 0 or ERROR_LINE.search(output):
        raise RunError(f"ngspice failed: {output.strip()[-600:]}")
    return {name.lower(): float(value) for name, value in NUMBER.findall(done.stdout)}


def sense_ohm():
    """The sense resistor at tt, the reference of the 1/R^2 bias."""
    deck = "\n".join(["sense resistor at tt", header("tt"), "vsense sense 0 1", f"xsense sense 0 0 {SENSE}",
                      ".control", "op", "let r_ohm = 1/abs(i(vsense))", "print r_ohm", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        return ngspice(deck, folder)["r_ohm"]


def loop_gain(folder):
    """The loop gain from the two injections (Middlebrook), with its frequencies."""
    voltage = np.loadtxt(Path(folder) / "voltage.txt", ndmin=2)
    current = np.loadtxt(Path(folder) / "current.txt", ndmin=2)
    if voltage.shape[0] != current.shape[0] or voltage.shape[1] != 5 or current.shape[1] != 3:
        raise RunError("the probe's data files do not match")
    frequency = voltage[:, 0]
    vout = voltage[:, 1] + 1j * voltage[:, 2]
    vg = voltage[:, 3] + 1j * voltage[:, 4]
    injected = current[:, 1] + 1j * current[:, 2]
    by_voltage = -vout / vg
    by_current = -(1 + injected) / injected
    return frequency, (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def figures(frequency, gain):
    """DC gain in dB, the first 0 dB crossing in MHz and the phase margin there in degrees.

    Where the gain never reaches 0 dB, the crossing and the margin are None.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    gain_db = 20 * math.log10(magnitude[0])
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or not below.size:
        return gain_db, None, None
    upper = below[0]
    lower = upper - 1
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    crossing = math.exp(math.log(frequency[lower]) + share * math.log(frequency[upper] / frequency[lower]))
    at_crossing = phase[lower] + share * (phase[upper] - phase[lower])
    return gain_db, crossing / 1e6, 180 + at_crossing


def run_loop(task):
    setup, corner, vdd, units, r_nom = task
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "cells.spice").write_text(cells(setup))
        values = ngspice(loop_deck(setup, corner, vdd, units, r_nom), folder)
        gain_db, gbw_mhz, pm_deg = figures(*loop_gain(folder))
    return {"corner": corner, "vdd": vdd, "units": units, "gain_db": gain_db, "gbw_mhz": gbw_mhz, "pm_deg": pm_deg,
            "supply_ua": values["supply_ua"], "vout_v": values["vout_v"], "vbp_v": values["vbp_v"]}


def run_leak(task):
    setup, corner, vdd, r_nom, vout = task
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "cells.spice").write_text(cells(setup))
        values = ngspice(leak_deck(setup, corner, vdd, r_nom, vout), folder)
        (Path(folder) / "cells.spice").write_text(setup.array.circuit().spice())
        values.update(ngspice(budget_deck(setup, corner, vdd, r_nom, vout), folder))
    return {"corner": corner, "vdd": vdd, "vout": vout, **values}


def run_op(task):
    setup, corner, vdd, r_nom = task
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "cells.spice").write_text(setup.array.unit.circuit().spice())
        values = ngspice(op_deck(setup, corner, vdd, r_nom), folder)
    values["gbw_mhz"] = values["pair_gm"] * 1e-6 / (2 * math.pi * values["cc_ff"] * 1e-15) / 1e6
    values["gain1_db"] = 20 * math.log10(values["pair_gm"] / (values["pair_gds"] + values["load_gds"]))
    values["gain2_db"] = 20 * math.log10(values["stage2_gm"] / (values["stage2_gds"] + values["source2_gds"]))
    values["miller_ohm"] = 1e6 / values["miller_gds"]
    values["plateau"] = values["pair_gm"] * 1e-6 * (values["rz_ohm"] + values["miller_ohm"] - 1e6 / values["stage2_gm"])
    return {"corner": corner, "vdd": vdd, **values}


def sweep(function, tasks, jobs):
    """Run tasks in parallel, one single-threaded ngspice each, and report each as it ends."""
    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(function, tasks):
            results.append(result)
            print("  " + "  ".join(f"{key} {shown(value)}" for key, value in result.items()), flush=True)
    return results


def shown(value):
    if value is None:
        return "none"
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def loop_tasks(setup, corners, supplies, counts, r_nom):
    return [(setup, corner, vdd, units, r_nom) for corner in corners for vdd in supplies for units in counts]


def summary(results):
    """The worst of each row over what was run, with where it fell."""
    rows = {
        "dc_gain": ([item for item in results if item["units"] in (1, 8, 31)], "gain_db", min),
        "gbw": ([item for item in results if item["units"] == 8], "gbw_mhz", min),
        "phase_margin": (results, "pm_deg", min),
        "unit_current": ([item for item in results if item["units"] == 8], "unit_ua", max),
    }
    for item in results:
        item["unit_ua"] = item["supply_ua"] / item["units"] if item["units"] else None
    lines = []
    for row, (items, key, pick) in rows.items():
        usable = [item for item in items if item[key] is not None]
        if len(usable) < len(items):
            missing = next(item for item in items if item[key] is None)
            lines.append(f"{row}: no value at {missing['corner']}, {missing['vdd']} V, {missing['units']} units")
            continue
        if not usable:
            continue
        worst = pick(usable, key=lambda item: item[key])
        lines.append(f"{row}: {worst[key]:.4g} at {worst['corner']}, {worst['vdd']} V, {worst['units']} units")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("loop", "leak", "op"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--supplies", default=",".join(str(vdd) for vdd in SUPPLIES))
    parser.add_argument("--units", default="1-31", help="unit counts, as 1,8,31 or 1-31")
    parser.add_argument("--junctions", action="store_true", help="estimate drain and source areas")
    parser.add_argument("--wiring", type=float, default=0.0, help="fF added on VOUT and on VG")
    parser.add_argument("--vout", default=None, help="held VOUT levels of the leak run, V (default VCM)")
    parser.add_argument("--fingers", action="store_true", help="one instance a finger, as the build writes it")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 2))
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    supplies = [float(vdd) for vdd in args.supplies.split(",")]
    setup = Setup(junctions=args.junctions, wiring_ff=args.wiring, fingers=args.fingers)
    print(f"sense resistor at tt", flush=True)
    r_nom = sense_ohm()
    print(f"  {r_nom:.1f} Ohm; tail {setup.tail_ua} uA at tt, VCM {setup.vcm} V, junctions "
          f"{'estimated' if setup.junctions else 'none'}, wiring {setup.wiring_ff:g} fF", flush=True)

    if args.what == "loop":
        counts = units_of(args.units)
        print(f"loop runs: {len(corners) * len(supplies) * len(counts)}", flush=True)
        results = sweep(run_loop, loop_tasks(setup, corners, supplies, counts, r_nom), args.jobs)
        for line in summary(results):
            print(line)
    elif args.what == "op":
        tasks = [(setup, corner, vdd, r_nom) for corner in corners for vdd in supplies]
        print(f"operating points: {len(tasks)}", flush=True)
        sweep(run_op, tasks, args.jobs)
    else:
        levels = [float(level) for level in args.vout.split(",")] if args.vout else [setup.vcm]
        tasks = [(setup, corner, vdd, r_nom, level) for corner in corners for vdd in supplies for level in levels]
        print(f"leak runs: {len(tasks)}", flush=True)
        sweep(run_leak, tasks, args.jobs)


def units_of(text):
    """Unit counts from a list such as 1,8,31 or 1-31."""
    counts = []
    for part in text.split(","):
        found = re.fullmatch(r"(\d+)(?:-(\d+))?", part.strip())
        if not found or (found.group(2) and int(found.group(2)) < int(found.group(1))):
            raise RunError(f"units = {text!r}: must be counts such as 1,8,31 or ranges such as 1-31")
        first = int(found.group(1))
        counts += range(first, int(found.group(2) or first) + 1)
    return counts


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"runs: {error}")
