"""Split of the off units' load on VOUT and VG"""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

# Nets held at a fixed level in the offload bench, so wiring to them loads the node in full
HELD = re.compile(r"^(VSS|VDDA|VCM|VBP|VG|VOUT|EN\d|on\d|off\d)$", re.IGNORECASE)

# Magic's flat netlist: capacitors and MOS fingers
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
MOS = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8_lvt)\s+(.*)$")
MIM = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$")

# The kit's junction and overlap parameters, each with the corner factor it is scaled by
CARD = ("cjs", "cjsws", "cjswgs", "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs", "cgdo")
MODELS = "continuous/models_fet.spice"
PARAMETERS = "continuous/parameters_fet_{corner}.spice"
GLOBAL = "continuous/models_global.spice"
SCALES = {"sw_func_nsd_pw_cj": "sw_nsd_pw_cj", "sw_func_psd_nw_cj": "sw_psd_nw_cj"}

# Positions of the array: 31 units and the dummy
POSITIONS = 32


class LoadError(Exception):
    pass


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def number(text, where):
    """A SPICE number, with its scale suffix."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise LoadError(f"{where}: {text!r} is not a number")
    try:
        value = float(match.group(1))
    except ValueError:
        raise LoadError(f"{where}: {text!r} is not a number") from None
    return value * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def read(path):
    """Capacitors (a, b, farads) and MOS fingers (drain, gate, source, body, polarity, parameters) of a netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoadError(f"{path}: {error.strerror}") from None
    caps, fingers = [], []
    for index, line in enumerate(lines, start=1):
        where = f"{path}: line {index}"
        if line.startswith("C"):
            match = CAPACITOR.match(line)
            if not match:
                raise LoadError(f"{where}: {line.strip()!r} is not a capacitor of two nets and a value")
            caps.append((match.group(1), match.group(2), number(match.group(3), where)))
        elif line.startswith("X") and "fet_01v8_lvt" in line:
            match = MOS.match(line)
            if not match:
                raise LoadError(f"{where}: {line.strip()!r} is not a MOS finger")
            values = dict(field.split("=", 1) for field in match.group(6).split() if "=" in field)
            missing = [name for name in ("w", "ad", "as", "pd", "ps") if name not in values]
            if missing:
                raise LoadError(f"{where}: no {', '.join(missing)}")
            sizes = {name: number(values[name], where) for name in ("w", "ad", "as", "pd", "ps")}
            sizes["m"] = number(values.get("m", "1"), where)
            polarity = "n" if "nfet" in match.group(5) else "p"
            fingers.append((*match.group(1, 2, 3, 4), polarity, sizes))
    if not caps or not fingers:
        raise LoadError(f"{path}: {len(caps)} capacitors and {len(fingers)} MOS fingers, where both are needed")
    return caps, fingers


def capacitors(path):
    """MIM capacitors (top, bottom, w, l in um) of a netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoadError(f"{path}: {error.strerror}") from None
    found = []
    for index, line in enumerate(lines, start=1):
        if "cap_mim_m3_1" not in line or not line.startswith("X"):
            continue
        match = MIM.match(line)
        values = dict(field.split("=", 1) for field in match.group(3).split() if "=" in field) if match else {}
        if "w" not in values or "l" not in values:
            raise LoadError(f"{path}: line {index}: {line.strip()!r} is not a MIM capacitor with w and l")
        found.append((match.group(1), match.group(2), number(values["w"], f"{path}: line {index}"),
                      number(values["l"], f"{path}: line {index}")))
    if not found:
        raise LoadError(f"{path}: no cap_mim_m3_1 capacitor, where each unit has its Miller capacitor")
    return found


def wiring(caps, node):
    """Wiring capacitance from node to each other net, in farads."""
    found = {}
    for first, second, farads in caps:
        for near, far in ((first, second), (second, first)):
            if near == node and far != node:
                found[far] = found.get(far, 0.0) + farads
    return found


def hand_mim(root):
    """cap_mim_m3_1 capacitance per area in F/um^2 and its side offset in um, at the typical corner."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import hand

    try:
        return hand.mim_constants(root=root.parents[2])
    except hand.HandError as error:
        raise LoadError(str(error)) from None


def scales(root, corner):
    """The kit's junction scale factors at a corner, and the oxide ratio taken as 1 (the nominal oxide)."""
    parameters = (root / PARAMETERS.format(corner=corner)).read_text()
    global_text = (root / GLOBAL).read_text()
    found = {"sw_func_tox_lv_ratio": 1.0}
    for name, source in SCALES.items():
        value = re.search(rf"^\.param\s+{source}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}",
                          parameters, re.MULTILINE)
        divisor = re.search(rf"{name}\s*=\s*\{{{source}/([-+0-9.eE]+)\}}", global_text)
        if not value or not divisor:
            raise LoadError(f"no {source} of the form {{A+corner_factor*B}}, or no {name}, in the kit's parameters")
        found[name] = (float(value.group(1)) + float(value.group(2))) / float(divisor.group(1))
    return found


def card(root, polarity, corner="tt"):
    """Junction and overlap parameters of the first model of a device in the kit's continuous models."""
    try:
        text = (root / MODELS).read_text()
        factors = scales(root, corner)
    except OSError as error:
        raise LoadError(f"{root}: {error.strerror}") from None
    name = f"sky130_fd_pr__{polarity}fet_01v8_lvt"
    start = re.search(rf"^\.subckt\s+{name}\s", text, re.MULTILINE)
    if not start:
        raise LoadError(f"{root / MODELS}: no subckt {name}")
    body = text[start.end():text.index(".ends", start.end())]
    found = {}
    for parameter in CARD:
        match = re.search(rf"\b{parameter}\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+)", body)
        if not match:
            raise LoadError(f"{name}: no {parameter}")
        expression = match.group(1).strip("{}")
        product = re.fullmatch(r"([-+0-9.eE]+)\s*([*/])\s*(\w+)", expression)
        if product:
            if product.group(3) not in factors:
                raise LoadError(f"{name}: {parameter} = {expression} scales by an unknown {product.group(3)}")
            base, factor = float(product.group(1)), factors[product.group(3)]
            found[parameter] = base * factor if product.group(2) == "*" else base / factor
        else:
            found[parameter] = number(expression, f"{name}: {parameter}")
    return found


def junction(parameters, area_um2, perimeter_um, width_um, reverse_v):
    """Depletion capacitance of one diffusion in farads: bottom, sidewall away from the gate, and gate edge."""
    p = parameters
    bottom = area_um2 * 1e-12 * p["cjs"] / (1 + reverse_v / p["pbs"]) ** p["mjs"]
    side = max(perimeter_um - width_um, 0.0) * 1e-6 * p["cjsws"] / (1 + reverse_v / p["pbsws"]) ** p["mjsws"]
    edge = width_um * 1e-6 * p["cjswgs"] / (1 + reverse_v / p["pbswgs"]) ** p["mjswgs"]
    return bottom + side + edge


def devices_by_hand(fingers, node, level, vdd, cards):
    """Junctions and gate-drain overlap of every diffusion on node, held at level, bodies on VSS and VDDA."""
    total = 0.0
    for drain, _, source, _, polarity, sizes in fingers:
        reverse = level if polarity == "n" else vdd - level
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if net == node:
                total += sizes["m"] * (junction(cards[polarity], sizes[area], sizes[perimeter], sizes["w"], reverse)
                                       + sizes["w"] * 1e-6 * cards[polarity]["cgdo"])
    return total


def branches_by_hand(mims, caps, fingers, node, vdd, cards, area, offset):
    """Load on node of the Miller capacitors whose other plate floats in an off unit, less their plate coupling.

    Each capacitor, with the wiring between its plates, is in series with its other plate's wiring and
    diffusions to every other net, all taken as AC ground. The plate coupling is left out, because the split
    counts it among the floating nets at its full value.
    """
    total = 0.0
    for top, bottom, w, l in mims:
        if node not in (top, bottom) or top == bottom:
            continue
        other = bottom if top == node else top
        around = wiring(caps, other)
        plates = around.pop(node, 0.0)
        main = area * (w + offset) * (l + offset) + plates
        shunt = sum(around.values()) + devices_by_hand(fingers, other, 0.0, vdd, cards)
        total += main * shunt / (main + shunt) - plates
    return total


def offload(values):
    """VOUT and VG capacitance at tt from a run's spec/values.csv, in farads."""
    try:
        with open(values, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise LoadError(f"{values}: {error.strerror}") from None
    found = {}
    for row in rows:
        if row.get("row") in ("offload_vout", "offload_vg") and (row.get("where") or "").split()[:1] == ["tt"]:
            found[row["row"]] = number(row["value"], f"{values}: {row['row']}") * 1e-12
    if set(found) != {"offload_vout", "offload_vg"}:
        raise LoadError(f"{values}: no offload_vout and offload_vg at tt")
    return {"VOUT": found["offload_vout"], "VG": found["offload_vg"]}


def split(total, wires):
    """Devices, wiring to held nets and coupling to floating nets, each in farads."""
    held = sum(farads for net, farads in wires.items() if HELD.match(net))
    floating = sum(farads for net, farads in wires.items() if not HELD.match(net))
    if held + floating > total:
        raise LoadError(f"wiring of {1e12 * (held + floating):.3f} pF exceeds the measured {1e12 * total:.3f} pF")
    return {"devices": total - held - floating, "held": held, "floating": floating}


def table(parts, hand):
    """The split as a reStructuredText table, per unit position and for the array."""
    lines = [".. Generated by make loads (scripts/loads.py) from Magic's netlist of soa_array and the offload bench",
             "", ".. list-table:: Load with every unit off, tt, 1.2 V, VOUT and VG at 0.4 V",
             "   :header-rows: 1", "", "   * - Node and part", "     - Array (pF)", f"     - A position, of {POSITIONS} (fF)"]
    names = {"devices": "devices (measured less wiring)", "held": "wiring to held nets",
             "floating": "coupling to floating nets of off units"}
    for node, found in parts.items():
        for part, farads in found.items():
            lines += [f"   * - {node}, {names[part]}", f"     - {1e12 * farads:.3f}",
                      f"     - {1e15 * farads / POSITIONS:.1f}"]
        lines += [f"   * - {node}, total", f"     - {1e12 * sum(found.values()):.3f}",
                  f"     - {1e15 * sum(found.values()) / POSITIONS:.1f}"]
    lines += [f"   * - VOUT, devices by hand (junctions, overlap and Miller branches)", f"     - {1e12 * hand:.3f}",
              f"     - {1e15 * hand / POSITIONS:.1f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split of the off units' load on VOUT and VG")
    parser.add_argument("--netlist", default="build/extracted/soa_array.spice", help="Magic's netlist of soa_array")
    parser.add_argument("--values", required=True, help="spec/values.csv of a run with the offload rows")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--level", type=float, default=0.4, help="level of VOUT and VG in the bench")
    parser.add_argument("--table", help="write the table here")
    options = parser.parse_args(argv)
    root = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    try:
        caps, fingers = read(options.netlist)
        totals = offload(options.values)
        parts = {node: split(totals[node], wiring(caps, node)) for node in ("VOUT", "VG")}
        cards = {polarity: card(root, polarity) for polarity in ("n", "p")}
        hand = devices_by_hand(fingers, "VOUT", options.level, options.vdd, cards) + \
            branches_by_hand(capacitors(options.netlist), caps, fingers, "VOUT", options.vdd, cards,
                             *hand_mim(root))
    except LoadError as error:
        print(f"loads: {error}", file=sys.stderr)
        return 2
    text = table(parts, hand)
    print(text)
    if options.table:
        Path(options.table).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
