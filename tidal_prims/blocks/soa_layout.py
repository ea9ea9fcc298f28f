"""SOA unit and array layout"""

import dataclasses

import klayout.db as db

from ..circuit import Instance
from ..layout import Box, Canvas, Island, connect_columns, mos_row, moved, strap, tracks
from ..primitives import ResArray
from ..primitives.mirror import STRAP_PITCH
from ..primitives.common import TRACK_SPACE, TRACK_START_DOWN, TRACK_START_UP, TRACK_WIDTH, body, guard, inside, label
from ..tech import DEVICES, GRID, RULES, DesignError, refusal, resistor, snap_down, snap_up, to_nm

# Room between parts: nwell.2a between two wells, with a little to spare
GAP = 1300

# Half a gap at the left and right, so that units abut in the array
EDGE = 700

# Metal 3 columns that join the parts' tracks to each other and to the buses
RISER_WIDTH = 400
RISER_SPACE = RULES["m3.2"]

# A column as short as one via stack still keeps the 0.24 um2 of metal 3 area (m3.6)
RISER_LEAST = 600

# Metal 4 buses across the whole unit, from the bottom up, with their widths and the space above each.
# VG and VOUT are narrow and keep wide spaces, because every unit adds its buses to the loop's own node.
BUSES = (("VSS", 1400, 3000), ("VG", 400, 3000), ("VCM", 500, 400), ("VBP", 500, 400), ("VDDA", 1400, 3000),
         ("VOUT", 400, 0))
BUS_START = 500

# Columns of the high-impedance and input nets keep this far from their neighbours
QUIET_SPACE = 700
QUIET = ("VG", "VCM", "STAGE1", "MIRROR", "ZERO", "CMILLER")

# Pins of the dummy unit and the rails that hold it off
TIED = {"VCM": "VSS", "VG": "VSS", "VOUT": "VSS", "VBP": "VDDA", "EN": "VSS", "ENB": "VDDA"}

# Miller capacitor: metal 4 plate inside capm, stub to the nulling resistor
PLATE_INSET = 150
STUB_WIDTH = 500

STAGE2_TRACK_REACH = 400


@dataclasses.dataclass
class Part:
    """A drawn part pasted into the unit: where it landed and its port tracks there."""
    box: Box
    pins: dict

    def track(self, net):
        return self.pins[net][0][1]


def bus_rows(start):
    """Bottom and top of every bus, laid upwards from start."""
    rows, y = {}, start
    for net, width, space in BUSES:
        rows[net] = (y, y + width)
        y += width + space
    return rows


def span(box, margin=RISER_WIDTH // 2):
    """Range of riser centres that keep a via inside a track or bus."""
    return box.x1 + margin, box.x2 - margin


def middle(box):
    return snap_down((box.y1 + box.y2) // 2)


class Risers:
    """Vertical metal 3 columns, each placed clear of the metal 3 drawn before it."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.blocked = []
        for polygon in canvas.region("met3").merged().each():
            bounds = polygon.bbox()
            self.blocked.append((Box(bounds.left, bounds.bottom, bounds.right, bounds.top), RISER_SPACE, None))

    def keep_out(self, box, clearance, key=None):
        self.blocked.append((box, clearance, key))

    def free_x(self, net, low, high, x1, x2, prefer, through, space):
        """The centre nearest prefer, from x1 to x2, where a column from low to high keeps its clearances."""
        half = RISER_WIDTH // 2
        closed = []
        for box, clearance, key in self.blocked:
            if key is not None and key in through:
                continue
            clearance = max(clearance, space) if key is None else clearance
            if box.y1 - clearance >= high or box.y2 + clearance <= low:
                continue
            closed.append((box.x1 - clearance - half, box.x2 + clearance + half))
        closed.sort()
        openings, start = [], x1
        for left, right in closed:
            if left >= start:
                openings.append((start, min(left, x2)))
            start = max(start, right)
            if start > x2:
                break
        if start <= x2:
            openings.append((start, x2))
        best = None
        for left, right in openings:
            left, right = snap_up(left), snap_down(right)
            if left > right:
                continue
            x = min(max(prefer, left), right)
            if best is None or abs(x - prefer) < abs(best - prefer):
                best = x
        if best is None:
            raise DesignError(f"{self.canvas.name}: no room for a metal 3 column of {net} from x = {x1} to {x2}, "
                              f"y = {low} to {high}")
        return best

    def column(self, net, stops, prefer=None, through=()):
        """Draw one column through stops (y, layer, (x1, x2)), with a via down or up to the layer at each stop.

        A stop on metal 3 only stretches the column to it, for joining a plate of the same net.
        """
        x1 = max(stop[2][0] for stop in stops)
        x2 = min(stop[2][1] for stop in stops)
        if x1 > x2:
            raise DesignError(f"{self.canvas.name}: the stops of a {net} column share no x range")
        low = min(stop[0] for stop in stops) - RISER_WIDTH // 2
        high = max(stop[0] for stop in stops) + RISER_WIDTH // 2
        if high - low < RISER_LEAST:
            low, high = (low + high) // 2 - RISER_LEAST // 2, (low + high) // 2 + RISER_LEAST // 2
        prefer = snap_down((x1 + x2) // 2 if prefer is None else prefer)
        space = QUIET_SPACE if net in QUIET else RISER_SPACE
        x = self.free_x(net, low, high, x1, x2, prefer, through, space)
        box = self.canvas.rect("met3", Box(x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, high))
        for y, layer, _ in stops:
            if layer == "met4":
                self.canvas.via(x, y, "met3", "met4")
            elif layer in ("met1", "met2"):
                self.canvas.via(x, y, layer, "met3")
        self.keep_out(box, space)
        return x

    def first_column(self, net, start, targets, **options):
        """Draw a column from start to the first target it can reach, and return its x."""
        for target in targets[:-1]:
            try:
                return self.column(net, [start, target], **options)
            except DesignError:
                continue
        return self.column(net, [start, targets[-1]], **options)


# Parts that no primitive draws

def second_stage(unit):
    """Second-stage NMOS fingers with a shorted dummy at each end, in its own p-tap ring."""
    stage2 = unit.stage2
    w = to_nm(stage2.w, unit.name, "stage2.w")
    l = to_nm(stage2.l, unit.name, "stage2.l")
    fingers = stage2.fingers
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise refusal(unit.name, "stage2.fingers", fingers, "must be an even whole number, so that each pair of "
                      "fingers shares its drain")
    canvas = Canvas(f"{unit.name}_stage2")
    nodes = ["VSS", "VSS"] + ["VOUT", "VSS"] * (fingers // 2) + ["VSS"]
    gates = ["VSS"] + ["STAGE1"] * fingers + ["VSS"]
    row = mos_row(canvas, "n", w, l, [Island(tuple(nodes), tuple(gates))], 0, 0)

    # Drains and the rail above the row, the gate and the dummies' rail below
    left, right = row.diffusion.x1 - STAGE2_TRACK_REACH, row.diffusion.x2 + STAGE2_TRACK_REACH
    placed = tracks(["VSS", "VOUT"], left, right, row.diffusion.y2 + TRACK_START_UP, TRACK_WIDTH, TRACK_SPACE, True)
    placed += tracks(["STAGE1", "VSS"], left, right, row.diffusion.y1 - TRACK_START_DOWN, TRACK_WIDTH, TRACK_SPACE,
                     False)
    connect_columns(canvas, row.columns, placed)

    inner = inside(canvas, row.diffusion)
    guard(canvas, "n", inner, placed, "VSS")
    label(canvas, placed, ("VOUT", "STAGE1", "VSS"))
    return canvas.normalised()


def nulling_resistor(unit):
    """The nulling resistor as one segment between two shorted dummies in a p-tap ring: N0 is ZERO, N1 STAGE1."""
    kind = resistor(unit.rz_kind, unit.name)
    return ResArray(f"{unit.name}_rz", 1, kind.w / 1000, unit.rz_l).layout()


def miller_capacitor(canvas, x, y, w, l):
    """Draw the MIM with its metal 3 bottom plate and metal 4 top plate; return capm, bottom and top."""
    capm = canvas.rect("capm", Box(x, y, x + w, y + l))
    bottom = canvas.rect("met3", capm.grown(RULES["capm.3"]))
    top = canvas.rect("met4", capm.grown(-PLATE_INSET))
    canvas.cuts("via3", capm.grown(-PLATE_INSET - RULES["m4.3"]))
    return capm, bottom, top


def bridge(canvas, left, right):
    """Join two tracks at one height in metal 2, across the rings of their parts."""
    if (left.y1, left.y2) != (right.y1, right.y2):
        raise DesignError(f"{canvas.name}: tracks {left} and {right} are not at one height")
    canvas.rect("met2", Box(left.x2 - TRACK_WIDTH, left.y1, right.x1 + TRACK_WIDTH, left.y2))


# Unit

def draw_unit(unit, tied=None):
    """Draw the unit; with tied, each pin named there joins that rail instead, and its bus only passes through."""
    tied = tied or {}
    canvas = Canvas(f"{unit.name}_tied" if tied else unit.name)
    pair, load, sources, strip, miller = (part.layout() for part in (unit.pair, unit.load, unit.sources, unit.strip,
                                                                     unit.miller))
    stage2, rz = second_stage(unit), nulling_resistor(unit)
    cc_w, cc_l = to_nm(unit.cc_w, unit.name, "cc_w"), to_nm(unit.cc_l, unit.name, "cc_l")
    enclosure = RULES["capm.3"]
    first = lambda drawn, net: drawn.pins[net][0][1]

    # Lay out the top row across: pair, load, second stage, Miller capacitor
    pair_x = EDGE
    load_x = pair_x + pair.bbox().width + GAP
    stage2_x = load_x + load.bbox().width + GAP
    capm_x = stage2_x + stage2.bbox().width + GAP + enclosure

    # Raise the load so that its drains meet the pair's, and the second stage so that its gate meets STAGE1
    load_dy = first(pair, "DA").y1 - first(load, "D0").y1
    stage2_dy = load_dy + first(load, "D1").y1 - first(stage2, "STAGE1").y1
    lowest = min(0, load_dy, stage2_dy)

    # Place the strip at the bottom, with the nulling resistor turned beside it, its STAGE1 end on the strip's track
    parts = {"strip": Part(Box(EDGE, 0, EDGE + strip.bbox().width, strip.bbox().height),
                           canvas.paste(strip, db.Trans(EDGE, 0)))}
    stage1 = parts["strip"].track("STAGE1")
    n0, n1 = first(rz, "N0"), first(rz, "N1")
    rz_width, rz_height = rz.bbox().width, rz.bbox().height
    rz_y = middle(stage1) - (n1.x1 + n1.x2) // 2
    rz_right = max(capm_x + cc_w // 4 + (n0.y1 + n0.y2) // 2, parts["strip"].box.x2 + GAP + rz_height)
    parts["rz"] = Part(Box(rz_right - rz_height, rz_y, rz_right, rz_y + rz_width),
                       canvas.paste(rz, db.Trans(db.Trans.R90, rz_right, rz_y)))

    # Place the sources above, then the top row
    sources_y = max(part.box.y2 for part in parts.values()) + GAP
    parts["sources"] = Part(Box(EDGE, sources_y, EDGE + sources.bbox().width, sources_y + sources.bbox().height),
                            canvas.paste(sources, db.Trans(EDGE, sources_y)))
    pair_y = parts["sources"].box.y2 + GAP - lowest
    for name, drawn, x, y in (("pair", pair, pair_x, pair_y), ("load", load, load_x, pair_y + load_dy),
                              ("stage2", stage2, stage2_x, pair_y + stage2_dy)):
        parts[name] = Part(Box(x, y, x + drawn.bbox().width, y + drawn.bbox().height),
                           canvas.paste(drawn, db.Trans(x, y)))

    # Place the Miller switch above the buses, and the capacitor above it, so that CMILLER stays short
    band = bus_rows(parts["strip"].track("EN").y2 + BUS_START)
    miller_y = max(high for _, high in band.values()) + GAP
    parts["miller"] = Part(Box(capm_x, miller_y, capm_x + miller.bbox().width, miller_y + miller.bbox().height),
                           canvas.paste(miller, db.Trans(capm_x, miller_y)))
    capm_y = max(pair_y + lowest + enclosure, parts["miller"].box.y2 + GAP + RISER_LEAST)
    risers = Risers(canvas)
    capm, bottom, top = miller_capacitor(canvas, capm_x, capm_y, cc_w, cc_l)
    risers.keep_out(capm, RULES["capm.11"], "capm")
    risers.keep_out(bottom, RISER_SPACE, "capm")
    right = max(max(part.box.x2 for part in parts.values()), bottom.x2) + EDGE

    # Join the top row's tracks straight across, and STAGE1 from the strip to the resistor
    track = lambda part, net: parts[part].track(net)
    bridge(canvas, track("pair", "DA"), track("load", "D0"))
    bridge(canvas, track("pair", "DB"), track("load", "D1"))
    bridge(canvas, track("load", "D1"), track("stage2", "STAGE1"))
    head = track("rz", "N1")
    head_x = snap_down((head.x1 + head.x2) // 2)
    canvas.rect("met2", Box(stage1.x2 - TRACK_WIDTH, stage1.y1, head_x + TRACK_WIDTH // 2, stage1.y2))
    canvas.via(head_x, middle(stage1), "met1", "met2")

    # Lay the buses across the unit above the strip's enable tracks
    buses = {net: canvas.rect("met4", Box(0, low, right, high)) for net, (low, high) in band.items()}

    # Route the columns, the most constrained first
    stop = lambda box, layer="met2": (middle(box), layer, span(box))
    to_bus = lambda net, box, layer="met2": risers.column(net, [stop(box, layer),
                                                                stop(buses[tied.get(net, net)], "met4")])
    risers.column("MIRROR", [stop(track("pair", "DA")), stop(track("strip", "MIRROR"))])
    risers.column("STAGE1", [stop(track("pair", "DB")), stop(track("strip", "STAGE1"))])
    risers.column("TAIL", [stop(track("pair", "S")), stop(track("sources", "D0"))])
    to_bus("VG", track("pair", "GA"))
    to_bus("VCM", track("pair", "GB"))
    to_bus("VDDA", track("pair", "VDD"))

    # Drop ZERO from the Miller switch onto the resistor's far end, running the switch's track out over it if need be
    zero, tail = track("miller", "ZERO"), track("rz", "N0")
    tail_x = snap_down((tail.x1 + tail.x2) // 2)
    if not zero.x1 + RISER_WIDTH <= tail_x <= zero.x2 - RISER_WIDTH:
        zero = Box(min(zero.x1, tail_x - RISER_WIDTH), zero.y1, max(zero.x2, tail_x + RISER_WIDTH), zero.y2)
        canvas.rect("met2", zero)
    risers.column("ZERO", [stop(zero), stop(tail, "met1")])

    # Take VOUT up from its bus to a via below the capacitor, then in metal 4 onto the top plate
    via_y = snap_down(capm.y1 - RULES["capm.11"] - RISER_WIDTH // 2 - GRID)
    bus = stop(buses[tied.get("VOUT", "VOUT")], "met4")
    plate = risers.column("VOUT", [bus, (via_y, "met4", bus[2])], prefer=capm.x1 + cc_w // 4)
    entry = min(max(plate, top.x1 + STUB_WIDTH // 2), top.x2 - STUB_WIDTH // 2)
    canvas.rect("met4", Box(min(plate, entry) - STUB_WIDTH // 2, via_y - STUB_WIDTH // 2,
                            max(plate, entry) + STUB_WIDTH // 2, via_y + STUB_WIDTH // 2))
    canvas.rect("met4", Box(entry - STUB_WIDTH // 2, via_y - STUB_WIDTH // 2, entry + STUB_WIDTH // 2,
                            top.y1 + STUB_WIDTH))

    # Drop the bottom plate onto the Miller switch's CMILLER track
    cmiller = track("miller", "CMILLER")
    risers.column("CMILLER", [(bottom.y1 + RISER_WIDTH, "met3", span(bottom)), stop(cmiller)],
                  prefer=bottom.x2, through=("capm",))

    # Feed the Miller switch: ENB from the strip's track, run out beneath the resistor, and VDDA from its bus
    enb = track("strip", "ENB")
    miller_enb = track("miller", "ENB")
    canvas.rect("met2", Box(enb.x2 - TRACK_WIDTH, enb.y1, miller_enb.x2, enb.y2))
    risers.column("ENB", [(middle(enb), "met2", span(miller_enb)), stop(miller_enb)])
    to_bus("VDDA", track("miller", "VDDA"))

    # Drop the second stage's drains onto the sources' VOUT track, or else onto the bus
    d1 = track("sources", "D1")
    vout_bus = stop(buses[tied.get("VOUT", "VOUT")], "met4")
    risers.first_column("VOUT", stop(track("stage2", "VOUT")), [stop(d1), vout_bus])
    to_bus("VOUT", d1)

    # Tie the rails and the remaining strip nets
    to_bus("VSS", track("stage2", "VSS"))
    to_bus("VSS", track("load", "VSS"))
    risers.column("PGATE", [stop(track("sources", "G")), stop(track("strip", "PGATE"))])
    to_bus("VDDA", track("sources", "VDD"))
    to_bus("VDDA", track("strip", "VDDA"))
    to_bus("VSS", track("strip", "VSS"))
    to_bus("VBP", track("strip", "VBP"))
    ring = track("rz", "VSS")
    side = snap_down((ring.x1 + ring.x2) // 2)
    # Keep the via's pad clear of the ring's corners, where a pad wider than the ring leaves a notch
    ring_y = min(max(middle(buses["VSS"]), ring.y1 + 2 * RISER_WIDTH), ring.y2 - 2 * RISER_WIDTH)
    risers.column("VSS", [(ring_y, "met1", (side, side)), stop(buses["VSS"], "met4")])

    # Bring EN and ENB down to the unit's lower edge
    for net in ("EN", "ENB"):
        enable = track("strip", net)
        if net in tied:
            to_bus(net, enable)
            continue
        x = risers.column(net, [stop(enable), (RISER_WIDTH // 2, "met3", span(enable))], prefer=enable.x1)
        canvas.pin(net, "met3", Box(x - RISER_WIDTH // 2, 0, x + RISER_WIDTH // 2, middle(enable)))
    for net, bus in buses.items():
        canvas.pin(net, "met4", bus)
    return canvas.normalised()


# Enable gates

def device_group(name, devices):
    """MOS devices of one kind, W and L in a row, an island each between a shorted dummy finger at both ends.

    Sources and drains get tracks above the row and gates below it, the rail on both sides, all labelled.
    """
    dummies = [item for item in devices if item.shorted]
    members = [item for item in devices if not item.shorted]
    sizes = {(item.kind, item.w, item.l) for item in devices}
    if len(sizes) != 1 or len(dummies) != 1 or dummies[0].m != 2 or not members:
        raise DesignError(f"{name}: a device row needs devices of one kind, W and L and one shorted dummy of m = 2")
    kind, w, l = sizes.pop()
    polarity, rail = DEVICES[kind].polarity, dummies[0].drain
    if any(item.body != rail for item in members):
        raise DesignError(f"{name}: every device of the row must have its body on {rail}")

    # Draw the islands, sources on the outer contacts
    canvas = Canvas(name)
    islands = [Island((rail, rail), (rail,))]
    for item in members:
        nodes = [item.source if index % 2 == 0 else item.drain for index in range(item.m + 1)]
        islands.append(Island(tuple(nodes), (item.gate,) * item.m))
    islands.append(Island((rail, rail), (rail,)))
    row = mos_row(canvas, polarity, w, l, islands, 0, 0)

    # Place a track a net and join the columns
    ends = [net for item in members for net in (item.drain, item.source)]
    up = [*dict.fromkeys(net for net in ends if net != rail), rail]
    down = [*dict.fromkeys(item.gate for item in members if item.gate != rail), rail]
    strapped = [net for net in up if net in down and net != rail]
    left = row.diffusion.x1 - max(STAGE2_TRACK_REACH, STRAP_PITCH * len(strapped) + STRAP_PITCH // 2)
    right = row.diffusion.x2 + STAGE2_TRACK_REACH
    placed = tracks(up, left, right, row.diffusion.y2 + TRACK_START_UP, TRACK_WIDTH, TRACK_SPACE, True)
    placed += tracks(down, left, right, row.diffusion.y1 - TRACK_START_DOWN, TRACK_WIDTH, TRACK_SPACE, False)
    connect_columns(canvas, row.columns, placed)

    # Strap each net that drives a gate of its own row, from its gate track to its drain track, at the left end
    for index, net in enumerate(strapped):
        low, high = (next(track for track in placed if track.net == net and track.box.y1 < row.diffusion.y1),
                     next(track for track in placed if track.net == net and track.box.y1 > row.diffusion.y2))
        strap(canvas, row.diffusion.x1 - STRAP_PITCH * (index + 1), low, high)

    inner = inside(canvas, row.diffusion)
    body(canvas, polarity, inner)
    guard(canvas, polarity, inner, placed, rail)
    label(canvas, placed, dict.fromkeys(track.net for track in placed))
    return canvas.normalised()


def enable_subcircuit(array):
    return next(item.cell for item in array.circuit().devices
                if isinstance(item, Instance) and item.cell.name == array.enable_name)


def enable_cell(array):
    """One bit's enable gates: the NMOS row under the PMOS row, each in its ring, joined by metal 3 columns.

    The pins are the NMOS row's tracks of E, EN, ENB and VSS and the PMOS row's VDDA track, each free to leave
    the cell sideways in metal 2.
    """
    gates = enable_subcircuit(array)
    canvas = Canvas(gates.name)
    groups = {polarity: [item for item in gates.devices if DEVICES[item.kind].polarity == polarity]
              for polarity in ("n", "p")}
    lower = device_group(f"{gates.name}_n", groups["n"])
    upper = device_group(f"{gates.name}_p", groups["p"])
    rows = {"n": Part(lower.bbox(), canvas.paste(lower))}
    y = lower.bbox().height + GAP
    rows["p"] = Part(moved(upper.bbox(), db.Trans(0, y)), canvas.paste(upper, db.Trans(0, y)))

    # Join the nets that both rows use
    risers = Risers(canvas)
    for net in rows["n"].pins:
        if net in rows["p"].pins:
            low, high = rows["n"].track(net), rows["p"].track(net)
            risers.column(net, [(middle(low), "met2", span(low)), (middle(high), "met2", span(high))])

    for net in ("E", "EN", "ENB", "VSS"):
        canvas.pin(net, "met2", rows["n"].track(net))
    canvas.pin("VDDA", "met2", rows["p"].track("VDDA"))
    return canvas.normalised()


# Array

# Metal 3 spines at both sides that join the rows' buses, with their widths
SPINES = (("VSS", 2000, 3000), ("VG", 500, 3000), ("VCM", 500, 500), ("VBP", 500, 500), ("VDDA", 2000, 3000),
          ("VOUT", 500, 0))

# Enable lines: metal 3 spines from the gates and metal 4 lines in the channel below each row of units
LINE_WIDTH = 400
LINE_PITCH = 800
CHANNEL_MARGIN = 800

# Cut insets inside the overlap of two metals: the larger of the two enclosures
CUT_INSET = {"via2": RULES["via2.4a"], "via3": RULES["via3.5"]}


def cut_fill(canvas, cut, box):
    """Fill the overlap of two metals with cuts."""
    canvas.cuts(cut, box.grown(-CUT_INSET[cut]))


def overlap(first, second):
    return Box(max(first.x1, second.x1), max(first.y1, second.y1), min(first.x2, second.x2),
               min(first.y2, second.y2))


def lay_spines(spines, side, x):
    """Put the bus spines of one side side by side from x; return the right edge of the last."""
    for net, width, space in SPINES:
        spines[side, net] = (x, x + width)
        x += width + space
    return x


def grid_of(array):
    """Rows and columns of the array's placement."""
    placed = array.placement
    return max(item.row for item in placed) + 1, max(item.column for item in placed) + 1


def draw_array(array):
    canvas = Canvas(array.name)
    unit, dummy, gates = draw_unit(array.unit), draw_unit(array.unit, TIED), enable_cell(array)
    unit_box, gates_box = unit.bbox(), gates.bbox()
    rows, columns = grid_of(array)
    bits_in_row = [sorted({item.bit for item in array.placement if item.row == row and item.bit is not None})
                   for row in range(rows)]
    lines = 2 * max(len(bits) for bits in bits_in_row)
    channel = 2 * CHANNEL_MARGIN + lines * LINE_PITCH
    pitch_y = unit_box.height + channel

    # Columns across: enable gates, their spines, the left bus spines, the units, the right bus spines
    x = EDGE + gates_box.width + GAP
    enable_x = {}
    for bit in range(array.bits):
        for net in (f"ON{bit}", f"OFF{bit}"):
            enable_x[net] = x + LINE_WIDTH // 2
            x += LINE_PITCH
    spines = {}
    left = lay_spines(spines, "left", x + GAP)
    units_x = left + GAP
    lay_spines(spines, "right", units_x + columns * unit_box.width + GAP)

    # Place the units, the dummy held off by its own wiring
    height = rows * pitch_y
    placed = {}
    for item in array.placement:
        x, y = units_x + item.column * unit_box.width, channel + item.row * pitch_y
        canvas.place(unit if item.bit is not None else dummy, x, y)
        placed[item.row, item.column] = (item, x, y)

    # Run each row's buses out to the spines and join them there
    bus_nets = [net for net, _, _ in SPINES]
    for row in range(rows):
        y = channel + row * pitch_y
        for net in bus_nets:
            bus = moved(unit.pins[net][0][1], db.Trans(units_x, y))
            for side in ("left", "right"):
                x1, x2 = spines[side, net]
                reach = Box(x1, bus.y1, units_x, bus.y2) if side == "left" else \
                    Box(units_x + columns * unit_box.width, bus.y1, x2, bus.y2)
                canvas.rect("met4", reach)
                cut_fill(canvas, "via3", overlap(reach, Box(x1, bus.y1, x2, bus.y2)))
    for (side, net), (x1, x2) in spines.items():
        spine = canvas.rect("met3", Box(x1, 0, x2, height))
        canvas.pin(net, "met3", spine)

    # Drop every unit's EN and ENB onto its bit's line in the channel below its row
    line_y, reach = {}, {}
    for row, bits in enumerate(bits_in_row):
        nets = [net for bit in bits for net in (f"ON{bit}", f"OFF{bit}")]
        for index, net in enumerate(nets):
            line_y[row, net] = row * pitch_y + CHANNEL_MARGIN + LINE_PITCH // 2 + index * LINE_PITCH
    for (row, _), (item, x, y) in placed.items():
        if item.bit is None:
            continue
        for pin, net in (("EN", f"ON{item.bit}"), ("ENB", f"OFF{item.bit}")):
            stub = unit.pins[pin][0][1]
            stub_x = x + (stub.x1 + stub.x2) // 2
            target = line_y[row, net]
            canvas.rect("met3", Box(stub_x - RISER_WIDTH // 2, target - RISER_WIDTH // 2, stub_x + RISER_WIDTH // 2,
                                    y + RISER_WIDTH))
            canvas.via(stub_x, target, "met3", "met4")
            reach[row, net] = max(reach.get((row, net), 0), stub_x + RISER_WIDTH // 2)

    # Run the lines from their spines to the last unit that takes them
    for (row, net), y in line_y.items():
        canvas.rect("met4", Box(enable_x[net] - LINE_WIDTH // 2, y - LINE_WIDTH // 2, reach[row, net],
                                y + LINE_WIDTH // 2))
        canvas.via(enable_x[net], y, "met3", "met4")

    # Stack the enable gates at the left, centred on the array, and wire them to the spines and pins
    stack = array.bits * gates_box.height + (array.bits - 1) * GAP
    start = snap_down((height - stack) // 2)
    for bit in range(array.bits):
        y = start + bit * (gates_box.height + GAP)
        canvas.place(gates, EDGE, y)
        track = lambda net: moved(gates.pins[net][0][1], db.Trans(EDGE, y))
        entry = track("E")
        canvas.rect("met2", Box(0, entry.y1, entry.x1 + TRACK_WIDTH, entry.y2))
        canvas.pin(f"EN{bit}", "met2", Box(0, entry.y1, EDGE, entry.y2))
        for net, target in (("EN", f"ON{bit}"), ("ENB", f"OFF{bit}")):
            out = track(net)
            x = enable_x[target]
            canvas.rect("met2", Box(out.x2 - TRACK_WIDTH, out.y1, x + LINE_WIDTH // 2, out.y2))
            rows_used = [line_y[row, target] for row in range(rows) if (row, target) in line_y]
            low, high = min(rows_used + [middle(out)]), max(rows_used + [middle(out)])
            canvas.rect("met3", Box(x - LINE_WIDTH // 2, low - LINE_WIDTH // 2, x + LINE_WIDTH // 2,
                                    high + LINE_WIDTH // 2))
            canvas.via(x, middle(out), "met2", "met3")
        for net in ("VSS", "VDDA"):
            out = track(net)
            x1, x2 = spines["left", net]
            reach = canvas.rect("met2", Box(out.x2 - TRACK_WIDTH, out.y1, x2, out.y2))
            cut_fill(canvas, "via2", overlap(reach, Box(x1, out.y1, x2, out.y2)))
    return canvas.normalised()
