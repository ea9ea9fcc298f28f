"""Parallel fingers of an extracted netlist merged into one device each

Magic writes one device for every gate finger. ngspice builds a model for every instance of the kit's MOS
subcircuits, so a flat array of 5,000 fingers takes about 20 s to read and 2 GB of memory, against about
2 s for the same circuit with its parallel fingers merged. Fingers are parallel when their drain and
source (in either order), gate, body, kind, W, L and every other parameter agree. The merged device has
m equal to the fingers' total m, and the mean of their ad, as, pd and ps, so that each junction's area
and perimeter add up to the fingers' own. Every other line is kept as it stands.

What merging changes: each finger of the kit's models draws its own mismatch sample, so a merged netlist
is for corner runs; a row with samples keeps Magic's netlist (review row R32).
"""

import re
import sys
from pathlib import Path

# Kit subcircuits that are MOS devices: drain, gate, source, body, then the kind
MOS_KIND = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")
SIZE = ("w", "l")

# SPICE scale suffixes, longest first so that meg is not read as m
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


class MergeError(Exception):
    pass


def spice_number(text, where):
    """The value of a SPICE number with its scale suffix; anything else is refused."""
    match = NUMBER.match(text.lower())
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    if suffix:
        raise MergeError(f"{where}: {text!r} has an unknown scale suffix")
    return value


def mos_fields(fields, where):
    """Nets, kind and parameters of a MOS line, with drain and source in a fixed order; None for another line."""
    if len(fields) < 6 or not fields[0][:1] in "Xx" or not MOS_KIND.match(fields[5]):
        return None
    drain, gate, source, body, kind = fields[1:6]
    params = {}
    for item in fields[6:]:
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            raise MergeError(f"{where}: {item!r} is not NAME=VALUE")
        if name.lower() in params:
            raise MergeError(f"{where}: {name} is given twice")
        params[name.lower()] = value
    missing = [name for name in SIZE + JUNCTION if name not in params]
    if missing:
        raise MergeError(f"{where}: {kind} has no {', '.join(missing)}")
    numbers = {name: spice_number(params.pop(name), where) for name in JUNCTION}
    count = spice_number(params.pop("m", "1"), where)
    if count <= 0 or count != int(count):
        raise MergeError(f"{where}: m must be a whole number of 1 or more")
    if source < drain:
        drain, source = source, drain
        numbers = {"ad": numbers["as"], "as": numbers["ad"], "pd": numbers["ps"], "ps": numbers["pd"]}
    key = (drain, gate, source, body, kind, tuple(sorted(params.items())))
    return key, numbers, int(count)


def merge_lines(lines, origin="netlist"):
    """Lines and merged groups in their first place, within each subcircuit, and the finger and device counts."""
    for number, line in enumerate(lines, start=1):
        if line.strip().startswith("+"):
            raise MergeError(f"{origin}: line {number}: continuation lines are not read; Magic writes none")
    kept = []
    groups = {}
    before = 0
    for number, line in enumerate(lines, start=1):
        where = f"{origin}: line {number}"
        stripped = line.strip()
        head = stripped.split()[0].lower() if stripped else ""
        if head in (".subckt", ".ends"):
            groups = {}
        found = mos_fields(stripped.split(), where) if stripped and not stripped.startswith("*") else None
        if found is None:
            kept.append(line)
            continue
        key, numbers, count = found
        before += count
        group = groups.get(key)
        if group is None:
            group = groups[key] = {"key": key, "name": stripped.split()[0], "count": 0,
                                   **{name: 0.0 for name in JUNCTION}}
            kept.append(group)
        group["count"] += count
        for name in JUNCTION:
            group[name] += numbers[name] * count
    after = sum(1 for item in kept if not isinstance(item, str))
    return kept, before, after


def device_line(key, group):
    drain, gate, source, body, kind, params = key
    count = group["count"]
    text = " ".join(f"{name}={value}" for name, value in params)
    junctions = " ".join(f"{name}={group[name] / count:.9g}" for name in JUNCTION)
    return f"{group['name']} {drain} {gate} {source} {body} {kind} {text} {junctions} m={count}"


def merge_text(text, origin="netlist"):
    """Merged netlist text, with a first line naming its generator, and the device counts before and after."""
    lines = text.splitlines()
    if not any(line.strip().lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{origin}: no .subckt line")
    kept, before, after = merge_lines(lines, origin)
    if before == 0:
        raise MergeError(f"{origin}: no MOS device of the kit")
    out = [f"* Generated by tidal-prims merge from {origin}: parallel MOS fingers merged with m "
           f"({before} fingers, {after} devices)"]
    for item in kept:
        if isinstance(item, str):
            out.append(item)
        else:
            out.append(device_line(item["key"], item))
    return "\n".join(out) + "\n", before, after


def merge_file(source, target):
    source, target = Path(source), Path(target)
    try:
        text = source.read_text()
    except OSError as error:
        raise MergeError(f"{source}: {error.strerror}") from None
    merged, before, after = merge_text(text, str(source))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    return before, after
