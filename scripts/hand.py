"""Hand calculations of the SOA unit from its operating point"""

import math
import os
import re
from pathlib import Path

from tidal_prims.blocks.soa import SoaArray, walk
from tidal_prims.tech import device

# The kit's cap_mim_m3_1 parameters: capacitance per area and the width added to each side
MIM_PARAMETERS = "continuous/parameters_cap_{spread}.spice"
MIM_AREA = "sw_cap_mim_ca"
MIM_OFFSET = "sw_cap_mim_dw"
VALUE = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}",
                   re.MULTILINE)

# Gain devices of one unit, by the nets they see from the unit's ports: (polarity, drain, gate, source)
ROLES = {
    "input": ("p", None, "VG", None),
    "pair_out": ("p", "STAGE1", "VCM", None),
    "load_out": ("n", "STAGE1", "MIRROR", "VSS"),
    "stage2": ("n", "VOUT", "STAGE1", "VSS"),
    "stage2_source": ("p", "VOUT", None, "VDDA"),
}
READ = {"input": ("gm",), "pair_out": ("gds",), "load_out": ("gds",), "stage2": ("gm", "gds"),
        "stage2_source": ("gds",)}


class HandError(Exception):
    pass


def mim_constants(spread="nom", root=None):
    """Capacitance per area in F/um^2 and the width offset in um of cap_mim_m3_1, at corner_factor = 1."""
    root = root if root is not None else os.environ.get("PDK_ROOT", "")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / MIM_PARAMETERS.format(spread=spread)
    try:
        text = path.read_text()
    except OSError as error:
        raise HandError(f"{path}: {error.strerror}") from None
    found = {}
    for name, base, corner in VALUE.findall(text):
        try:
            found[name] = float(base) + float(corner)
        except ValueError:
            raise HandError(f"{path}: {name} is not a number plus corner_factor times a number") from None
    missing = [name for name in (MIM_AREA, MIM_OFFSET) if name not in found]
    if missing:
        raise HandError(f"{path}: no {', '.join(missing)} of the form {{A+corner_factor*B}}")
    area, offset = found[MIM_AREA], 1e6 * found[MIM_OFFSET]
    if not 0 < area < 1e-13 or not 0 <= offset < 1:
        raise HandError(f"{path}: {MIM_AREA} = {area:g} F/um^2 or {MIM_OFFSET} = {offset:g} um is out of range")
    return area, offset


def miller_farads(unit, area, offset):
    """The unit's Miller capacitance from its drawn sides, as the kit's model computes it."""
    return area * (unit.cc_w + offset) * (unit.cc_l + offset)


def fingers(circuit):
    """Every MOS finger below a subcircuit as (ngspice instance path, device, nets seen from the top)."""
    found = []
    for path, item, nets in walk(circuit):
        prefix = "".join(f"x{name.lower()}." for name in path)
        model = device(item.kind, item.name).model
        seen = (nets[item.drain], nets[item.gate], nets[item.source])
        found += [(f"{prefix}x{item.name.lower()}_{index}.m{model}", item, seen) for index in range(item.m)]
    return found


def role_fingers(unit):
    """Instance paths within the unit of each gain device, each role matched by at least one finger."""
    found = {role: [] for role in ROLES}
    for path, item, (drain, gate, source) in fingers(unit.circuit()):
        polarity = device(item.kind, item.name).polarity
        for role, wanted in ROLES.items():
            if all(want is None or want == have for want, have in zip(wanted, (polarity, drain, gate, source))):
                found[role].append(path)
    empty = [role for role, paths in found.items() if not paths]
    if empty:
        raise HandError(f"{unit.name}: no device for {', '.join(empty)}")
    return found


def op_lines(array, bit):
    """Control lines that print gm and gds of the gain devices of the first unit of a bit, summed over fingers."""
    if not isinstance(array, SoaArray):
        raise HandError("op_lines needs a SoaArray")
    names = [item.name.lower() for item in array.placement if item.bit == bit]
    if not names:
        raise HandError(f"{array.name} has no unit of bit {bit}")
    prefix = f"xdut.x{names[0]}."
    lines = ["op"]
    printed = []
    for role, paths in role_fingers(array.unit).items():
        for quantity in READ[role]:
            vector = f"{role}_{quantity}"
            lines.append(f"let {vector} = 0")
            lines += [f"let {vector} = {vector} + @m.{prefix}{path}[{quantity}]" for path in paths]
            printed.append(vector)
    lines.append("print " + " ".join(printed))
    return lines


def need(point, names):
    missing = [name for name in names if name not in point]
    if missing:
        raise HandError(f"the operating point lacks {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(point[name]) or point[name] <= 0]
    if bad:
        raise HandError(f"{', '.join(bad)} must be positive")


def gbw_mhz(point, cc):
    """gm1/(2 pi Cc) in MHz."""
    need(point, ("input_gm",))
    return point["input_gm"] / (2 * math.pi * cc) / 1e6


def gain_db(point):
    """gm1/(gds of the pair and the load) times gm2/(gds of the second stage and its source), in dB."""
    need(point, [f"{role}_{quantity}" for role, quantities in READ.items() for quantity in quantities])
    first = point["input_gm"] / (point["pair_out_gds"] + point["load_out_gds"])
    second = point["stage2_gm"] / (point["stage2_gds"] + point["stage2_source_gds"])
    return 20 * math.log10(first * second)
