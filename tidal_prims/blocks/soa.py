"""Switchable op-amp unit and array"""

import dataclasses

from ..circuit import Instance, Mim, Mos, Resistor, Subcircuit
from ..primitives import Mirror, Pair, Strip, Switch
from ..primitives.common import check_name
from ..tech import KIT, DesignError, capacitor, check_kit, device, refusal, resistor, to_nm

UNIT_PORTS = ("VCM", "VG", "VOUT", "VBP", "EN", "ENB", "VDDA", "VSS")
STRIP_PORTS = ("PGATE", "VBP", "MIRROR", "STAGE1", "EN", "ENB", "VDDA", "VSS")
MILLER_PORTS = ("CMILLER", "ZERO", "ENB", "VDDA")
ENABLE_PORTS = ("E", "EN", "ENB", "VDDA", "VSS")
N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"

# Every PMOS that is off with VDDA on its source is at least this long (review row R1)
LONG_L = 1.0

# Operating point: tail current at tt, which the bias follows as 1/R^2 over the corners, and VCM
TAIL_UA = 12.0
VCM = 0.4

LEAST_BITS = 2
MOST_BITS = 8


@dataclasses.dataclass(frozen=True)
class Fingers:
    """A group of equal fingers of one MOS device: finger width and length in um, and the finger count."""
    w: float
    l: float
    fingers: int


def check_fingers(owner, field, group, kind):
    """Refuse a finger group that is not drawable as kind, and return its W and L in nm."""
    if not isinstance(group, Fingers):
        raise refusal(owner, field, group, "must be a Fingers (w, l, fingers)")
    spec = device(kind, owner)
    w_nm = to_nm(group.w, owner, f"{field}.w")
    l_nm = to_nm(group.l, owner, f"{field}.l")
    if w_nm < spec.min_w:
        raise refusal(owner, f"{field}.w", group.w, f"must be {spec.min_w / 1000:g} um or more for {kind} "
                                                    "(difftap.2)")
    if not spec.min_l <= l_nm <= spec.max_l:
        raise refusal(owner, f"{field}.l", group.l,
                      f"must lie from {spec.min_l / 1000:g} to {spec.max_l / 1000:g} um for {kind}")
    if isinstance(group.fingers, bool) or not isinstance(group.fingers, int) or group.fingers < 1:
        raise refusal(owner, f"{field}.fingers", group.fingers, "must be a whole number of 1 or more")
    return w_nm, l_nm


def check_long(owner, field, l_um, why):
    """Refuse a PMOS shorter than LONG_L that is off with VDDA on its source (review row R1)."""
    if round(l_um * 1000) < round(LONG_L * 1000):
        raise refusal(owner, field, l_um,
                      f"must be {LONG_L:g} um or more, because {why} is off with VDDA on its source "
                      "(review row R1: an off pfet_01v8_lvt leaks about 40 nA per um at L = 0.35 um at ff)")


@dataclasses.dataclass(frozen=True)
class SoaUnit:
    """Two-stage Miller unit that turns off by pulling every gate.

    The PMOS pair takes VG on side A and VCM on side B. The NMOS load mirrors side A (its diode, MIRROR) into
    side B (STAGE1). The PMOS sources share PGATE: branch 0 is the tail, branch 1 the second stage's source.
    The NMOS second stage drives VOUT from STAGE1. Miller branch: the MIM from VOUT (top plate) to CMILLER,
    the Miller switch from CMILLER to ZERO in its own strip beside the MIM, and the nulling resistor from ZERO
    to STAGE1. The switch sits at the level of STAGE1, so its resistance does not follow VOUT.
    """
    name: str
    pair: Pair
    load: Mirror
    sources: Mirror
    stage2: Fingers
    cc_w: float
    cc_l: float
    rz_kind: str
    rz_l: float
    strip: Strip
    miller: Strip
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit, self.name)
        check_name(self.name, UNIT_PORTS)
        for field, kind in (("pair", Pair), ("load", Mirror), ("sources", Mirror), ("strip", Strip),
                            ("miller", Strip)):
            if not isinstance(getattr(self, field), kind):
                raise refusal(self.name, field, getattr(self, field), f"must be a {kind.__name__}")
        if self.sources.diode or len(self.sources.ratios) != 2 or self.sources.spec.polarity != "p":
            raise refusal(self.name, "sources", self.sources.name, "must be a PMOS mirror of two branches with "
                          "its gate as a port (diode=False): the tail and the second stage's source")
        check_long(self.name, "sources.l", self.sources.l, "the tail and the second stage's source")
        if self.load.ratios != (1, 1) or not self.load.diode or self.load.spec.polarity != "n":
            raise refusal(self.name, "load", self.load.name, "must be a diode-connected NMOS mirror of 1:1")
        if self.pair.spec.polarity != "p":
            raise refusal(self.name, "pair", self.pair.name, "must be a PMOS pair")
        if self.strip.circuit().ports != STRIP_PORTS:
            raise refusal(self.name, "strip", self.strip.name, "must have the ports of the SOA unit's strip")
        if self.miller.circuit().ports != MILLER_PORTS:
            raise refusal(self.name, "miller", self.miller.name,
                          "must have the ports of the SOA unit's Miller switch")
        check_fingers(self.name, "stage2", self.stage2, N)

        # Miller capacitor and nulling resistor
        side = capacitor("cap_mim_m3_1", self.name).min_side
        for field in ("cc_w", "cc_l"):
            if to_nm(getattr(self, field), self.name, field) < side:
                raise refusal(self.name, field, getattr(self, field),
                              f"must be {side / 1000:g} um or more (capm.1)")
        if not isinstance(self.rz_kind, str) or not self.rz_kind.startswith("res_high_po_"):
            raise refusal(self.name, "rz_kind", self.rz_kind, "must be a fixed-width res_high_po kind")
        try:
            kind = resistor(self.rz_kind, self.name)
        except DesignError:
            raise refusal(self.name, "rz_kind", self.rz_kind, "must be a fixed-width res_high_po kind") from None
        if to_nm(self.rz_l, self.name, "rz_l") < kind.min_l:
            raise refusal(self.name, "rz_l", self.rz_l, f"must be {kind.min_l / 1000:g} um or more for "
                                                        f"{self.rz_kind}")

    @property
    def ports(self):
        return UNIT_PORTS

    def circuit(self):
        w, l = check_fingers(self.name, "stage2", self.stage2, N)
        devices = (
            Instance("PAIR", self.pair.circuit(), ("VG", "VCM", "MIRROR", "STAGE1", "TAIL", "VDDA")),
            Instance("LOAD", self.load.circuit(), ("MIRROR", "STAGE1", "VSS")),
            Instance("SOURCES", self.sources.circuit(), ("PGATE", "TAIL", "VOUT", "VDDA")),
            Mos("MSTAGE2", N, "VOUT", "STAGE1", "VSS", "VSS", w, l, self.stage2.fingers),
            Mos("MSTAGE2DUMMY", N, "VSS", "VSS", "VSS", "VSS", w, l, 2),
            Mim("CC", "cap_mim_m3_1", "VOUT", "CMILLER", to_nm(self.cc_w, self.name, "cc_w"),
                to_nm(self.cc_l, self.name, "cc_l")),
            Resistor("RZ", self.rz_kind, "ZERO", "STAGE1", "VSS", to_nm(self.rz_l, self.name, "rz_l")),
            Instance("STRIP", self.strip.circuit(), STRIP_PORTS),
            Instance("MILLER", self.miller.circuit(), MILLER_PORTS),
        )
        return Subcircuit(self.name, self.ports, devices)

    def layout(self):
        from .soa_layout import draw_unit

        return draw_unit(self)


# Off-current rule R1 on a netlist

@dataclasses.dataclass(frozen=True)
class FlatMos:
    """One MOS device of a flattened netlist, its nets named from the top cell down."""
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    l: int


def walk(circuit, nets=None, path=()):
    """Every MOS device below a subcircuit as (instance names from the top, device, its nets seen from the top)."""
    nets = dict(zip(circuit.ports, circuit.ports)) if nets is None else nets
    prefix = "".join(f"{name}." for name in path)
    found = []
    for item in circuit.devices:
        local = {net: nets.get(net, f"{prefix}{net}") for net in item.nets}
        if isinstance(item, Instance):
            inner = dict(zip(item.cell.ports, (local[net] for net in item.connections)))
            found += walk(item.cell, inner, (*path, item.name))
        elif isinstance(item, Mos):
            found.append((path, item, local))
    return found


def flatten(circuit):
    """Every MOS device below a subcircuit, with its nets as seen from the top."""
    return [FlatMos(".".join((*path, item.name)), item.kind, nets[item.drain], nets[item.gate], nets[item.source],
                    item.l)
            for path, item, nets in walk(circuit)]


def conducts(finger, levels):
    """True, False or None (not known) for whether a device conducts at these net levels."""
    gate = levels.get(finger.gate)
    if gate is None:
        return None
    return gate == (1 if device(finger.kind, finger.path).polarity == "n" else 0)


def logic_levels(fingers, levels):
    """Spread fixed levels (1 at VDDA, 0 at VSS) through conducting devices; a net reached by both is unknown."""
    levels = dict(levels)
    fixed = set(levels)
    for _ in range(len(fingers) + 2):
        reached = {}
        for finger in fingers:
            if not conducts(finger, levels):
                continue
            for near, far in ((finger.drain, finger.source), (finger.source, finger.drain)):
                if near in levels and far not in fixed:
                    reached.setdefault(far, set()).add(levels[near])
        grown = {net: values.pop() for net, values in reached.items() if len(values) == 1}
        mixed = {net for net, values in reached.items() if len(values) > 1}
        new = {net: value for net, value in grown.items() if levels.get(net) != value}
        dropped = {net for net in mixed if net in levels}
        if not new and not dropped:
            return levels
        levels.update(new)
        for net in dropped:
            del levels[net]
        fixed |= mixed
    raise DesignError(f"{fingers[0].path.split('.')[0]}: the enable levels do not settle")


def short_off_pmos(circuit, levels, supply="VDDA", long_nm=round(LONG_L * 1000)):
    """PMOS devices that are off with the supply on one side, shorter than long_nm and with nothing off below.

    A device passes when its other side reaches only devices that are off, because then an off device is in
    series with it (review row R1). levels holds the nets whose level is known, 1 high and 0 low.
    """
    fingers = flatten(circuit)
    levels = logic_levels(fingers, {supply: 1, **levels})
    ports = set(circuit.ports)
    found = []
    for finger in fingers:
        if device(finger.kind, finger.path).polarity != "p" or finger.l >= long_nm:
            continue
        sides = (finger.drain, finger.source)
        if conducts(finger, levels) is not False or len({levels.get(net) for net in sides}) == 1:
            continue
        high = [net for net in sides if levels.get(net) == 1]
        if not high:
            continue
        other = sides[1] if sides[0] == high[0] else sides[0]
        below = [item for item in fingers if item is not finger and other in (item.drain, item.source)]
        if other in ports or any(conducts(item, levels) is not False for item in below):
            found.append(finger.path)
    return found


# Array placement

@dataclasses.dataclass(frozen=True)
class Placed:
    """One unit of the array at its grid position; bit is None for the dummy unit."""
    name: str
    bit: object
    row: int
    column: int


def grid_shape(bits):
    """Rows and columns of the array's grid of 2^bits positions, the rows no more than the columns."""
    rows = 2 ** (bits // 2)
    return rows, 2 ** bits // rows


def bit_reversed(value, width):
    return int(format(value, f"0{width}b")[::-1], 2) if width else 0


def interleaved(row, column, row_bits, column_bits):
    """Morton code of a position, the column's bits first."""
    code, shift = 0, 0
    for index in range(max(row_bits, column_bits)):
        for coordinate, width in ((column, column_bits), (row, row_bits)):
            if index < width:
                code |= ((coordinate >> index) & 1) << shift
                shift += 1
    return code


def placement(bits):
    """Bit of every grid position, grid[row][column], None marking the dummy.

    Positions are taken in point-symmetric pairs about the grid's centre. The pairs of the upper half are
    ranked in bit-reversed Morton order, which spreads every run of 2^j ranks evenly over the half. The
    order is turned about the torus so that rank 0 sits beside the centre: that pair holds bit 0 and the
    dummy, and bit k takes the next 2^(k-1) pairs.
    """
    rows, columns = grid_shape(bits)
    half = rows // 2
    row_bits, column_bits = half.bit_length() - 1, columns.bit_length() - 1
    first_row, first_column = half - 1, columns // 2 - 1
    rank = {(row, column): bit_reversed(interleaved((row - first_row) % half, (column - first_column) % columns,
                                                    row_bits, column_bits), row_bits + column_bits)
            for row in range(half) for column in range(columns)}
    order = sorted(rank, key=rank.get)

    grid = [[None] * columns for _ in range(rows)]
    taken = iter(order)
    row, column = next(taken)
    grid[row][column] = 0
    for bit in range(1, bits):
        for _ in range(2 ** (bit - 1)):
            row, column = next(taken)
            grid[row][column] = grid[rows - 1 - row][columns - 1 - column] = bit
    return tuple(tuple(line) for line in grid)


def centroid_offsets(grid, bits):
    """Distance of each bit's centroid from the grid's centre, in grid pitches, with each count checked."""
    rows, columns = len(grid), len(grid[0]) if grid else 0
    if rows < 1 or any(len(line) != columns for line in grid):
        raise DesignError(f"placement of {bits} bits: rows of unequal length or none")
    places = {}
    for row, line in enumerate(grid):
        for column, bit in enumerate(line):
            places.setdefault(bit, []).append((row, column))
    wanted = {None: 1, **{bit: 2 ** bit for bit in range(bits)}}
    found = {bit: len(places.get(bit, ())) for bit in set(places) | set(wanted)}
    if found != {bit: wanted.get(bit, 0) for bit in found}:
        raise DesignError(f"placement of {bits} bits: units a bit {found}, where bit k needs 2^k and the dummy 1")
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    offsets = {}
    for bit in range(bits):
        row = sum(place[0] for place in places[bit]) / len(places[bit])
        column = sum(place[1] for place in places[bit]) / len(places[bit])
        offsets[bit] = ((row - middle[0]) ** 2 + (column - middle[1]) ** 2) ** 0.5
    return offsets


def worst_offset(grid, bits):
    """The bit whose centroid lies farthest from the centre, and that distance; the lower bit wins a tie."""
    offsets = centroid_offsets(grid, bits)
    bit = max(offsets, key=lambda key: (offsets[key], -key))
    return bit, offsets[bit]


# Enable gates

def enable_gates(name, inverter_n, inverter_p):
    """Break-before-make enable of one bit: EN and ENB are never low together (review row R26).

    ENB = NAND(E, EN) falls only after EN has risen, and EN = NAND(not E, ENB) falls only after ENB has
    risen, so wake passes through EN and ENB both high, where the pull-up and the pass PMOS are off.
    """
    wn, ln = check_fingers(name, "inverter_n", inverter_n, N)
    wp, lp = check_fingers(name, "inverter_p", inverter_p, P)
    mn, mp = inverter_n.fingers, inverter_p.fingers
    devices = (
        Mos("MINV_N", N, "EB", "E", "VSS", "VSS", wn, ln, mn),
        Mos("MINV_P", P, "EB", "E", "VDDA", "VDDA", wp, lp, mp),
        Mos("MOFF_NA", N, "ENB", "E", "OFF_STACK", "VSS", wn, ln, mn),
        Mos("MOFF_NB", N, "OFF_STACK", "EN", "VSS", "VSS", wn, ln, mn),
        Mos("MOFF_PA", P, "ENB", "E", "VDDA", "VDDA", wp, lp, mp),
        Mos("MOFF_PB", P, "ENB", "EN", "VDDA", "VDDA", wp, lp, mp),
        Mos("MON_NA", N, "EN", "EB", "ON_STACK", "VSS", wn, ln, mn),
        Mos("MON_NB", N, "ON_STACK", "ENB", "VSS", "VSS", wn, ln, mn),
        Mos("MON_PA", P, "EN", "EB", "VDDA", "VDDA", wp, lp, mp),
        Mos("MON_PB", P, "EN", "ENB", "VDDA", "VDDA", wp, lp, mp),
        Mos("MDUMMY_N", N, "VSS", "VSS", "VSS", "VSS", wn, ln, 2),
        Mos("MDUMMY_P", P, "VDDA", "VDDA", "VDDA", "VDDA", wp, lp, 2),
    )
    return Subcircuit(name, ENABLE_PORTS, devices)


@dataclasses.dataclass(frozen=True)
class SoaArray:
    """2^bits - 1 units and one dummy in a grid; pin EN<k> turns on the 2^k units of bit k.

    Every unit shares VCM, VG, VOUT and VBP. Each bit has its own enable gates, which make the units'
    EN and ENB. The dummy unit is held off with its signal pins on the rails.
    """
    name: str
    unit: SoaUnit
    bits: int = 5
    inverter_n: Fingers = Fingers(0.84, 0.35, 4)
    inverter_p: Fingers = Fingers(1.0, 1.0, 4)
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit, self.name)
        if isinstance(self.bits, bool) or not isinstance(self.bits, int) or not LEAST_BITS <= self.bits <= MOST_BITS:
            raise refusal(self.name, "bits", self.bits,
                          f"must be a whole number from {LEAST_BITS} to {MOST_BITS}, so that the units and the "
                          "dummy fill a grid of two rows or more")
        check_name(self.name, self.ports)
        if not isinstance(self.unit, SoaUnit):
            raise refusal(self.name, "unit", self.unit, "must be a SoaUnit")
        check_fingers(self.name, "inverter_n", self.inverter_n, N)
        check_fingers(self.name, "inverter_p", self.inverter_p, P)
        check_long(self.name, "inverter_p.l", self.inverter_p.l, "one PMOS of each enable gate")
        taken = {cell.name.lower() for cell in (self.unit, *self.unit_cells())}
        for name in (self.name, self.enable_name):
            if name.lower() in taken:
                raise refusal(self.name, "name", self.name,
                              f"must keep {name} apart from the names of the unit and its cells")

    @property
    def enables(self):
        return tuple(f"EN{bit}" for bit in range(self.bits))

    @property
    def ports(self):
        return ("VCM", "VG", "VOUT", "VBP", *self.enables, "VDDA", "VSS")

    @property
    def enable_name(self):
        return f"{self.name}_enable"

    def unit_cells(self):
        return (self.unit.pair, self.unit.load, self.unit.sources, self.unit.strip, self.unit.miller)

    @property
    def placement(self):
        """Every unit's instance name and grid position, row by row."""
        count = {}
        placed = []
        for row, line in enumerate(placement(self.bits)):
            for column, bit in enumerate(line):
                if bit is None:
                    placed.append(Placed("UDUMMY", None, row, column))
                    continue
                index = count.setdefault(bit, 0)
                count[bit] += 1
                placed.append(Placed(f"U{bit}_{index}", bit, row, column))
        return tuple(placed)

    def circuit(self):
        unit = self.unit.circuit()
        gates = enable_gates(self.enable_name, self.inverter_n, self.inverter_p)
        devices = [Instance(f"ENABLE{bit}", gates, (f"EN{bit}", f"ON{bit}", f"OFF{bit}", "VDDA", "VSS"))
                   for bit in range(self.bits)]
        for item in self.placement:
            if item.bit is None:
                nets = ("VSS", "VSS", "VSS", "VDDA", "VSS", "VDDA", "VDDA", "VSS")
            else:
                nets = ("VCM", "VG", "VOUT", "VBP", f"ON{item.bit}", f"OFF{item.bit}", "VDDA", "VSS")
            devices.append(Instance(item.name, unit, nets))
        return Subcircuit(self.name, self.ports, tuple(devices))

    def layout(self):
        from .soa_layout import draw_array

        return draw_array(self)


# Power-down switches
UNIT_STRIP = Strip("soa_strip", (
    Switch("PASS_N", N, 0.42, 4, 0.35, ("PGATE", "VBP"), "EN"),
    Switch("PASS_P", P, 0.42, 4, 1.0, ("PGATE", "VBP"), "ENB"),
    Switch("PULL_UP", P, 0.42, 4, 1.0, ("PGATE", "VDDA"), "EN"),
    Switch("PULL_MIRROR", N, 0.42, 4, 0.35, ("MIRROR", "VSS"), "ENB"),
    Switch("PULL_STAGE1", N, 0.42, 4, 0.35, ("STAGE1", "VSS"), "ENB"),
))

# The Miller switch sits near 0.6 V, where a PMOS with its gate at VSS conducts at every supply and an NMOS at
# 1.08 V barely does
UNIT_MILLER = Strip("soa_miller", (Switch("MILLER_P", P, 4.0, 8, 0.35, ("CMILLER", "ZERO"), "ENB"),))

SOA_UNIT = SoaUnit(
    name="soa_unit",
    pair=Pair("soa_pair", 1.5, 0.65, 16),
    load=Mirror("soa_load", N, 0.5, 0.5, 4, (1, 1)),
    sources=Mirror("soa_sources", P, 6.0, 1.0, 2, (1, 10), diode=False),
    stage2=Fingers(5.0, 0.5, 8),
    cc_w=16.5,
    cc_l=10.0,
    rz_kind="res_high_po_0p69",
    rz_l=14.0,
    strip=UNIT_STRIP,
    miller=UNIT_MILLER,
)

SOA_ARRAY = SoaArray("soa_array", SOA_UNIT)
