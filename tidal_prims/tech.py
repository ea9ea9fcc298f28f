"""SKY130 layers, rules and devices"""

import dataclasses
import os
from pathlib import Path

KIT = "sky130"
# The sign-off configuration calls the kit sky130, and PDK_ROOT holds it as sky130A
KIT_NAMES = ("sky130", "sky130A")
DBU_UM = 0.001
GRID = 5


class DesignError(ValueError):
    """A description that can't be drawn or netlisted."""


@dataclasses.dataclass(frozen=True)
class Layer:
    name: str
    gds: int
    datatype: int
    lef: str = ""


LAYERS = {layer.name: layer for layer in (
    Layer("nwell", 64, 20),
    Layer("diff", 65, 20),
    Layer("tap", 65, 44),
    Layer("poly", 66, 20),
    Layer("licon", 66, 44),
    Layer("npc", 95, 20),
    Layer("nsdm", 93, 44),
    Layer("psdm", 94, 20),
    Layer("lvtn", 125, 44),
    Layer("li", 67, 20, "li1"),
    Layer("mcon", 67, 44),
    Layer("met1", 68, 20, "met1"),
    Layer("via1", 68, 44),
    Layer("met2", 69, 20, "met2"),
    Layer("via2", 69, 44),
    Layer("met3", 70, 20, "met3"),
    Layer("via3", 70, 44),
    Layer("met4", 71, 20, "met4"),
    Layer("capm", 89, 44),
    Layer("boundary", 235, 4),
)}

# Pin shapes and labels go on these datatypes of the metal's own layer number
PIN_DATATYPE = 16
LABEL_DATATYPE = 5

# Design rules in nm, keyed by the kit's rule name
RULES = {
    "difftap.1": 150,      # diff and tap width
    "difftap.2": 420,      # transistor width
    "difftap.3": 270,      # diff and tap spacing
    "difftap.8": 180,      # nwell enclosure of p diffusion
    "difftap.9": 340,      # n diffusion to nwell spacing
    "difftap.10": 180,     # nwell enclosure of n tap
    "nwell.1": 840,
    "nwell.2a": 1270,
    "poly.1a": 150,
    "poly.1b": 350,        # LVT gate length
    "poly.2": 210,
    "poly.4": 75,          # poly to diffusion
    "poly.7": 250,         # diffusion beyond gate
    "poly.8": 130,         # poly endcap
    "licon.1": 170,
    "licon.2": 170,
    "licon.5a": 40,
    "licon.5c": 60,
    "licon.7": 120,        # tap beyond its contact, one direction
    "licon.8": 50,         # poly enclosure of contact
    "licon.8a": 80,
    "licon.11": 55,        # diffusion contact to gate
    "licon.14": 190,       # poly contact to diffusion
    "licon.15": 100,       # npc enclosure of poly contact
    "npc.1": 270,
    "nsd.1": 380,          # implant width and spacing
    "nsd.5a": 125,         # implant enclosure of diffusion
    "lvtn.1a": 380,
    "lvtn.4b": 180,        # lvtn enclosure of gate
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,
    "li.6": 56100,         # area, nm^2
    "ct.1": 170,
    "ct.2": 190,
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    "m1.6": 83000,         # area, nm^2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,
    "m2.5": 85,
    "m2.6": 67600,         # area, nm^2
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,
    "via2.4a": 85,
    "m3.1": 300,
    "m3.2": 300,
    "via2.5": 65,
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,
    "via3.5": 90,
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,
    "m3.3cd": 400,         # metal 3 wider than 3 um
    "m4.5ab": 400,         # metal 4 wider than 3 um
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.2b": 1200,       # bottom plate to other metal 3
    "capm.3": 140,         # metal 3 enclosure of capm
    "capm.4": 140,         # capm enclosure of via 3
    "capm.5": 140,         # via 3 outside capm
    # Magic's full rules ask 1.34 um from capm to unrelated metal 3, where the KLayout deck asks 0.5 um
    "capm.11": 1340,
}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    min_w: int
    min_l: int
    max_l: int


DEVICES = {device.name: device for device in (
    Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", 420, 350, 8000),
    Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 420, 350, 8000),
)}


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    min_side: int


CAPACITORS = {capacitor.name: capacitor for capacitor in (
    Capacitor("cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_1", RULES["capm.1"]),
)}


def refusal(owner, field, value, rule):
    """The error for a bad field: the cell, the field, the value given and the rule it breaks."""
    shown = repr(value) if isinstance(value, str) else value
    return DesignError(f"{owner}: {field} = {shown}: {rule}")


def check_kit(name, owner):
    if name not in KIT_NAMES:
        raise refusal(owner, "kit", name, f"must be {KIT} (the process kit sky130A under PDK_ROOT)")


def device(name, owner):
    if name not in DEVICES:
        raise refusal(owner, "device", name, f"must be one of {', '.join(DEVICES)}")
    return DEVICES[name]


def capacitor(name, owner):
    if name not in CAPACITORS:
        raise refusal(owner, "device", name, f"must be one of {', '.join(CAPACITORS)}")
    return CAPACITORS[name]


def to_nm(value_um, owner, field):
    """Convert a size in um to integer nm on the manufacturing grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise refusal(owner, field, value_um, "must be a number of um")
    nm = round(value_um * 1000)
    if nm <= 0:
        raise refusal(owner, field, value_um, "must be a positive number of um")
    if abs(value_um * 1000 - nm) > 1e-6 or nm % GRID:
        raise refusal(owner, field, value_um, f"must lie on the {GRID} nm manufacturing grid")
    return nm


def snap_up(nm):
    return -(-nm // GRID) * GRID


def snap_down(nm):
    return nm // GRID * GRID


# Poly resistors

LAYERS.update({layer.name: layer for layer in (
    Layer("poly_res", 66, 13),
    Layer("rpm", 86, 20),
)})

RULES.update({
    "licon.1b": 190,       # slot width in a resistor head
    "licon.1c": 2000,      # slot length in a resistor head
    "licon.2c": 510,       # slot to slot
    "poly.9": 480,         # poly resistor to other poly or diffusion
    "npc.2": 270,
    "rpm.1a": 1270,
    "rpm.3": 200,          # rpm enclosure of the resistor
    "rpm.4": 110,          # psdm enclosure of the resistor
    "rpm.5": 95,           # npc enclosure of the resistor, also its most under npc.5
})


@dataclasses.dataclass(frozen=True)
class ResistorKind:
    name: str
    model: str
    w: int
    slots: int             # licon slots in each head, rpm.1g to rpm.1k
    min_l: int             # Magic's body is the marker less 80 nm at each end, and must keep poly.1a's 0.35 um


RESISTORS = {kind.name: kind for kind in (
    ResistorKind("res_high_po_0p35", "sky130_fd_pr__res_high_po_0p35", 350, 1, 510),
    ResistorKind("res_high_po_0p69", "sky130_fd_pr__res_high_po_0p69", 690, 1, 510),
    ResistorKind("res_high_po_1p41", "sky130_fd_pr__res_high_po_1p41", 1410, 2, 510),
    ResistorKind("res_high_po_2p85", "sky130_fd_pr__res_high_po_2p85", 2850, 4, 510),
    ResistorKind("res_high_po_5p73", "sky130_fd_pr__res_high_po_5p73", 5730, 8, 510),
)}


def resistor(name, owner):
    if name not in RESISTORS:
        raise refusal(owner, "kind", name, f"must be one of {', '.join(RESISTORS)}")
    return RESISTORS[name]


def resistor_of_width(w_um, owner, field="w"):
    """The fixed-width res_high_po kind of a width in um."""
    nm = to_nm(w_um, owner, field)
    for kind in RESISTORS.values():
        if kind.w == nm:
            return kind
    widths = ", ".join(f"{kind.w / 1000:g}" for kind in RESISTORS.values())
    raise refusal(owner, field, w_um, f"must be one of {widths} um, the widths of the kit's fixed-width "
                                      f"res_high_po models (rpm.1b to rpm.1f)")


# Simulation header

# Corners of the benches: the MOS corner with its resistor and capacitor spread
SPREADS = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}


def spice_header(corner):
    """The kit's model files for a corner, in the order of signoff's own run header."""
    root = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if corner not in SPREADS:
        raise DesignError(f"corner {corner!r}: must be one of {', '.join(SPREADS)}")
    if not root.is_dir():
        raise DesignError(f"PDK_ROOT = {os.environ.get('PDK_ROOT', '')!r}: no sky130A models")
    spread, rescap = SPREADS[corner]
    files = [f"continuous/parameters_fet_{corner}.spice", f"continuous/parameters_res_{spread}.spice",
             f"continuous/parameters_cap_{spread}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    return "\n".join(lines + [f".include {root / name}" for name in files] + [".temp 27"])
