"""Bias generator layout"""

import klayout.db as db

from ..circuit import Mos
from ..layout import Box, Canvas, moved
from ..primitives.common import TRACK_WIDTH
from ..tech import LABEL_DATATYPE, DesignError, refusal, snap_down
from .soa_layout import (CUT_INSET, EDGE, GAP, RISER_SPACE, RISER_WIDTH, Part, Risers, bridge, device_group, middle,
                         span)

# Device rows by name prefix, the first match winning
ROWS = (("core", "MP"), ("tail", "MD"), ("half", "MC"), ("start_p", "MS1"), ("start_n", "MS"))

# Metal 4 buses across the whole cell
BUS_WIDTH = {"VSS": 1400, "VDDB": 1400, "VCM": 500, "VBP": 1000}

# VBP takes the wake kick of every unit: its tracks get a metal 4 strip, its columns this width
WIDE = 1000
DROP_PITCH = 10000
VBP_COLUMNS = 3

# Internal nets that a bench sets on Magic's netlist, labelled in the top cell
NAMED = ("PB", "NB")


def device_rows(gen, circuit):
    """Each group of MOS devices that no primitive draws, as a row in its own ring."""
    groups = {name: [] for name, _ in ROWS}
    for item in circuit.devices:
        if isinstance(item, Mos):
            row = next(name for name, prefix in ROWS if item.name.startswith(prefix))
            groups[row].append(item)
    return {name: device_group(f"{gen.name}_{name}", devices) for name, devices in groups.items()}


def paste(canvas, drawn, trans):
    return Part(moved(drawn.bbox(), trans), canvas.paste(drawn, trans))


def joined_tracks(drawn, net, trans):
    """The labelled track of a net and the tracks of its length that metal 3 straps join to it, from the bottom."""
    track = drawn.pins[net][0][1]
    met2 = drawn.region("met2").merged()
    via2 = drawn.region("via2")
    seed = met2.interacting(db.Region(track.db()))
    straps = drawn.region("met3").interacting(via2 & seed)
    found = set()
    for polygon in (met2.interacting(via2.interacting(straps)) + seed).each():
        bounds = polygon.bbox()
        if (bounds.left, bounds.right, bounds.height()) == (track.x1, track.x2, TRACK_WIDTH):
            found.add(moved(Box(bounds.left, bounds.bottom, bounds.right, bounds.top), trans))
    return sorted(found, key=lambda box: box.y1)


def ring_side(resistor, trans):
    """The side of the resistor's ring that runs along its first segment, at the bottom once turned."""
    lower = resistor.pins["VSS"][0][1]
    return moved(Box(lower.x1, lower.y1, lower.x1 + lower.height, resistor.bbox().height - lower.y1), trans)


def strip_over(track):
    y = middle(track)
    return Box(track.x1, y - WIDE // 2, track.x2, y + WIDE // 2)


def wide_column(canvas, risers, net, stops, prefer=None, passing=()):
    """Draw a metal 3 column WIDE across through stops (box, layers), filling each crossing with cuts.

    A stop joins the box below (met2, by via 2) or above (met4, by via 3) or both. A passing box is joined the
    same way where the column lies wholly across it, and only passed over elsewhere.
    """
    x1 = max(box.x1 + WIDE // 2 for box, _ in stops)
    x2 = min(box.x2 - WIDE // 2 for box, _ in stops)
    if x1 > x2:
        raise DesignError(f"{canvas.name}: the stops of a {net} column share no x range")
    low = min(middle(box) for box, _ in stops) - TRACK_WIDTH // 2
    high = max(middle(box) for box, _ in stops) + TRACK_WIDTH // 2
    prefer = snap_down((x1 + x2) // 2 if prefer is None else prefer)
    x = risers.free_x(net, low, high, x1, x2, prefer, (), RISER_SPACE + (WIDE - RISER_WIDTH) // 2)
    column = canvas.rect("met3", Box(x - WIDE // 2, low, x + WIDE // 2, high))
    crossed = [(box, layers) for box, layers in passing
               if box.x1 <= column.x1 and column.x2 <= box.x2 and low < box.y1 and box.y2 < high]
    for box, layers in [*stops, *crossed]:
        reach = Box(column.x1, max(column.y1, box.y1), column.x2, min(column.y2, box.y2))
        for layer in layers:
            cut = "via2" if layer == "met2" else "via3"
            canvas.cuts(cut, reach.grown(-CUT_INSET[cut]))
    risers.keep_out(column, RISER_SPACE)
    return x


def drops(canvas, risers, net, track, strip):
    """Join a track to the metal 4 strip over it at every free place along it, one pitch apart."""
    count = max(1, track.width // DROP_PITCH)
    pitch = track.width // count
    placed = 0
    for index in range(count):
        try:
            wide_column(canvas, risers, net, [(track, ("met2", "met4")), (strip, ())],
                        track.x1 + pitch // 2 + index * pitch)
            placed += 1
        except DesignError:
            continue
    if not placed:
        raise DesignError(f"{canvas.name}: no room to join the {net} track at y = {middle(track)} to its strip")


def name_net(canvas, net, metal, box):
    """Put a bare text on a net, which names it in Magic's netlist without making it a port."""
    x, y = box.center
    canvas.cell.shapes(canvas.index(metal, LABEL_DATATYPE)).insert(db.Text(net, db.Trans(snap_down(x),
                                                                                       snap_down(y))))


def draw_bias(gen):
    circuit = gen.circuit()
    rows = device_rows(gen, circuit)
    mirror, resistor = gen.mirror.layout(), gen.resistor.layout()
    core, start_n, half, start_p, tail = (rows[name] for name in ("core", "start_n", "half", "start_p", "tail"))
    canvas = Canvas(gen.name)
    first = lambda drawn, net: drawn.pins[net][0][1]

    # Put the mirror at the bottom
    mirror_trans = db.Trans(EDGE, 0)
    parts = {"mirror": paste(canvas, mirror, mirror_trans)}

    # Place the core above it, the start-up NMOS beside it with PB at the core's height, then the pair half
    row_y = parts["mirror"].box.y2 + GAP
    start_dy = first(core, "PB").y1 - first(start_n, "PB").y1
    core_y = row_y + max(0, -start_dy)
    parts["core"] = paste(canvas, core, db.Trans(EDGE, core_y))
    parts["start_n"] = paste(canvas, start_n, db.Trans(parts["core"].box.x2 + GAP, core_y + start_dy))
    parts["half"] = paste(canvas, half, db.Trans(parts["start_n"].box.x2 + GAP, row_y))

    # Set the start-up PMOS over the start-up NMOS and the tail over the pair half
    upper_y = max(part.box.y2 for part in parts.values()) + GAP
    start_p_x = max(EDGE, parts["start_n"].box.x2 - start_p.bbox().width)
    if start_p_x + start_p.bbox().width + GAP > parts["half"].box.x1:
        raise refusal(gen.name, "start_p.fingers", gen.start_p.fingers,
                      f"the start-up PMOS row is {start_p.bbox().width / 1000:g} um long, and must fit over the "
                      f"core and the start-up NMOS ({(parts['start_n'].box.x2 - EDGE) / 1000:g} um) so that the "
                      "tail can sit over the pair half")
    parts["start_p"] = paste(canvas, start_p, db.Trans(start_p_x, upper_y))
    parts["tail"] = paste(canvas, tail, db.Trans(parts["half"].box.x1, upper_y))

    # Turn the resistor on its side at the left of the start-up PMOS, or above it where it is too long for that
    length = resistor.bbox().height
    resistor_y = upper_y if EDGE + length + GAP <= start_p_x else parts["start_p"].box.y2 + GAP
    resistor_trans = db.Trans(db.Trans.R90, EDGE + length, resistor_y)
    parts["resistor"] = paste(canvas, resistor, resistor_trans)
    right = max(part.box.x2 for part in parts.values()) + EDGE
    top = max(part.box.y2 for part in parts.values())
    track = lambda part, net: parts[part].track(net)

    # Bridge PB and NB from the core to the start-up NMOS where they meet
    level = lambda part, net: (track(part, net).y1, track(part, net).y2)
    across = [net for net in NAMED if level("core", net) == level("start_n", net)]
    for net in across:
        bridge(canvas, track("core", net), track("start_n", net))

    # Lay the buses: VSS along the bottom, VBP over the mirror's output, VCM above the mirror, VDDB along the top
    output = joined_tracks(mirror, "D2", mirror_trans)
    centres = {"VSS": BUS_WIDTH["VSS"] // 2, "VBP": middle(output[0]),
               "VCM": snap_down((parts["mirror"].box.y2 + row_y) // 2), "VDDB": top - BUS_WIDTH["VDDB"] // 2}
    buses = {net: canvas.rect("met4", Box(0, y - BUS_WIDTH[net] // 2, right, y - BUS_WIDTH[net] // 2 + BUS_WIDTH[net]))
             for net, y in centres.items()}

    # Cover the mirror's other output rows and MC's drains with metal 4, each mirror strip tied to the bus at its ends
    strips = [(output[0], buses["VBP"])]
    for row_track in output[1:]:
        strip = canvas.rect("met4", strip_over(row_track))
        strips.append((row_track, strip))
        for x in (strip.x1, strip.x2 - WIDE):
            canvas.rect("met4", Box(x, buses["VBP"].y1, x + WIDE, strip.y2))
    drain = track("half", "VBP")
    strips.append((drain, canvas.rect("met4", strip_over(drain))))

    # Take MC's drains down to the VBP bus in wide columns, then join every strip to its track
    risers = Risers(canvas)
    count = max(1, min(VBP_COLUMNS, drain.width // DROP_PITCH))
    passing = [(row_track, ("met2", "met4")) for row_track, _ in strips[1:-1]]
    for index in range(count):
        wide_column(canvas, risers, "VBP", [(drain, ("met2", "met4")), (buses["VBP"], ("met4",))],
                    drain.x1 + (2 * index + 1) * drain.width // (2 * count), passing)
    for row_track, strip in strips:
        drops(canvas, risers, "VBP", row_track, strip)

    stop = lambda box, layer="met2": (middle(box), layer, span(box))
    to_bus = lambda net, box, layer="met2": risers.column(net, [stop(box, layer), stop(buses[net], "met4")])

    # Join the core to the mirror, and to the start-up NMOS where no bridge did
    risers.column("NB", [stop(track("mirror", "D0")), stop(track("core", "NB"))])
    risers.column("PB", [stop(track("mirror", "D1")), stop(track("core", "PB"))])
    for net in NAMED:
        if net not in across:
            risers.column(net, [stop(track("core", net)), stop(track("start_n", net))])

    # Join the start-up rows, the resistor and the output stack
    risers.column("SU", [stop(track("start_n", "SU")), stop(track("start_p", "SU"))])
    risers.column("RS", [stop(track("core", "RS")), stop(track("resistor", "N1"), "met1")])
    risers.column("VBP", [stop(track("tail", "VBP")), stop(drain)])
    risers.column("X", [stop(track("half", "X")), stop(track("tail", "X"))])
    to_bus("VCM", track("half", "VCM"))

    # Tie the rails, the resistor's ring away from its corners
    for part in ("mirror", "start_n", "start_p"):
        to_bus("VSS", track(part, "VSS"))
    side = ring_side(resistor, resistor_trans)
    corner = 2 * RISER_WIDTH
    risers.column("VSS", [(middle(side), "met1", (side.x1 + corner, side.x2 - corner)), stop(buses["VSS"], "met4")])
    for part in ("core", "half", "tail", "start_p"):
        to_bus("VDDB", track(part, "VDDB"))
    to_bus("VDDB", track("resistor", "N0"), "met1")

    for net in NAMED:
        name_net(canvas, net, "met2", track("core", net))
    for net in gen.ports:
        canvas.pin(net, "met4", buses[net])
    return canvas.normalised()
