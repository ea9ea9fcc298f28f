"""Guard ring"""

import dataclasses

from ..circuit import Subcircuit
from ..layout import Box, Canvas, TAP_RING_WIDTH, tap_ring, well
from ..tech import KIT, RULES, DesignError, check_kit, to_nm


# The implant's hole must keep its spacing rule inside the ring
SMALLEST_INSIDE = 2 * RULES["nsd.5a"] + RULES["nsd.1"]


@dataclasses.dataclass(frozen=True)
class GuardRing:
    """A closed tap ring round a box: p-tap in the substrate, or n-tap in an n-well."""
    name: str
    polarity: str
    width: float
    height: float
    ring: float = TAP_RING_WIDTH / 1000
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit, f"{self.name}: kit")
        if self.polarity not in ("n", "p"):
            raise DesignError(f"{self.name}: polarity must be 'p' (p-tap) or 'n' (n-tap), not {self.polarity!r}")
        for what in ("width", "height", "ring"):
            to_nm(getattr(self, what), f"{self.name}: {what}")
        for what in ("width", "height"):
            if to_nm(getattr(self, what), what) < SMALLEST_INSIDE:
                raise DesignError(f"{self.name}: {what} = {getattr(self, what)} um is under the "
                                  f"{SMALLEST_INSIDE / 1000:g} um that keeps the ring's implant in one piece")

    @property
    def body(self):
        return "VDD" if self.polarity == "n" else "VSS"

    def circuit(self):
        return Subcircuit(self.name, (self.body,), ())

    def layout(self):
        canvas = Canvas(self.name)
        inner = Box(0, 0, to_nm(self.width, "width"), to_nm(self.height, "height"))
        outer = tap_ring(canvas, self.polarity, inner, to_nm(self.ring, "ring"))
        if self.polarity == "n":
            well(canvas, inner, to_nm(self.ring, "ring"))
        canvas.pin(self.body, "met1", Box(outer.x1, outer.y1, outer.x2, inner.y1))
        return canvas.normalised()
