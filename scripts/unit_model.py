"""Hand model of the SOA unit in unity feedback"""

import argparse
import concurrent.futures
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import loop_gain  # noqa: E402

INPUTS = ROOT / "scripts" / "unit_model.toml"
SIZING = ROOT / "sizing" / "integrator1.toml"
MERGED = ROOT / "build" / "merged" / "soa_array.spice"

# The loop bench's load, the array's unit positions (the dummy included) and the sweep
LOAD_F = 1e-12
POSITIONS = 32
UNITS = 31
FREQUENCY = np.logspace(3, 10, 561)

# Limits of the gbw and phase_margin rows
GBW_MHZ = 40.0
MARGIN_DEG = 55.0

# Largest gm1 (Rz + R_gate - 1/gm2) at any corner and VOUT level (review row R35)
SHELF = 1.0

# Modelled over extracted 8-unit GBW at ss and 1.08 V, which the scan takes out of its limit
GBW_RATIO = 1.16

# Unit counts of the scan (every count runs for the chosen designs)
SCAN_UNITS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 31)
ALL_UNITS = tuple(range(1, UNITS + 1))

# Fingers of one unit by instance path, and the quantities read from each
OPERATING = {
    "gm1": ("xpair.xma_", "gm"),
    "gds_pair": ("xpair.xmb_", "gds"),
    "gds_load": ("xload.xm1_", "gds"),
    "gm_mirror": ("xload.xm1_", "gm"),
    "gm_diode": ("xload.xm0_", "gm"),
    "gds_diode": ("xload.xm0_", "gds"),
    "gm2": ("xmstage2_", "gm"),
    "gds_stage2": ("xmstage2_", "gds"),
    "gds_source": ("xsources.xm1_", "gds"),
    "gds_switch_n": ("xstrip.xmiller_n_", "gds"),
    "gds_switch_p": ("xstrip.xmiller_p_", "gds"),
    "cgg_switch_n": ("xstrip.xmiller_n_", "cgg"),
    "cgg_switch_p": ("xstrip.xmiller_p_", "cgg"),
    "capbs_switch_n": ("xstrip.xmiller_n_", "capbs"),
    "capbs_switch_p": ("xstrip.xmiller_p_", "capbs"),
    "cgg_stage2": ("xmstage2_", "cgg"),
    "capbd_stage2": ("xmstage2_", "capbd"),
    "capbd_source": ("xsources.xm1_", "capbd"),
    "capbd_pair": ("xpair.xmb_", "capbd"),
    "capbd_load": ("xload.xm1_", "capbd"),
    "cgg_load": ("xload.xm0_", "cgg"),
    "cgg_load_out": ("xload.xm1_", "cgg"),
    "capbd_input": ("xpair.xma_", "capbd"),
}

# Operating points that the model reads: corner, supply, VOUT level and the unit count of the run
POINTS = [("tt", 1.2, 0.4, 8), ("ss", 1.08, 0.4, 8), ("ff", 1.32, 0.4, 8), ("ff", 1.32, 0.4, 1),
          ("ss", 1.08, 0.15, 8), ("ss", 1.08, 0.53, 8), ("ss", 1.08, 0.93, 8),
          ("ff", 1.32, 0.15, 8), ("ff", 1.32, 0.53, 8), ("ff", 1.32, 0.93, 8)]

# The fit point and its extracted run
FIT = ("tt", 1.2, 0.4, 8)
FIT_RUN = ROOT / "build" / "model_fit" / "spec" / "loop" / "tt_units_8.0_vdd_1.2" / "loop_gain.txt"

# The Miller gate of the scan between Cc and Rz: 8 x 2 um a side at 0.45 V
MIDDLE_SWITCH_OHM = {"ss": 4300.0, "ff": 280.0}
MIDDLE_SWITCH_SCALE = 0.5


class ModelError(Exception):
    pass


# Solve the loop

def chain_matrix(s, unit, external):
    """Admittance matrix of one unit's nodes and the drive from VG, at complex frequencies s.

    Nodes: MIRROR, STAGE1, VOUT, then the inner nodes of the Miller chain. external is the share of the VOUT load
    that falls to one on unit.
    """
    chain = unit["chain"]
    inner = len(chain) - 1
    size = 3 + inner
    matrix = np.zeros((len(s), size, size), dtype=complex)
    drive = np.zeros((len(s), size), dtype=complex)
    mirror, stage1, vout = 0, 1, 2

    # Stamp a two-terminal admittance
    def stamp(a, b, admittance):
        matrix[:, a, a] += admittance
        if b is not None:
            matrix[:, b, b] += admittance
            matrix[:, a, b] -= admittance
            matrix[:, b, a] -= admittance

    # Input pair halves and the mirror
    drive[:, mirror] = -unit["gm1"] / 2
    drive[:, stage1] = unit["gm1"] / 2
    stamp(mirror, None, unit["gm_diode"] + unit["gds_diode"] + s * unit["c_mirror"])
    matrix[:, stage1, mirror] += unit["gm_mirror"]

    # First stage output
    stamp(stage1, None, unit["g1"] + s * unit["c1"])
    stamp(stage1, vout, s * unit["c_bridge"])

    # Second stage and the output node
    stamp(vout, None, unit["g2"] + s * (unit["c_own"] + external))
    matrix[:, vout, stage1] += unit["gm2"]

    # Miller chain from VOUT to STAGE1
    nodes = [vout, *range(3, 3 + inner), stage1]
    for index, (kind, value) in enumerate(chain):
        admittance = s * value if kind == "c" else np.full(len(s), 1 / value, dtype=complex)
        stamp(nodes[index], nodes[index + 1], admittance)
    for index, capacitance in enumerate(unit["chain_c"]):
        stamp(3 + index, None, s * capacitance)
    return matrix, drive


def loop_response(unit, units, off_f, frequency=FREQUENCY, load_f=LOAD_F):
    """Loop gain T of units parallel units in unity feedback, broken at VG, over frequency."""
    if not isinstance(units, int) or not 1 <= units <= UNITS:
        raise ModelError(f"units = {units!r}: must be a whole number from 1 to {UNITS}")
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    external = (load_f + off_f * (POSITIONS - units) / POSITIONS) / units
    matrix, drive = chain_matrix(s, unit, external)
    try:
        voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    except np.linalg.LinAlgError as error:
        raise ModelError(f"the node equations are singular: {error}") from None
    return -voltages[:, 2]


def figures(unit, units, off_f, frequency=FREQUENCY, load_f=LOAD_F):
    """gain_db, gbw_mhz and pm_deg as the loop bench's post-processor reads them, and its reasons."""
    gain = loop_response(unit, units, off_f, frequency, load_f)
    if not np.all(np.isfinite(gain)):
        raise ModelError("the loop gain is not finite")
    return loop_gain.figures(np.asarray(frequency, dtype=float), gain)


def two_pole(gm1, g1, c1, gm2, g2, c2):
    """A unit of two plain stages, gm1 into g1 and c1, then gm2 into g2 and c2, with no Miller branch."""
    return {"gm1": gm1, "gm_diode": 1.0, "gds_diode": 0.0, "c_mirror": 0.0, "gm_mirror": 1.0, "g1": g1,
            "c1": c1, "c_bridge": 0.0, "gm2": gm2, "g2": g2, "c_own": c2, "chain": [("r", 1e18)], "chain_c": []}


# Judge a design

def holds(gbw_mhz, margin_deg, gbw_limit=GBW_MHZ, shelf_level=0.0, shelf_limit=SHELF):
    """True where the 8-unit GBW and the least margin meet their rows and the shelf stays below its limit."""
    return bool(gbw_mhz >= gbw_limit and margin_deg >= MARGIN_DEG and shelf_level < shelf_limit)


def least_margin(results):
    """The least margin of (label, figures) pairs, and its label; a missing margin counts as failing."""
    if not results:
        raise ModelError("no results to judge")
    worst = None
    for label, found in results:
        margin = found.get("pm_deg")
        margin = loop_gain.NO_MARGIN if margin is None else margin
        if worst is None or margin < worst[0]:
            worst = (margin, label)
    return worst


# Read the inputs

def read_inputs(path=INPUTS):
    """The model's input record, checked for every value it needs."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML ({error})") from None
    for table, names in (("kit", ("cc_f", "rz_ohm")), ("wiring", WIRING), ("fit", ("c1_f", "c_own_f", "cc_extra_f")),
                         ("load", ("off_f",))):
        block = data.get(table)
        if not isinstance(block, dict):
            raise ModelError(f"{path}: no [{table}] table")
        positive(path, table, block, names)
    factors = data.get("corner_factors")
    if not isinstance(factors, dict) or not factors:
        raise ModelError(f"{path}: no [corner_factors] tables")
    for corner, block in factors.items():
        positive(path, f"corner_factors.{corner}", block, ("cc", "rz"))
    points = data.get("operating")
    if not isinstance(points, dict) or not points:
        raise ModelError(f"{path}: no [operating] tables")
    for name, block in points.items():
        positive(path, f"operating.{name}", block, [*OPERATING, "vdd", "vout_level"])
        if block.get("corner") not in factors:
            raise ModelError(f"{path}: operating.{name}: corner {block.get('corner')!r} has no corner factors")
    return data


def positive(path, table, block, names):
    if not isinstance(block, dict):
        raise ModelError(f"{path}: {table} is not a table")
    for name in names:
        value = block.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{path}: {table}.{name} is missing or not a number")
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{path}: {table}.{name} = {value!r} must be positive")


def point_name(corner, vdd, vout_level, units):
    return f"{corner}_{vdd:g}_{vout_level:g}_{units}".replace(".", "p")


def operating(data, corner, vdd, vout_level=0.4):
    """The operating point of a corner, supply and VOUT level, from the 8-unit run where there is one."""
    for units in (8, 1):
        block = data["operating"].get(point_name(corner, vdd, vout_level, units))
        if block is not None:
            return block
    raise ModelError(f"no operating point at {corner}, {vdd:g} V, VOUT {vout_level:g} V")


WIRING = ("cc_parallel_f", "miller_f", "zero_f", "bridge_f", "mirror_f")


# Build a unit

def unit_at(data, corner, vdd, vout_level=0.4, gm2_scale=1.0, cc_f=None, rz_ohm=None, switch="vout",
            switch_ohm=None):
    """Per-unit elements at a corner, with the scan's changes to gm2, Cc, Rz and the Miller gate."""
    point = operating(data, corner, vdd, vout_level)
    factors = data["corner_factors"][corner]
    wiring = data["wiring"]
    fit = data["fit"]
    cc = (cc_f if cc_f is not None else data["kit"]["cc_f"]) * factors["cc"]
    rz = (rz_ohm if rz_ohm is not None else data["kit"]["rz_ohm"]) * factors["rz"]

    # Switch channel and its capacitance, half on each side
    gate = point["cgg_switch_n"] + point["cgg_switch_p"]
    junction = point["capbs_switch_n"] + point["capbs_switch_p"]
    if switch == "vout":
        resistance = switch_ohm if switch_ohm is not None else 1 / (point["gds_switch_n"] + point["gds_switch_p"])
        side = gate / 2 + junction
        chain = [("r", resistance), ("c", cc + wiring["cc_parallel_f"] + fit["cc_extra_f"]), ("r", rz)]
        chain_c = [wiring["miller_f"] + side, wiring["zero_f"]]
        own_less = 0.0
    elif switch == "middle":
        if switch_ohm is None:
            raise ModelError("a Miller gate between Cc and Rz needs its resistance")
        side = MIDDLE_SWITCH_SCALE * (gate / 2 + junction)
        chain = [("c", cc + wiring["cc_parallel_f"] + fit["cc_extra_f"]), ("r", switch_ohm), ("r", rz)]
        chain_c = [wiring["zero_f"] + side, side]
        chain_c[0] += wiring["miller_f"]
        own_less = gate / 2 + junction
    else:
        raise ModelError(f"switch = {switch!r}: must be vout or middle")

    # Second stage scaled in width and current
    extra = gm2_scale - 1
    c1 = fit["c1_f"] + extra * point["cgg_stage2"]
    c_own = fit["c_own_f"] - own_less + extra * (point["capbd_stage2"] + point["capbd_source"])
    return {
        "gm1": point["gm1"],
        "gm_diode": point["gm_diode"],
        "gds_diode": point["gds_diode"],
        "gm_mirror": point["gm_mirror"],
        "c_mirror": wiring["mirror_f"] + point["cgg_load"] + point["cgg_load_out"] + point["capbd_input"],
        "g1": point["gds_pair"] + point["gds_load"],
        "c1": c1,
        "c_bridge": wiring["bridge_f"],
        "gm2": gm2_scale * point["gm2"],
        "g2": gm2_scale * (point["gds_stage2"] + point["gds_source"]),
        "c_own": max(c_own, 0.0),
        "chain": chain,
        "chain_c": chain_c,
    }


def shelf(unit):
    """gm1 (Rz + R_gate - 1/gm2), the level of the nulling zero's shelf (review row R35 wants it below 1)."""
    resistance = sum(value for kind, value in unit["chain"] if kind == "r")
    return unit["gm1"] * (resistance - 1 / unit["gm2"])


def design_figures(data, off_f, units_list=SCAN_UNITS, levels=(0.15, 0.53, 0.93), **design):
    """GBW at ss, 1.08 V, 8 units and the least margin at ff, 1.32 V with one unit, over units and swing."""
    gbw = figures(unit_at(data, "ss", 1.08, **design), 8, off_f)[0]["gbw_mhz"]
    one = figures(unit_at(data, "ff", 1.32, **design), 1, off_f)[0]["pm_deg"]
    results = []
    shelves = []
    for corner, vdd in (("ss", 1.08), ("ff", 1.32)):
        for level in (0.4, *levels):
            unit = unit_at(data, corner, vdd, level, **design)
            shelves.append(shelf(unit))
            results += [((corner, vdd, level, units), figures(unit, units, off_f)[0]) for units in units_list]
    worst, label = least_margin(results)
    return {"gbw_mhz": gbw, "pm_one_deg": one, "pm_least_deg": worst, "least_at": label, "shelf": max(shelves)}


# Measure: schematic operating points, kit values and the extraction's wiring

def op_lines(bit):
    from tidal_prims.blocks.soa import SOA_ARRAY

    import hand

    names = [item.name.lower() for item in SOA_ARRAY.placement if item.bit == bit]
    prefix = f"xdut.x{names[0]}."
    paths = [path for path, _, _ in hand.fingers(SOA_ARRAY.unit.circuit())]
    lines = ["op"]
    for name, (start, quantity) in OPERATING.items():
        chosen = [path for path in paths if path.startswith(start)]
        if not chosen:
            raise ModelError(f"no finger starts with {start}")
        lines.append(f"let {name} = 0")
        lines += [f"let {name} = {name} + @m.{prefix}{path}[{quantity}]" for path in chosen]
    lines += [f"print {name}" for name in OPERATING]
    return lines


def run_point(point, directory):
    from tests.test_soa_benches import BENCHES, bias_schematic, figures as printed, prepare, run

    corner, vdd, level, units = point
    folder = directory / point_name(*point)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "soa_array.spice").write_text(NETLIST)
    bit = int(math.log2(units & -units))
    text = (BENCHES / "loop.sp").read_text().replace(".control\n", ".control\n" + "\n".join(op_lines(bit)) + "\n", 1)
    deck = prepare("loop.sp", corner, folder / "soa_array.spice",
                   {"vdd": vdd, "units": units, "vout_level": level}, text=text, bias=bias_schematic(folder))
    found = printed(run(deck, folder))
    missing = [name for name in OPERATING if name not in found]
    if missing:
        raise ModelError(f"{point}: ngspice printed no {', '.join(missing)}")
    return {name: abs(found[name]) if name.startswith(("cgg", "cap")) else found[name] for name in OPERATING}


def rz_tt():
    """Nulling resistor at tt from the kit's model, by a DC run."""
    import subprocess
    import tempfile

    from tidal_prims.blocks.soa import SOA_UNIT
    from tidal_prims.tech import resistor, spice_header

    model = resistor(SOA_UNIT.rz_kind, SOA_UNIT.name).model
    deck = "\n".join(["nulling resistor", spice_header("tt"), "v1 a 0 0.1",
                      f"xr a 0 0 {model} l={SOA_UNIT.rz_l}", ".control", "op", "print -i(v1)", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory(prefix="model_rz_") as folder:
        (Path(folder) / "rz.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "rz.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    match = re.search(r"-i\(v1\)\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or not match:
        raise ModelError(f"the resistor run printed no current: {done.stdout[-300:]}{done.stderr[-300:]}")
    return 0.1 / float(match.group(1))


def wiring_of_unit(path=MERGED, unit="xu0_0_"):
    """Wiring capacitance of one unit's inner nodes in the merged extraction, by the net at the other end."""
    own = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}; run make merged") from None
    for line in lines:
        if not line.startswith("C"):
            continue
        _, first, second, value = line.split()[:4]
        for here, there in ((first, second), (second, first)):
            if here.startswith(unit):
                key = (here[len(unit):], there[len(unit):] if there.startswith(unit) else there)
                own[key] = own.get(key, 0.0) + float(value)
    if not own:
        raise ModelError(f"{path}: no wiring of {unit}")

    # Count coupling to VOUT or VG apart, since the loop moves both
    def to(node, *others):
        return sum(own.get((node, other), 0.0) for other in others)

    def grounded(node, *besides):
        return sum(value for (here, there), value in own.items()
                   if here == node and there not in ("VOUT", "VG", *besides))

    return {"cc_parallel_f": to("cmiller", "zero"), "miller_f": grounded("cmiller", "zero"),
            "zero_f": grounded("zero", "cmiller"), "bridge_f": to("stage1", "VOUT", "VG"),
            "mirror_f": grounded("mirror"), "stage1_f": grounded("stage1")}


def corner_factors(path=SIZING):
    """MIM and res_high_po factors of the kit's corners, from the sizing record."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    found = {}
    for corner in ("tt", "ss", "ff"):
        block = data.get("corner_factors", {}).get(corner, {})
        if not all(isinstance(block.get(key), float) for key in ("r_int1", "c_unit")):
            raise ModelError(f"{path}: corner_factors.{corner} lacks r_int1 or c_unit")
        found[corner] = {"cc": block["c_unit"], "rz": block["r_int1"]}
    return found


def write_inputs(path, kit, factors, wiring, load, fit, points, note):
    lines = ["# Inputs of the SOA unit's hand model (scripts/unit_model.py)", f"# {note}", ""]

    def table(name, values):
        lines.append(f"[{name}]")
        for key, value in values.items():
            lines.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
        lines.append("")

    table("kit", kit)
    for corner, values in factors.items():
        table(f"corner_factors.{corner}", values)
    table("wiring", wiring)
    table("load", load)
    table("fit", fit)
    for name, values in points.items():
        table(f"operating.{name}", values)
    Path(path).write_text("\n".join(lines))


def measure(arguments):
    global NETLIST
    import hand
    from tidal_prims.blocks.soa import SOA_ARRAY, SOA_UNIT

    # Read the kit and the sizing record
    print("reading Cc, Rz and the corner factors")
    cc = hand.miller_farads(SOA_UNIT, *hand.mim_constants())
    kit = {"cc_f": cc, "rz_ohm": rz_tt()}
    factors = corner_factors()
    print(f"  Cc {1e15 * cc:.1f} fF, Rz {kit['rz_ohm']:.0f} ohm at tt")

    # Read the extraction's wiring
    wiring = wiring_of_unit()
    stage1_wiring = wiring.pop("stage1_f")
    print("  wiring: " + ", ".join(f"{key} {1e15 * value:.1f} fF" for key, value in wiring.items()))

    # Run the schematic at every operating point
    NETLIST = SOA_ARRAY.circuit().spice()
    directory = Path(arguments.work)
    points = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_point, point, directory): point for point in POINTS}
        for future in concurrent.futures.as_completed(futures):
            point = futures[future]
            found = future.result()
            corner, vdd, level, units = point
            points[point_name(*point)] = {"corner": corner, "vdd": vdd, "vout_level": level, "units": units,
                                          **found}
            print(f"  {corner} {vdd:g} V VOUT {level:g} V {units} units: gm1 {1e6 * found['gm1']:.1f} uS, "
                  f"gm2 {1e6 * found['gm2']:.0f} uS, switch "
                  f"{1 / (found['gds_switch_n'] + found['gds_switch_p']):.0f} ohm")
    points = {point_name(*point): points[point_name(*point)] for point in POINTS}

    # Keep the earlier fit until the fit step
    fit = {"c1_f": 200e-15, "c_own_f": 100e-15, "cc_extra_f": 10e-15}
    if Path(arguments.inputs).exists():
        try:
            fit = read_inputs(arguments.inputs)["fit"]
        except ModelError:
            pass
    load = {"off_f": arguments.off_vout * 1e-12 + arguments.off_vg * 1e-12,
            "stage1_wiring_f": stage1_wiring}
    note = (f"Written by python3 scripts/unit_model.py measure on {datetime.date.today()}, from the schematic, the "
            f"kit, sizing/integrator1.toml and {MERGED.relative_to(ROOT)}")
    write_inputs(arguments.inputs, kit, factors, wiring, load, fit, points, note)
    print(f"wrote {arguments.inputs}")


NETLIST = ""


# Fit the parasitic terms at one point

def read_run(path):
    try:
        return loop_gain.read(path)
    except loop_gain.LoopError as error:
        raise ModelError(str(error)) from None


def fit_error(data, frequency, measured, c1, c_own, cc_extra):
    data = {**data, "fit": {"c1_f": c1, "c_own_f": c_own, "cc_extra_f": cc_extra}}
    corner, vdd, level, units = FIT
    model = loop_response(unit_at(data, corner, vdd, level), units, data["load"]["off_f"], frequency)
    ratio = model / measured
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def fit(arguments):
    from scipy.optimize import least_squares

    data = read_inputs(arguments.inputs)
    frequency, measured = read_run(arguments.run)
    chosen = (frequency >= arguments.low) & (frequency <= arguments.high)
    print(f"fitting C1, the on unit's output capacitance and the Miller branch's extra coupling to {arguments.run} from {arguments.low:g} to "
          f"{arguments.high:g} Hz ({chosen.sum()} points)")
    start = np.array([200.0, 100.0, 10.0])
    found = least_squares(lambda x: fit_error(data, frequency[chosen], measured[chosen], *(1e-15 * x)), start,
                          bounds=([1, 0, 0], [3000, 3000, 500]))
    c1, c_own, cc_extra = (float(value) for value in 1e-15 * found.x)
    rms = float(math.sqrt(np.mean(found.fun ** 2)))
    print(f"  C1 {1e15 * c1:.1f} fF, own output {1e15 * c_own:.1f} fF a unit, extra Miller coupling "
          f"{1e15 * cc_extra:.1f} fF, rms error {rms:.4f}")

    # Rewrite the record with the fit
    text = Path(arguments.inputs).read_text()
    text = re.sub(r"(?ms)^\[fit\]\n.*?\n\n", f"[fit]\nc1_f = {c1!r}\nc_own_f = {c_own!r}\ncc_extra_f = {cc_extra!r}\n"
                  f'run = "{Path(arguments.run).resolve().relative_to(ROOT)}"\nrms = {rms!r}\n\n', text)
    Path(arguments.inputs).write_text(text)
    print(f"wrote {arguments.inputs}")


# Compare with the extraction

def extracted_runs(folders):
    """Figures of every extracted loop run below the folders, by (corner, vdd, vout_level, units)."""
    found = {}
    pattern = re.compile(r"^(tt|ss|ff)_units_([0-9.]+)_vdd_([0-9.]+)(?:_vout_level_([0-9.]+))?$")
    for folder in folders:
        for run in sorted(Path(folder).glob("spec/loop/*/loop_gain.txt")):
            match = pattern.match(run.parent.name)
            if not match:
                continue
            corner, units, vdd, level = match.groups()
            result, _ = loop_gain.figures(*read_run(run))
            found[(corner, float(vdd), float(level or 0.4), int(float(units)))] = result
    return found


def predict(arguments):
    data = read_inputs(arguments.inputs)
    off = data["load"]["off_f"]
    measured = extracted_runs(arguments.runs)
    if not measured:
        raise ModelError(f"no extracted loop runs below {', '.join(arguments.runs)}")
    print(f"{'point':32} {'gbw model':>10} {'extracted':>10} {'pm model':>9} {'extracted':>10}")
    for key in sorted(measured):
        corner, vdd, level, units = key
        try:
            unit = unit_at(data, corner, vdd, level)
        except ModelError:
            continue
        model, reasons = figures(unit, units, off)
        result = measured[key]
        print(f"{corner} {vdd:g} V VOUT {level:g} V {units:2} units      {model['gbw_mhz']:10.1f} "
              f"{result['gbw_mhz']:10.1f} {model['pm_deg']:9.1f} {result['pm_deg']:10.1f}")
        for reason in reasons:
            print(f"  model: {reason}")


# Scan the region

def scan(arguments):
    data = read_inputs(arguments.inputs)
    today_cc, today_rz = data["kit"]["cc_f"], data["kit"]["rz_ohm"]
    loads = {"today": data["load"]["off_f"], "budget": 2.7e-12}
    switches = {"gate on VOUT": ("vout", None), "gate between Cc and Rz": ("middle", MIDDLE_SWITCH_OHM)}
    cc_values = today_cc * np.array(arguments.cc)
    rz_values = today_rz * np.array(arguments.rz)
    limits = (GBW_MHZ, GBW_MHZ * arguments.gbw_ratio)
    print(f"shelf below {arguments.shelf:g}; today: Cc {1e15 * today_cc:.0f} fF, Rz {today_rz / 1e3:.2f} kOhm at tt; modelled 8-unit gbw limits "
          f"{limits[0]:g} and {limits[1]:.1f} MHz (the model's error of {arguments.gbw_ratio:g} taken out)")
    for load_name, off in loads.items():
        for switch_name, (switch, resistances) in switches.items():
            for scale in arguments.gm2:
                results = []
                for cc in cc_values:
                    for rz in rz_values:
                        design = {"gm2_scale": scale, "cc_f": cc, "rz_ohm": rz, "switch": switch}
                        if resistances:
                            result = middle_figures(data, off, resistances, design)
                        else:
                            result = design_figures(data, off, **design)
                        results.append((cc, rz, result))
                label = f"load {load_name} ({1e12 * off:.2f} pF), {switch_name}, gm2 x {scale:g}"
                for limit in limits:
                    report(label, limit, results, arguments.shelf)


def report(label, limit, results, shelf_limit=SHELF):
    """Print the Cc and Rz that hold at a gbw limit, and the one of them that leans least on the shelf."""
    feasible = [(cc, rz, result) for cc, rz, result in results
                if holds(result["gbw_mhz"], min(result["pm_one_deg"], result["pm_least_deg"]), limit,
                         result["shelf"], shelf_limit)]
    if not feasible:
        stable = [item for item in results if min(item[2]["pm_one_deg"], item[2]["pm_least_deg"]) >= MARGIN_DEG
                  and item[2]["shelf"] < shelf_limit]
        if not stable:
            print(f"{label}, gbw >= {limit:.1f}: none, and none holds 55 deg with the shelf below {shelf_limit:g}")
            return
        cc, rz, result = max(stable, key=lambda item: item[2]["gbw_mhz"])
        print(f"{label}, gbw >= {limit:.1f}: none; fastest that holds 55 deg {result['gbw_mhz']:.1f} MHz at Cc "
              f"{1e15 * cc:.0f} fF, Rz {rz / 1e3:.2f} kOhm, shelf {result['shelf']:.2f}")
        return
    cc, rz, result = min(feasible, key=lambda item: item[2]["shelf"])
    ccs = sorted({item[0] for item in feasible})
    rzs = sorted({item[1] for item in feasible})
    print(f"{label}, gbw >= {limit:.1f}: {len(feasible)} of {len(results)}; Cc {1e15 * ccs[0]:.0f} to "
          f"{1e15 * ccs[-1]:.0f} fF, Rz {rzs[0] / 1e3:.2f} to {rzs[-1] / 1e3:.2f} kOhm; least shelf "
          f"{result['shelf']:.2f} at Cc {1e15 * cc:.0f} fF, Rz {rz / 1e3:.2f} kOhm: {result['gbw_mhz']:.1f} MHz, "
          f"one unit at ff {result['pm_one_deg']:.1f} deg, least {result['pm_least_deg']:.1f} deg at "
          f"{result['least_at']}")


def middle_figures(data, off, resistances, design):
    """design_figures for a Miller gate between Cc and Rz, whose resistance follows the corner only."""
    gbw = figures(unit_at(data, "ss", 1.08, switch_ohm=resistances["ss"], **design), 8, off)[0]["gbw_mhz"]
    one = figures(unit_at(data, "ff", 1.32, switch_ohm=resistances["ff"], **design), 1, off)[0]["pm_deg"]
    results = []
    shelves = []
    for corner, vdd in (("ss", 1.08), ("ff", 1.32)):
        for level in (0.4, 0.15, 0.53, 0.93):
            unit = unit_at(data, corner, vdd, level, switch_ohm=resistances[corner], **design)
            shelves.append(shelf(unit))
            results += [((corner, vdd, level, units), figures(unit, units, off)[0]) for units in SCAN_UNITS]
    worst, label = least_margin(results)
    return {"gbw_mhz": gbw, "pm_one_deg": one, "pm_least_deg": worst, "least_at": label, "shelf": max(shelves)}


def check(arguments):
    """One design's GBW and its margin at every unit count, corner and VOUT level."""
    data = read_inputs(arguments.inputs)
    off = arguments.off * 1e-12 if arguments.off else data["load"]["off_f"]
    design = {"gm2_scale": arguments.gm2, "cc_f": arguments.cc * 1e-15, "rz_ohm": arguments.rz * 1e3,
              "switch": arguments.switch}
    print(f"off load {1e12 * off:.2f} pF, {design}")
    for corner, vdd in (("ss", 1.08), ("tt", 1.2), ("ff", 1.32)):
        if arguments.switch == "middle" and corner not in MIDDLE_SWITCH_OHM:
            continue
        switch_ohm = MIDDLE_SWITCH_OHM[corner] if arguments.switch == "middle" else None
        for level in (0.4, 0.15, 0.53, 0.93):
            try:
                unit = unit_at(data, corner, vdd, level, switch_ohm=switch_ohm, **design)
            except ModelError:
                continue
            found = [(units, figures(unit, units, off)[0]) for units in ALL_UNITS]
            margin, units = least_margin([(units, result) for units, result in found])
            gbw = dict(found)[8]["gbw_mhz"]
            print(f"  {corner} {vdd:g} V VOUT {level:g} V: gbw 8 units {gbw:.1f} MHz, one unit "
                  f"{dict(found)[1]['pm_deg']:.1f} deg, least margin over 1 to 31 units {margin:.1f} deg at {units}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand model of the SOA unit")
    parser.add_argument("--inputs", default=str(INPUTS))
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("measure")
    command.add_argument("--work", default="/tmp/model_op")
    command.add_argument("-j", "--jobs", type=int, default=2)
    command.add_argument("--off-vout", type=float, default=5.093, help="pF, doc/soa/loads.rst")
    command.add_argument("--off-vg", type=float, default=1.947, help="pF, doc/soa/loads.rst")
    command = commands.add_parser("fit")
    command.add_argument("--run", default=str(FIT_RUN))
    command.add_argument("--low", type=float, default=1e6)
    command.add_argument("--high", type=float, default=2e8)
    command = commands.add_parser("predict")
    command.add_argument("runs", nargs="+")
    command = commands.add_parser("scan")
    command.add_argument("--gbw-ratio", type=float, default=GBW_RATIO, help="modelled over extracted gbw at ss, 1.08 V, 8 units")
    command.add_argument("--gm2", type=float, nargs="+", default=[1.0, 1.5, 2.0, 3.0])
    command.add_argument("--shelf", type=float, default=SHELF, help="largest gm1 (Rz + R_gate - 1/gm2)")
    command.add_argument("--cc", type=float, nargs="+", default=list(np.round(np.arange(0.3, 1.21, 0.1), 2)))
    command.add_argument("--rz", type=float, nargs="+", default=list(np.round(np.arange(0.2, 2.01, 0.2), 2)))
    command = commands.add_parser("check")
    command.add_argument("--gm2", type=float, default=1.0)
    command.add_argument("--cc", type=float, required=True, help="fF at tt")
    command.add_argument("--rz", type=float, required=True, help="kOhm at tt")
    command.add_argument("--switch", choices=("vout", "middle"), default="vout")
    command.add_argument("--off", type=float, default=0.0, help="pF, today's load if 0")
    arguments = parser.parse_args(argv)
    try:
        {"measure": measure, "fit": fit, "predict": predict, "scan": scan, "check": check}[arguments.command](arguments)
    except ModelError as error:
        sys.exit(f"unit_model: {error}")


if __name__ == "__main__":
    main()
