"""Constant-gm bias generator"""

import dataclasses

from ..circuit import Instance, Mos, Subcircuit
from ..primitives import Mirror, ResArray
from ..primitives.common import check_name
from ..tech import KIT, check_kit, refusal
from .soa import N, P, Fingers, check_fingers

BIAS_PORTS = ("VBP", "VCM", "VDDB", "VSS")

# The start-up pull-up is a chain of long devices, each within the model's longest L
START_CHAIN = 3


@dataclasses.dataclass(frozen=True)
class BiasGen:
    """PMOS beta multiplier whose output stack copies one unit's tail and pair half.

    Core: the diode MP1 (net PB) and MP2, k times as wide, with the resistor from VDDB to MP2's source (RS). The
    NMOS mirror's diode (NB) takes MP2's current, its branch 1 feeds MP1, and its branch 2 sinks the output
    current from VBP. Output stack: MD, gate VBP, is a scaled tail; MC, gate VCM, is a scaled pair half at the
    pair's current density, so MD works at the tail's source-drain voltage. Start-up: a long pull-up raises SU
    while NB is low, and MS3 (start_n) then drives current from PB into NB until MS2, one finger of start_n's size,
    pulls SU down.
    """
    name: str
    core: Fingers
    k: int
    resistor: ResArray
    mirror: Mirror
    tail: Fingers
    half: Fingers
    start_p: Fingers
    start_n: Fingers
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit, self.name)
        check_name(self.name, BIAS_PORTS)
        for field in ("core", "tail", "half", "start_p"):
            check_fingers(self.name, field, getattr(self, field), P)
        check_fingers(self.name, "start_n", self.start_n, N)
        if isinstance(self.k, bool) or not isinstance(self.k, int) or self.k < 2:
            raise refusal(self.name, "k", self.k, "must be a whole number of 2 or more")
        if not isinstance(self.resistor, ResArray) or self.resistor.bits != 1:
            raise refusal(self.name, "resistor", self.resistor, "must be a ResArray of one bit")
        mirror = self.mirror
        if not isinstance(mirror, Mirror) or not mirror.diode or len(mirror.ratios) != 3 or \
                mirror.spec.polarity != "n":
            raise refusal(self.name, "mirror", mirror, "must be a diode-connected NMOS Mirror of three branches: "
                                                      "the core's diode, its feed to MP1 and the output sink")
        if mirror.ratios[0] != mirror.ratios[1]:
            raise refusal(self.name, "mirror", mirror.name, "must feed MP1 with the diode's own current (ratios "
                                                            "1 and 2 equal)")

    @property
    def ports(self):
        return BIAS_PORTS

    @property
    def output_ratio(self):
        """Output current over the core's branch current."""
        return self.mirror.ratios[2] / self.mirror.ratios[0]

    def circuit(self):
        size = lambda field: check_fingers(self.name, field, getattr(self, field), N if field == "start_n" else P)
        core_w, core_l = size("core")
        tail_w, tail_l = size("tail")
        half_w, half_l = size("half")
        start_pw, start_pl = size("start_p")
        start_nw, start_nl = size("start_n")
        fingers = self.core.fingers
        chain = ["VDDB", *(f"SC{index}" for index in range(1, START_CHAIN)), "SU"]
        devices = [
            # Core
            Mos("MP1", P, "PB", "PB", "VDDB", "VDDB", core_w, core_l, fingers),
            Mos("MP2", P, "NB", "PB", "RS", "VDDB", core_w, core_l, self.k * fingers),
            Mos("MPDUMMY", P, "VDDB", "VDDB", "VDDB", "VDDB", core_w, core_l, 2),
            Instance("RCORE", self.resistor.circuit(), ("VDDB", "RS", "VSS")),
            Instance("MIRROR", self.mirror.circuit(), ("NB", "PB", "VBP", "VSS")),

            # Output stack
            Mos("MD", P, "X", "VBP", "VDDB", "VDDB", tail_w, tail_l, self.tail.fingers),
            Mos("MDDUMMY", P, "VDDB", "VDDB", "VDDB", "VDDB", tail_w, tail_l, 2),
            Mos("MC", P, "VBP", "VCM", "X", "VDDB", half_w, half_l, self.half.fingers),
            Mos("MCDUMMY", P, "VDDB", "VDDB", "VDDB", "VDDB", half_w, half_l, 2),

            # Start-up
            *(Mos(f"MS1{chr(ord('A') + index)}", P, chain[index + 1], "VSS", chain[index], "VDDB", start_pw,
                  start_pl, self.start_p.fingers) for index in range(START_CHAIN)),
            Mos("MS1DUMMY", P, "VDDB", "VDDB", "VDDB", "VDDB", start_pw, start_pl, 2),
            Mos("MS2", N, "SU", "NB", "VSS", "VSS", start_nw, start_nl, 1),
            Mos("MS3", N, "PB", "SU", "NB", "VSS", start_nw, start_nl, self.start_n.fingers),
            Mos("MSDUMMY", N, "VSS", "VSS", "VSS", "VSS", start_nw, start_nl, 2),
        ]
        return Subcircuit(self.name, self.ports, tuple(devices))

    def layout(self):
        from .bias_layout import draw_bias

        return draw_bias(self)


BIAS_GEN = BiasGen(
    name="bias_gen",
    core=Fingers(12.0, 2.0, 12),
    k=4,
    resistor=ResArray("bias_gen_r", 1, 0.69, 15.7),
    mirror=Mirror("bias_gen_mirror", N, 2.0, 4.0, 4, (1, 1, 16), rows=2),
    tail=Fingers(3.0, 1.0, 64),
    half=Fingers(6.0, 0.65, 120),
    start_p=Fingers(0.42, 8.0, 1),
    start_n=Fingers(0.42, 2.0, 10),
)
