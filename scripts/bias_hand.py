"""Hand calculation of the bias generator's core current"""

import math
import re
import subprocess
import tempfile
from pathlib import Path

from tidal_prims.blocks.bias import BIAS_GEN
from tidal_prims.tech import DesignError, spice_header

# Thermal voltage at the benches' 27 C
KELVIN = 273.15 + 27
UT = 1.380649e-23 * KELVIN / 1.602176634e-19

# Supply of the single-device runs, and the step on the source that gives its transconductance
VDD = 1.2
STEP = 1e-3

# Rounds of solving the law and reading the specific current again at the new current
ROUNDS = 4

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class HandError(Exception):
    pass


def simulate(corner, lines, names):
    """Run a small deck and return the figures it prints."""
    with tempfile.TemporaryDirectory(prefix="bias_hand_") as folder:
        try:
            header = spice_header(corner)
        except DesignError as error:
            raise HandError(str(error)) from None
        deck = "\n".join(["* bias hand calculation", header, *lines, ".end", ""])
        (Path(folder) / "run.sp").write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise HandError(f"ngspice did not run: {error}") from None
    found = {name: float(value) for name, value in FIGURE.findall(done.stdout) if name in names}
    if done.returncode or set(found) != set(names):
        raise HandError(f"ngspice exit {done.returncode}, printed {sorted(found)} of {sorted(names)}")
    return found


def resistance(gen, corner):
    """The core resistor at a corner, from the kit's model with 1 uA through it."""
    segment = gen.resistor.circuit().devices[0]
    model = segment.spice().split()[4]
    lines = ["i1 0 n1 1u", f"xr n1 0 0 {model} l={segment.l / 1000:g}", ".control", "op", "let ohm = v(n1)/1u",
             "print ohm", ".endc"]
    return simulate(corner, lines, ["ohm"])["ohm"]


def specific_current(gen, corner, current):
    """MP1's specific current at a drain current, from its source transconductance.

    With the gate and bulk held, EKV gives gms UT / I = 1/(1 + q) and I = Ispec (q^2 + q).
    """
    core = gen.core
    device = f"xp g g s vdd sky130_fd_pr__pfet_01v8_lvt w={core.w:g} l={core.l:g} m={core.fingers}"
    gate = simulate(corner, [f"vdd vdd 0 {VDD}", f"i1 g 0 {current}", "vs vdd s 0", device, ".control", "op",
                             "let vg = v(g)", "print vg", ".endc"], ["vg"])["vg"]
    lines = [f"vdd vdd 0 {VDD}", f"vg g 0 {gate}", "vs vdd s 0", device, ".control", "op", "let first = i(vs)",
             f"alter vs dc = {STEP}", "op", f"let gms = (op1.first - i(vs))/{STEP}", "let drain = op1.first",
             "print drain gms", ".endc"]
    found = simulate(corner, lines, ["drain", "gms"])
    q = found["drain"] / (found["gms"] * UT) - 1
    if not q > 0:
        raise HandError(f"gms = {found['gms']:g} S at {found['drain']:g} A gives no inversion level")
    return found["drain"] / (q * q + q)


def source_potential(ic):
    """(VP - VS)/UT of a device at inversion coefficient ic, from EKV's charge."""
    q = (math.sqrt(1 + 4 * ic) - 1) / 2
    return 2 * q + math.log(q)


def law(ohm, ispec, k):
    """The core current I where I R = UT (F(I/Ispec) - F(I/(k Ispec))), MP2 k times as wide as MP1."""
    if not (ohm > 0 and ispec > 0 and k > 1):
        raise HandError(f"R = {ohm:g}, Ispec = {ispec:g} and k = {k:g} must be positive, k above 1")
    low, high = 1e-12, 1e-2
    for _ in range(200):
        middle = math.sqrt(low * high)
        gap = middle * ohm / UT - (source_potential(middle / ispec) - source_potential(middle / (k * ispec)))
        low, high = (middle, high) if gap < 0 else (low, middle)
    return math.sqrt(low * high)


def core_current(gen=BIAS_GEN, corner="tt"):
    """The core branch current by the law, with R and Ispec read from the kit's models; also R and Ispec."""
    ohm = resistance(gen, corner)
    current = UT * math.log(gen.k) / ohm
    for _ in range(ROUNDS):
        ispec = specific_current(gen, corner, current)
        current = law(ohm, ispec, gen.k)
    return current, ohm, ispec


if __name__ == "__main__":
    current, ohm, ispec = core_current()
    print(f"R = {ohm:.1f} ohm, Ispec = {1e6 * ispec:.3f} uA, core current by the law = {1e6 * current:.3f} uA")
