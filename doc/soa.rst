Switchable op-amp unit and array
================================

The first integrator's amplifier is an array of switchable op-amp (SOA) units,
as Section 3.4 of "A Design Methodology for Fully Reconfigurable Delta-Sigma
Data Converters" describes. Each unit is a two-stage Miller amplifier that
turns off by pulling every gate, and bit k of the 5-bit array turns on 2^k
units. Both cells pass DRC, LVS and extraction. This page describes the
array's second layout. On the extracted array the DC gain, the phase margin
over all 279 points and over the output swing, and the off current meet the
specification. The GBW with 8 units misses it at every point (22.00 MHz least,
at ss and 1.2 V, against 40 MHz), because the 30 off units still load the
output with about 5.6 pF in unity feedback. The sections below give the sizing,
the measured figures, the attempts of both layouts and the hand model that
bounds what the unit can reach.

Unit
----

.. figure:: cells/soa_unit.png
   :width: 90%

   soa_unit, 72.02 um x 41.85 um

``SoaUnit`` in ``tidal_prims/blocks/soa.py`` is built from the library's
primitives. The PMOS common-centroid pair takes VG on side A and VCM on side
B. The NMOS mirror load mirrors side A (its diode, MIRROR) into side B
(STAGE1). A PMOS mirror with its gate as a port (PGATE) holds the tail in
branch 0 and the second stage's source in branch 1. The NMOS second stage
drives VOUT from STAGE1.

The Miller branch runs from VOUT through the MIM capacitor (top plate on
VOUT, bottom plate on CMILLER), then through the Miller switch, a PMOS in a
small strip of its own (soa_miller) beside the capacitor, to ZERO, and through the res_high_po nulling
resistor to STAGE1. The gate sits between the capacitor and the resistor, at
the DC level of STAGE1, so its resistance does not follow VOUT through the
swing (review row R35). An off unit leaves on VOUT the capacitor in series
with the capacitance of CMILLER, and no switch diffusion. When EN is low the
strip pulls PGATE to VDDA and MIRROR and STAGE1 to VSS, and opens the pass
switch from VBP and the Miller gate.

The top level of the schematic that ``tidal-prims build`` writes to
``build/spice/soa_unit.spice`` reads as follows, with the 8 second-stage
fingers and the two dummies written here as one line each:

.. code-block:: spice

   .subckt soa_unit VCM VG VOUT VBP EN ENB VDDA VSS
   XPAIR VG VCM MIRROR STAGE1 TAIL VDDA soa_pair
   XLOAD MIRROR STAGE1 VSS soa_load
   XSOURCES PGATE TAIL VOUT VDDA soa_sources
   XMSTAGE2 VOUT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=8
   XMSTAGE2DUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=2
   XCC VOUT CMILLER sky130_fd_pr__cap_mim_m3_1 W=16.5 L=10
   XRZ ZERO STAGE1 VSS sky130_fd_pr__res_high_po_0p69 l=14
   XSTRIP PGATE VBP MIRROR STAGE1 EN ENB VDDA VSS soa_strip
   XMILLER CMILLER ZERO ENB VDDA soa_miller
   .ends

.. list-table:: Switches of soa_strip and soa_miller (L of 0.35 um for NMOS, 1 um for PMOS that hold VDDA, 0.35 um for the Miller switch)
   :header-rows: 1

   * - Switch
     - Device and fingers
     - Terminals
     - Gate
   * - PASS_N, PASS_P
     - NMOS and PMOS, 4 x 0.42 um each
     - PGATE, VBP
     - EN, ENB
   * - PULL_UP
     - PMOS, 4 x 0.42 um
     - PGATE, VDDA
     - EN
   * - PULL_MIRROR, PULL_STAGE1
     - NMOS, 4 x 0.42 um each
     - MIRROR or STAGE1, VSS
     - ENB
   * - MILLER_P (soa_miller)
     - PMOS, 8 x 4 um
     - CMILLER, ZERO
     - ENB

.. list-table:: Ports of ``.subckt soa_unit VCM VG VOUT VBP EN ENB VDDA VSS``
   :header-rows: 1

   * - Port
     - Pin
     - Function
   * - VCM
     - metal 4 bus
     - non-inverting input, near 0.4 V
   * - VG
     - metal 4 bus
     - inverting input
   * - VOUT
     - metal 4 bus
     - output
   * - VBP
     - metal 4 bus
     - shared PMOS bias line, passed to PGATE while the unit is on
   * - EN, ENB
     - metal 3, lower edge
     - enable (high means on) and its complement
   * - VDDA, VSS
     - metal 4 bus
     - supply and ground

.. list-table:: Sizes (``SOA_UNIT``)
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - input pair (soa_pair)
     - PMOS, 16 fingers of 1.5 um x 0.65 um a side
     - L of 0.65 um raises the pair's VSG and its output resistance, which
       keeps the pair in saturation at ff and gives the DC gain 2.5 dB of
       margin
   * - load (soa_load)
     - NMOS 1:1, 4 fingers of 0.5 um x 0.5 um a branch
     - sets MIRROR near the second stage's VGS
   * - sources (soa_sources)
     - PMOS 1:10, 2 fingers of 6 um x 1 um a unit (tail 2, second stage 20)
     - L of 1 um for the off current (review row R1), 10 times the tail
       current in the second stage for its gm; wide fingers leak a third of
       what fingers of 1.5 um leak per micron
   * - second stage
     - NMOS, 8 fingers of 5 um x 0.5 um
     - the current density of the load, so that STAGE1 sits at MIRROR
   * - Miller capacitor
     - cap_mim_m3_1, 16.5 um x 10 um
     - keeps 55 degrees with one unit at every corner and supply with about
       3 degrees to spare
   * - nulling resistor
     - res_high_po_0p69, 14 um
     - with the switch, lifts the one-unit phase while the 8-unit loop gain
       keeps falling past its crossing at ss (review rows R34 and R35)
   * - switch strips
     - soa_strip: the switches of the library's strip_soa_unit but the
       Miller switch; soa_miller: a PMOS of 8 fingers of 4 um x 0.35 um
       between CMILLER and ZERO, placed under the capacitor
     - closes the Miller branch at the level of STAGE1, about 0.6 V, where a
       PMOS with its gate at VSS conducts at every supply and an NMOS at
       1.08 V barely does; its own cell keeps CMILLER short

Every PMOS that holds VDDA on its source while the unit is off (the sources,
the pull-up and the PMOS of the pass switch) has L of 1 um, as review row R1
asks. ``tests/test_soa_circuit.py`` holds this on the flattened netlist.

How the sizes were reached
~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1.08 V the tail and the pair share VDDA minus the second stage's VGS,
about 0.46 V at ss and 0.48 V at ff. The pair needs about 0.2 V of VSD at ff
for the DC gain, and the tail loses current below about 0.2 V, so the loop
gain at 1.08 V is 2 to 3 dB below that at 1.32 V, and the GBW at ss falls by
13 percent from 1.32 V to 1.08 V.

The first layout (88.62 um x 39.12 um, Miller gate of 16 fingers of 2 um a
side on VOUT, 6,556 fingers in the array) was sized as follows. The plan
assumed that the 30 off units load the output with about 1.5 pF. On
the extracted array, with every unit off, VOUT carries 3.87 pF and VG 1.93 pF
(an AC run of the merged netlist at 1 MHz, 2026-12-20, with the first
Miller gate of 4 fingers a side), about 190 fF a unit. The final, wider gate
raises VOUT to 5.09 pF.
About 60 percent of it is wiring: 2.5 pF on VOUT and 1.1 pF on VG in the
extraction's coupling capacitors. In unity feedback VG and VOUT are one node,
so one unit drives nearly 7 pF, and its second pole lies near 20 MHz with a
second-stage gm of about 1 mS. Raising gm2 by 43 percent moved the margin by
under one degree, because the larger devices add their own load. The nulling
resistor is therefore set to place the zero near that pole. The zero does not
move with the unit count while the crossing does, so with 8 or more units the
loop gain flattens above the zero near gm1 x (Rz + R_gate - 1/gm2), and where
that comes near 1 the crossing jumps far above gm1/Cc (review row R34).

The transmission gate's resistance adds to Rz and peaks near mid-supply,
where both its devices are weak at 1.08 V. A gate of 4 fingers a side gave
3.6 kOhm at 0.40 V and 22 kOhm at 0.53 V (ss, 1.08 V). With Rz of 28 um that
design met 55 degrees at VCM but fell to 15.0 degrees at 0.53 V with 31 units
on the extraction (review row R35), so it was rejected. The gate is now four
times wider and Rz shorter, which keeps the shelf below 0 dB over the swing
and the margin nearly the same at every output level. Cc of 18.5 x 10 um then
gives 58.4 degrees with one unit at ff, and the GBW follows gm1/Cc, which is
short of the specification at ss.

Second layout
~~~~~~~~~~~~~

The second layout keeps the topology and the pair and changes four things.

- The Miller switch moved from VOUT to between Cc and Rz, and is a PMOS of 8
  fingers of 4 um. Its resistance follows the level of STAGE1 (near 0.6 V at
  ss), which moves little with VOUT, and not the supply, because its gate
  sits at VSS. A transmission gate there (attempts D to F) took most of its
  conductance from the PMOS at 1.08 V and from the NMOS at 1.32 V, so its
  resistance fell from 6.3 to 1.2 kOhm at ss between the two supplies and
  the GBW followed it (review row R46). The margin over the swing no longer
  depends on the switch (phase_margin_swing 57.1 degrees least, against 48.2
  on the first layout on the generator).
- The Miller switch has a small strip of its own under the capacitor, so
  CMILLER is a short column. In an off unit CMILLER follows VOUT through Cc,
  and the branch loads VOUT with about CMILLER's own capacitance, which the
  long tracks of the first drawing of this layout doubled (review row R47).
- Fewer and wider fingers: the sources in 2 fingers of 6 um a unit, the
  second stage in 8 fingers of 5 um, the switch in 8 of 4 um. Magic's netlist of
  the array holds 3,868 fingers (6,556 before), and the unit's VOUT tracks
  are shorter. Wide fingers of pfet_01v8_lvt leak much less per micron than
  fingers of 1.5 um (4.7 nA for the 120 um second-stage source at ff and
  1.32 V, against 12.7 nA for 84 um), so the second stage could grow to 10
  tails while the array's off current fell from 0.49 to 0.19 uA. They also
  carry less current at the generator's VBP, so the tail runs at about 7.5 uA
  at tt and 1.2 V (about 10.5 uA before), and gm1 at 54.9 uS (72.7 uS).
- VG and VOUT are buses of 0.4 um with 3 um to their neighbours, in the unit
  and in the array's spines, and VG no longer runs beside VCM.
- Rz is 14 um (24 um before) and Cc 16.5 x 10 um.

With every unit off, VOUT carries 3.82 pF and VG 1.79 pF at tt (5.09 and
1.95 pF on the first layout). The GBW with 8 units follows gm1/Cc within 4
percent on the schematic (26.91 against 25.87 MHz), and the 8-unit loop gain
keeps falling past its crossing at ss, toward about -5 dB, so no crossing
rides the shelf of review row R34 near 0 dB. The GBW at ss is 22.0 to
23.5 MHz over the supplies. A
halved input pair (8 fingers a side) took 0.6 pF off VG but left the tail
0.12 V of VSD at ss and 1.08 V, so the pair stays at 16 fingers a side. The
attempts and the hand model below show that the GBW needs the off units' load
near the plan's budget and about twice the second stage's gm.

Array
-----

.. figure:: cells/soa_array.png
   :width: 90%

   soa_array, 658.33 um x 199.40 um

``SoaArray`` places 31 units and one dummy unit in a 4 x 8 grid. Bit k turns
on 2^k units, which are placed point-symmetrically about the grid's centre.
The dummy has its enable held low. Each bit has a pair of enable gates, drawn
from LVT devices, that make ON and OFF for its units from EN0 to EN4 and are
made break-before-make (review row R26). The buses of each row join at metal 3
spines on both sides, so the wiring of VOUT and VG is symmetric.

.. list-table:: Ports of ``.subckt soa_array VCM VG VOUT VBP EN0 EN1 EN2 EN3 EN4 VDDA VSS``
   :header-rows: 1

   * - Port
     - Function
   * - VCM, VG, VOUT, VBP
     - as in the unit, shared by every unit
   * - EN0 ... EN4
     - bit k turns on 2^k units
   * - VDDA, VSS
     - supply and ground

Simulating the extracted array
------------------------------

Magic writes one device for every finger, 3,868 of them for the second
layout of the array (6,556 for the first). The kit's MOS models are built once
per instance, so ngspice takes about 34 s to read that netlist and run one
loop point (tt, 1.2 V, 8 units, one core, 2026-12-21, 3,804 fingers of
attempt F), against 3 s on the
merged netlist. ``make merged`` runs ``signoff extract`` and then
``tidal-prims merge``, which joins parallel fingers (same nets, kind and size)
into one device with m and the fingers' summed junction area and perimeter,
and keeps every other line. The merged netlist has 506 devices. ``signoff/integrator1.toml`` names it as the array's
``extracted`` netlist, so every corner run simulates it. It gives the same
loop figures as Magic's own netlist (49.236 dB against 49.236 dB and 41.4866
against 41.4889 MHz at tt, 1.2 V and 8 units, first-pass unit, 2026-12-20),
and ``tests/test_merge.py`` holds currents and AC admittances of a merged
netlist to 1e-6 of its fingers. Because each finger of the kit's models draws
its own mismatch sample, a row with samples on the array must use Magic's
netlist (review row R32).

Measured figures
----------------

The benches feed VBP from the extracted bias generator (:doc:`bias`) on its
own supply VDDB. The loop bench (``benches/loop.sp`` with
``benches/loop_gain.py``) measures the loop gain with a Tian probe in unity
feedback into 1 pF with every off unit in place. Its probe holds VOUT at
``vout_level`` (VCM by default) while the loop holds VG at VCM, and the
project's own stretch row ``phase_margin_swing`` moves VOUT to 0.15, 0.53 and
0.93 V at 1.08 V. The leak bench holds VOUT and VG at 0.4 V with every unit
off. The op bench shares the supply current over the 8 units on. The figures
below come from ``signoff sim -j 6 signoff/integrator1.toml loop leak op
offload --out build/fourth`` on 2026-12-21, on the merged extraction of the
array's second layout and the extraction of the generator. Each range runs
over the unit counts of the row (1 to 31 for the phase margin, 1, 8 and 31
for the DC gain, 8 for the GBW).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Corner
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - dc_gain (50 dB or more)
     - tt / ss / ff
     - 55.40 / 56.43 / 53.37 dB
     - 56.14 / 56.99 / 54.50 dB
     - 56.66 / 57.35 / 55.31 dB
   * - gbw (40 MHz or more)
     - tt / ss / ff
     - **25.57** / **22.78** / **31.72** MHz
     - **25.27** / **22.00** / **32.31** MHz
     - **26.34** / **23.49** / **33.71** MHz
   * - phase_margin, least (55 degrees or more)
     - tt / ss / ff
     - 62.2 / 69.4 / 57.5 degrees
     - 61.9 / 68.8 / 57.1 degrees
     - 62.3 / 70.1 / 57.2 degrees
   * - phase_margin_swing, own stretch, least (55 degrees or more)
     - tt / ss / ff
     - 61.8 / 69.1 / 57.1 degrees
     -
     -
   * - dc_gain_swing, own stretch, least (50 dB or more)
     - tt / ss / ff
     - **40.2** / **41.4** / **37.6** dB
     -
     -
   * - array_off_current (1 uA or less)
     - tt / ss / ff
     - 0.018 / 0.004 / 0.173 uA
     - 0.019 / 0.005 / 0.182 uA
     - 0.020 / 0.005 / 0.191 uA
   * - unit_current, stretch (40 uA or less)
     - tt / ss / ff
     - 87.2 / 88.7 / 97.5 uA
     - 82.4 / 75.3 / 95.9 uA
     - 82.8 / 73.9 / 97.4 uA
   * - offload_vout and offload_vg, own stretch (2.0 and 0.7 pF or less)
     - tt / ss / ff
     -
     - 3.82 and 1.79 / 3.94 and 1.81 / 3.68 and 1.78 pF
     -

The least phase margin is 57.1 degrees with one unit at ff and 1.2 V, and
the swing row holds 57.1 degrees at ff, 1.08 V and VOUT at 0.53 V. The GBW
misses at every point. The spread of the 8-unit GBW over the nine points is
1.53 (``scripts/spread.py build/fourth/spec/values.csv``). The off current is
0.19 uA at ff and 1.32 V, under the plan's own line of 0.5 uA. The DC gain
falls to 37.6 to 47.8 dB with VOUT at 0.15 or 0.93 V, where the second stage
or its source leaves saturation (review row R48), which the own stretch
row ``dc_gain_swing`` prints. The first layout fell to 34 to 47 dB there.

First and second layout
~~~~~~~~~~~~~~~~~~~~~~~

Both on the extracted generator: the first layout in run ``build/after``
(2026-12-20, at commit 981027e), the second in run ``build/fourth``.

.. list-table::
   :header-rows: 1

   * - Figure
     - First layout
     - Second layout
   * - unit, array
     - 88.62 x 39.12 um, 777.13 x 188.48 um
     - 72.02 x 41.85 um, 658.33 x 199.40 um
   * - fingers in Magic's netlist of the array
     - 6,556
     - 3,868
   * - VOUT and VG with every unit off, tt
     - 5.09 and 1.95 pF
     - 3.82 and 1.79 pF
   * - dc_gain, least
     - 52.96 dB
     - 53.37 dB
   * - gbw, least (ss)
     - 30.2 MHz (1.2 V), on the shelf of review row R34
     - 22.00 MHz (1.2 V), loop gain falling past the crossing
   * - gbw, tt at 1.08 / 1.2 / 1.32 V
     - 37.8 / 38.7 / 41.3 MHz
     - 25.6 / 25.3 / 26.3 MHz
   * - phase_margin, least
     - 57.0 degrees
     - 57.1 degrees
   * - phase_margin_swing, least
     - **48.2** degrees (ss, 1.08 V, 31 units, VOUT 0.53 V)
     - 57.1 degrees
   * - array_off_current, ff and 1.32 V
     - 0.49 uA
     - 0.19 uA
   * - unit_current at tt and 1.2 V
     - 83.8 uA
     - 82.3 uA

The first layout's GBW came from the nulling zero's shelf. With 8 units the
crossing sat where the loop gain ran flat near 0 dB, and the same shelf took
the margin to 48.2 degrees in mid-swing. The second layout's GBW is lower
at every point, by 27 percent at ss and 35 percent at tt, and its crossing
follows gm1/Cc within 4 percent. Part of the loss is gm1: the wide tail
fingers carry about 25 percent less current at the generator's VBP
(review row R45).

Before and after the generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout's extracted array, first on the 1/R^2 bench bias of the
first pass (``signoff sim -j 2 signoff/integrator1.toml loop leak op`` at
commit 56eb2cd, 2026-12-20), then on the generator (run ``build/after``,
2026-12-20, at commit 981027e). The spread is
the largest over the least 8-unit GBW of the nine points, which
``scripts/spread.py`` prints after every sign-off and fails above 2.0.

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - gbw, 8 units (MHz), before / after
     - phase_margin, least (degrees), before / after
     - array_off_current (uA), before / after
   * - ss, 1.08 V
     - 19.03 / 30.23
     - 65.0 / 68.0
     - 0.0081 / 0.0081
   * - ss, 1.2 V
     - 22.54 / 30.18
     - 63.5 / 64.9
     - 0.0089 / 0.0089
   * - ss, 1.32 V
     - 24.59 / 31.91
     - 63.3 / 64.3
     - 0.0097 / 0.0097
   * - tt, 1.08 V
     - 31.81 / 37.76
     - 61.9 / 62.5
     - 0.0475 / 0.0475
   * - tt, 1.2 V
     - 36.57 / 38.68
     - 60.9 / 60.9
     - 0.0503 / 0.0503
   * - tt, 1.32 V
     - 39.68 / 41.30
     - 60.7 / 60.5
     - 0.0531 / 0.0531
   * - ff, 1.08 V
     - 53.96 / 46.01
     - 59.9 / 58.7
     - 0.4467 / 0.4467
   * - ff, 1.2 V
     - 61.90 / 48.58
     - 58.8 / 57.5
     - 0.4692 / 0.4691
   * - ff, 1.32 V
     - 68.83 / 52.23
     - 58.4 / 57.0
     - 0.4916 / 0.4915
   * - spread of the 8-unit GBW
     - 3.62 / 1.73
     -
     -

The unit's tail and source need no other finger count for the generator: a
unit's supply current at tt and 1.2 V is 83.8 uA on the generator against
81.4 uA on the first pass's bench bias.

Load of the off units
~~~~~~~~~~~~~~~~~~~~~

The offload bench (``benches/offload.sp``) holds VOUT and VG at 0.4 V with
every unit off and the generator running, drives each node in turn with an
AC source at 1 MHz while the other is held, and prints the capacitance of
each to AC ground. The project's own stretch rows ``offload_vout`` (2.0 pF or
less) and ``offload_vg`` (0.7 pF or less) hold the budget of the array's
second layout. They miss with 3.82 pF and 1.79 pF at tt (3.94 and 1.81 pF at
ss, 3.68 and 1.78 pF at ff; run ``build/fourth``, 2026-12-21). The first
layout gave 5.09 and 1.95 pF at tt.

``make loads`` splits each node by where its load comes from, with the
wiring capacitors of Magic's netlist of the array. Wiring to a net that the
bench holds (a rail, VCM, VBP, the enables or the other node) loads the node
in full. Coupling to a net that floats in an off unit (its Miller node CMILLER or a
switch's inner node) is listed apart. The devices are the measured total less
all wiring. The table below is of the second layout (``make loads`` after run
``build/fourth``, 2026-12-21).

.. include:: soa/loads.rst

The plan's budget for the second layout is 1.4 pF of devices and 0.6 pF of
wiring on VOUT, and 0.45 pF of devices and 0.25 pF of wiring on VG.

.. list-table:: Load with every unit off, tt, 1.2 V (pF)
   :header-rows: 1

   * - Part
     - Budget
     - First layout
     - Second layout
   * - VOUT, devices (with the Miller branches of the off units)
     - 1.4
     - 1.88
     - 1.84
   * - VOUT, wiring to held and floating nets
     - 0.6
     - 3.21
     - 1.98
   * - VG, devices
     - 0.45
     - 0.80
     - 0.80
   * - VG, wiring
     - 0.25
     - 1.15
     - 0.99

The second layout cut the wiring on VOUT by a third. With the Miller switch
between Cc and Rz, each off unit hangs its capacitor in series with
CMILLER's own capacitance (the switch's diffusions and overlaps and a short
column) on VOUT, where the first layout hung the gate's diffusions and their
wiring. CMILLER follows VOUT closely in an off unit, so
the branch loads VOUT with about CMILLER's own capacitance (review row R47). The second stage and its source carry
1.62 pF of junctions and overlap. The devices on VOUT agree with a hand
calculation from the drawn junction areas and perimeters of Magic's netlist
and the kit's CJ, CJSW, CJSWG and CGDO at their reverse bias, plus each off
unit's Miller capacitor (from its drawn sides and the kit's capacitance per
area) in series with its CMILLER's wiring and diffusions (1.760 pF against
1.839 pF, ``tests/test_loads.py``, which allows 15 percent; 1.950 against
1.882 pF on the first layout, whose Miller gate sat on VOUT). No hand calculation of VG
is given, because an off pair's gate sees a channel that is neither on nor
cleanly off.

Attempts on the loop rows
~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was built, extracted, merged and simulated with ``signoff sim``
on 2026-12-20, on all 315 points of the loop rows where the table says so
and otherwise on 20 points (tt, ss and ff at 1.08 and 1.32 V with 1, 2 and 4
units, ss at 1.08 V with 8 units and ff at 1.08 V with 31 units). The Cc and
Rz sweeps ran the loop deck in ngspice on the merged netlist with the MIM
width and the resistor length scaled, on 48 points a pair (a scratch script,
not in the repository). Figures are the least DC gain, the GBW with 8 units
at ss and 1.08 V, and the least phase margin at VOUT = VCM.

.. list-table::
   :header-rows: 1

   * - Attempt
     - DC gain
     - GBW
     - Phase margin
   * - 1. First pass: pair 2 x 0.4 um, sources 1:5, stage 2 of 20 fingers,
       Cc 11.5 x 11.5 um, Rz 14 um, PMOS Miller switch beside STAGE1 (315
       points)
     - 43.1 dB
     - 27.6 MHz
     - 47.6 degrees
   * - 2. Pair 1.5 x 0.65 um, sources 1:7, stage 2 of 28 fingers, Cc 10 x
       10 um, Rz 10 um
     - 52.55 dB
     - 32.2 MHz
     - 36.3 degrees
   * - 3. As 2 with the tail twice as wide (VBP diode fed 5 uA)
     - 51.9 dB
     - 32.3 MHz
     - 33.3 degrees
   * - 4. As 3 with the pair at 2 x 0.5 um
     - 48.0 dB
     - 36.1 MHz
     - 35.5 degrees
   * - 5. As 2 with the second stage at 1:10 and 40 fingers
     - 52.55 dB
     - 32.4 MHz
     - 37.2 degrees
   * - 6. As 2 with the Miller switch a transmission gate of 4 fingers a
       side on VOUT, Cc and Rz swept
     - 52.55 dB
     - 29.4 to 56.6 MHz
     - 57.0 to 48.8 degrees
   * - 7. As 6 at Cc 15.5 x 10 um and Rz 28 um (315 points), rejected for
       15.0 degrees at VOUT = 0.53 V (review row R35)
     - 52.55 dB
     - 35.0 MHz
     - 56.7 degrees
   * - 8. As 7 with the second stage at 1:5 and 20 fingers, then Cc and Rz
       swept
     - 52.55 dB
     - 31.3 MHz (34.3 to 56.8 swept)
     - 55.5 degrees (54.5 to 42.8 swept)
   * - 9. As 7 with the second stage at 1:4 and 16 fingers
     - 52.55 dB
     - 29.4 MHz
     - 53.7 degrees
   * - 10. Switch back beside STAGE1 (PMOS, 12 fingers of 3 um), Cc 9 x 9 um
       with Rz 6 um, and Cc 10 x 10 um with Rz 8 um
     - 52.55 dB
     - 32.0 and 27.7 MHz
     - 24.9 and 29.7 degrees
   * - 11. Switch beside STAGE1 (12 or 16 fingers), Cc 15.5 x 10 um, Rz 28
       or 24 um, then Cc and Rz swept
     - 52.55 dB
     - 29.9 and 24.0 MHz
     - 48.4 and 45.2 degrees, down to 33 degrees at 31 units swept
   * - 12. As 7 with a gate of 16 fingers a side, Rz 18 um, and Cc 12 x 10 um
       with Rz 14 um
     - 52.55 dB
     - 20.1 and 23.9 MHz
     - 49.3 and 39.6 degrees
   * - 13. As 12 with Cc 15.5 x 10 um and Rz 23 um (315 points and the
       swing row)
     - 52.55 dB
     - 21.8 MHz
     - 52.0 degrees
   * - 14. Chosen: as 12 with Cc 18.5 x 10 um and Rz 24 um (315 points and
       the swing row)
     - 52.55 dB
     - 19.0 MHz
     - 58.4 degrees

Attempts 3 to 5, 8 and 9 show that neither a wider tail, a shorter pair nor a
larger or smaller second stage lifts the GBW at ss and 1.08 V without costing
the DC gain or the margin. Attempts 6 and 7 reach 55 degrees and up to 40 MHz
only by the shelf of review row R34, which a gate resistance that follows VOUT
turns into a near-oscillation in the middle of the swing (R35). Attempts 10
to 14 keep the loop the same over the swing and show what the unit gives
without the shelf: 55 degrees with one unit costs the GBW at ss down to about
20 MHz. The GBW row stays open. Meeting them needs less load per off unit (review row
R33): the VOUT and VG wiring of the unit (tracks along the 56-finger source
row and the metal 4 buses) and the devices on VOUT.

Attempts of the second layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was built, extracted, merged and simulated with ``signoff sim``
on 2026-12-21, at ss, 1.08 V with 8 units and at ff, 1.32 V with 1 and 31
units (VOUT at VCM), with the offload bench at tt (a scratch script, not in
the repository). The Cc and Rz sweep ran the loop deck of those runs in
ngspice on the merged netlist with the MIM width and the resistor length
changed, at ss, 1.08 V with 1, 8 and 31 units and VOUT at 0.4 and 0.53 V, and
at ff, 1.08 and 1.32 V with one unit and VOUT at 0.15, 0.4 and 0.93 V. The
attempts A to H have a Miller transmission gate of 4 x 4 um a side (8 x 4 um
in H) between Cc and Rz, I and J a PMOS switch of 8 x 4 um, and all have the
sources in fingers of 6 um. From K on, the switch has a cell of its own.

.. list-table::
   :header-rows: 1

   * - Attempt
     - GBW, ss, 1.08 V, 8 units
     - Margin, ff, 1.32 V, 1 unit
     - VOUT and VG off load, tt
   * - A. Pair halved to 8 fingers a side, sources 1:8, stage 2 of 8 x
       4.5 um, Cc 18.5 x 10 um, Rz 24 um
     - 79.5 MHz at 82 degrees, on the shelf
     - 66.4 degrees
     - 3.96 and 1.25 pF
   * - B. As A with the pair at 16 fingers a side (the tail had 0.12 V of
       VSD at ss and 1.08 V with the halved pair)
     - 91.0 MHz at 56 degrees, on the shelf
     - 61.6 degrees
     - 4.01 and 1.83 pF
   * - C. As B with sources 1:10, stage 2 of 8 x 5 um and a pull-down on the
       tail node in off units
     - 99.1 MHz at 48 degrees, on the shelf
     - 64.0 degrees
     - 4.47 and 1.84 pF
   * - D. As C without the tail pull-down (it left VG as it was), Rz 10 um
     - 22.0 MHz
     - 54.2 degrees
     - 4.42 and 1.83 pF
   * - E. As D with sources 1:14 and stage 2 of 8 x 7 um
     - 22.3 MHz
     - 57.9 degrees
     - 5.37 and 1.83 pF
   * - Sweep on D: Cc 16 to 21 um wide, Rz 10 to 22 um
     - 19.4 to 26.6 MHz below the shelf; 65 to 90 MHz at Rz of 18 um or more
     - 51.5 to 62.8 degrees least over the swing
     -
   * - F. First choice: as D with Cc 20 x 10 um and Rz 12 um (315 points
       and the swing row, run ``build/second``), the design that the
       independent review worked through (review rows R45 to R51)
     - 21.98 MHz (16.25 MHz least, at 1.32 V)
     - 58.3 degrees
     - 4.45 and 1.83 pF
   * - G. As F with sources 1:20 and stage 2 of 8 x 10 um (gm2 about
       twice), then Cc swept from 12 to 20 um wide at Rz 12 um, ss at 1.08
       and 1.32 V
     - 22.5 to 15.8 MHz at Cc 20 um; 28.4 to 19.3 MHz at Cc 16 um
     - 64.5 degrees at Cc 20 um; 55.3 degrees least over the swing at 16 um
     - 6.97 and 1.83 pF
   * - H. As F with the Miller gate at 8 fingers of 4 um a side
     - 19.1 MHz (16.35 MHz at 1.32 V)
     - 56.1 degrees
     - 5.00 and 1.83 pF
   * - I. As F with the gate's NMOS half removed and its PMOS at 8 x 4 um,
       then Cc 15 to 20 um wide and Rz 10 to 16 um swept, ss at 1.08 and
       1.32 V
     - 18.2 to 19.0 MHz at Cc 20 um; 22.2 to 23.6 MHz at Cc 17 um and Rz
       14 um
     - 60.6 degrees at Cc 20 um; 57.0 degrees at Cc 17 um and Rz 14 um
     - 4.24 and 1.82 pF
   * - J. As I with Cc 17.5 x 10 um and Rz 14 um (315 points and the swing
       rows, run ``build/third``)
     - 21.81 MHz (21.09 MHz least, at 1.2 V)
     - 57.8 degrees (57.8 at 1.2 V)
     - 4.20 and 1.82 pF
   * - K. Chosen: as J with the switch in its own cell under the capacitor,
       so that CMILLER is a short column (review row R47), then Cc 14 to
       17.5 um wide at Rz 14 and 16 um swept, and Cc 16.5 x 10 um taken
       (315 points and the swing rows, run ``build/fourth``)
     - 22.78 MHz (22.00 MHz least, at 1.2 V); 20.8 to 30.5 MHz swept
     - 57.2 degrees (57.1 at 1.2 V); 51.8 to 59.1 degrees swept
     - 3.82 and 1.79 pF

Attempts A to C show the shelf again: with Rz of 24 um and the gate's 5 kOhm
at ss and 1.08 V, gm1 (Rz + R_gate - 1/gm2) is near 1, and the 8-unit
crossing jumps to 80 to 100 MHz while the margin there falls to 48 degrees.
Attempts E and G show that a larger second stage buys the margin only
slowly, because its drains add their own load: twice the gm2 (G) adds 2.5 pF
to VOUT, and the margin it gives lets Cc shrink only enough to lift the
least GBW from 16.25 to 19.3 MHz, at twice the second stage's current. Attempt H shows how much of VOUT's load is
the off units' Miller branches: a gate twice as wide adds its diffusions to
CMILLER, and VOUT gains 0.55 pF. The sweep shows the same trade
as the first layout: below the shelf, every Cc and Rz that keeps 55 degrees
with one unit at ff leaves the 8-unit GBW at ss under 27 MHz. Attempts I and
J take the transmission gate's NMOS half away: at 1.08 V it gave 3.9 of the
gate's 154 uS, and at 1.32 V it took the resistance down and the GBW with it.
The PMOS alone holds the GBW at ss within 7 percent over the supplies and
takes 0.2 pF off VOUT. Attempt K takes another 0.4 pF off VOUT by keeping
CMILLER short, and the margin that this frees lets Cc shrink by 6 percent.
The GBW row stays open with 22.00 MHz least. The hand model below gives the same verdict:
40 MHz needs the off units' load near the plan's 2.7 pF and about twice the
second stage's gm.

Loop gain
---------

.. figure:: soa/bode.png
   :width: 90%

   Loop gain T of the extracted array in unity feedback into 1 pF at 1, 8 and
   31 units, at tt and 1.2 V (solid) and at ff and 1.2 V (dashed), where the
   phase margin is least, with each crossing marked, on the extracted bias
   generator. Made by ``make bode VALUES=build/fourth/spec/values.csv`` after
   the run ``build/fourth`` of the measured figures, on 2026-12-21.

``make bode`` runs the loop bench at tt and 1.2 V for 1, 8 and 31 units with
VOUT at VCM and draws the magnitude and phase of T. If you set ``VALUES`` to
the ``spec/values.csv`` of a loop sweep or a sign-off run, it also draws the
three unit counts at the corner and supply of that run's least phase margin,
here ff and 1.2 V with one unit, at 57.1 degrees.

.. list-table:: Crossings of the plot
   :header-rows: 1

   * - Units
     - tt, 1.2 V
     - ff, 1.2 V
   * - 1
     - 17.8 MHz, 61.9 degrees
     - 21.2 MHz, 57.1 degrees
   * - 8
     - 25.3 MHz, 101.0 degrees
     - 32.3 MHz, 97.4 degrees
   * - 31
     - 25.3 MHz, 108.0 degrees
     - 32.7 MHz, 105.7 degrees

With one unit the second pole lies near the crossing, so the margin is least
there. More units move the second pole out with their gm2, and the nulling
zero then lifts the phase above the crossing. With 8 and 31 units the loop
gain flattens near -5 dB from about 50 to 150 MHz, which is the shelf of
review row R34 held under 0 dB.

Off-current budget
------------------

``benches/budget.sp`` holds one unit off (EN low, ENB high, VOUT, VG and VCM
at 0.4 V, VBP from the benches' bias), the dummy unit tied off as in the
array, and the whole array off for its enable gates. Each has its own ammeter
on VDDA. The deck keeps the terminal currents of every device, and
``benches/budget.py`` sums the drain currents of each path. It finds the
devices by their schematic names, so the bench runs on the schematic only,
for example ``signoff sim signoff/integrator1.toml budget --schematic
--corner ff --at vdd=1.32``. No row uses it, so ``signoff run`` leaves it
out.

``make budget`` runs it and the leak bench on the extracted array at ff and
1.32 V, and writes the table below (run of 2026-12-21, second layout). The pass
switch row is the current that leaves the unit's VBP pin, which the pull-up
feeds from VDDA. The pull-up row is the rest of the pull-up's current. The
rest of the unit is its ammeter less the tail, the second-stage source and
the pull-up.

.. include:: soa/budget.rst

The budget of 31 units, the dummy and the enable gates is 190.7 nA on the
second layout (491.5 nA on the first). It lies within 0.02 nA of the
schematic array in the same run and of ``leak.array_ua`` on the extracted
array, and meets the plan's 0.5 uA with room. The second-stage source (20
fingers of 6 um, 120 um) takes 84 percent of a unit's off current, 4.7 nA,
where 56 fingers of 1.5 um (84 um) took 12.7 nA: a wide finger of
pfet_01v8_lvt leaks about a third of what a narrow one leaks per micron. The
enable gates take 10.7 nA, just over the plan's 0.01 uA line.

Hand calculations
-----------------

``tests/test_soa_hand.py`` runs the loop bench on the schematic at tt and
1.2 V with 8 units on, reads gm and gds of the gain devices of unit U3_0 at
its operating point, and compares two hand calculations with the bench. Cc
comes from the MIM's drawn sides and the kit's cap_mim_m3_1 parameters at the
typical corner (2.00 fF/um^2, 0.15 um added to each side). The GBW must agree
within 30 % and the DC gain within 3 dB, so a factor of 2 fails either test.

.. list-table:: Unit U3_0 at tt and 1.2 V, 8 units on, schematic, on the bias generator's schematic
   :header-rows: 1

   * - Quantity
     - Value
   * - gm1, input side of the pair (16 fingers)
     - 54.94 uS
   * - Cc, 2.00 fF/um^2 x (16.5 um + 0.15 um) x (10 um + 0.15 um)
     - 338.0 fF
   * - gm1/(2 pi Cc)
     - 25.87 MHz
   * - loop.gbw_mhz, schematic / extracted
     - 26.91 MHz / 25.27 MHz
   * - gds of the pair's output side, of the load's output branch
     - 2.85 uS, 0.72 uS
   * - gm2, gds of the second stage, gds of its source
     - 1321 uS, 19.53 uS, 12.06 uS
   * - gm1/(gds1 + gds_load) x gm2/(gds2 + gds_source)
     - 15.4 x 41.8, 56.18 dB
   * - loop.gain_db, schematic / extracted
     - 56.15 dB / 56.14 dB

The DC gain agrees within 0.04 dB and the GBW within 4 percent on the
schematic. On the first layout the GBW test missed (43.1 MHz on the
schematic against 30.6 MHz for gm1/(2 pi Cc)), because its 8-unit crossing
rode the shelf of review row R34, and it was kept as a listed miss. On the
second layout both GBW tests pass, and they are no longer listed misses. The
schematic figures are printed by ``python3 -m pytest -s
tests/test_soa_hand.py``, and the extracted ones come from the run
``build/fourth`` of the measured figures.

Hand model
----------

The hand model was built and fitted on the first layout, before the redraw,
and its region guided the second.

``scripts/unit_model.py`` is a small-signal model of n units in parallel in the
loop bench (unity feedback through the probe, 1 pF on VOUT). It solves the
node equations of MIRROR, STAGE1, VOUT and the two inner nodes of the Miller
branch (VOUT, Miller gate, CMILLER, Cc, ZERO, Rz, STAGE1) over 1 kHz to
10 GHz, and reads the gain, the crossing and the margin with the loop bench's
own ``benches/loop_gain.py``, so a loop without a crossing prints 0 MHz and
-180 degrees with a reason, as the bench does. VG and VOUT are one node in
unity feedback. That node carries 1 pF, the off units' load scaled by the
positions that are off (32 - n of 32, the dummy being always off), and the
fitted output capacitance of each on unit.

Every value but three comes from a measurement that you can repeat.

.. list-table:: Inputs of the model (``scripts/unit_model.toml``)
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - gm1 at tt, 1.2 V
     - 72.7 uS
     - schematic operating point of U3_0, as ``tests/test_soa_hand.py``
       reads it
   * - gm1 at ss, 1.08 V and at ff, 1.32 V
     - 61.5 and 87.0 uS
     - the same; the 1/R rule gives 64.5 and 84.1 uS, so the supply term
       is 0.953 at ss, 1.08 V and 1.035 at ff, 1.32 V
   * - gm2 at tt, ss and ff
     - 1147, 1149 and 1326 uS
     - the same (at VOUT = 0.4 V)
   * - Miller gate at VOUT = 0.4 V, tt, ss, ff
     - 231, 930 and 118 Ohm
     - the same, 1/(gds of both devices); at ss, 1.08 V it is 138, 5518 and
       455 Ohm at 0.15, 0.53 and 0.93 V
   * - Cc at tt
     - 378.6 fF, times 1.134 at ss and 0.876 at ff
     - the kit's cap_mim_m3_1 parameters; the factors are the MIM factors
       of ``sizing/integrator1.toml``
   * - Rz at tt
     - 11.83 kOhm, times 1.126 at ss and 0.865 at ff
     - a DC run of the kit's res_high_po_0p69 of 24 um; the factors are the
       res_high_po factors of the sizing record (the kit's own give 1.120
       and 0.867)
   * - wiring of the Miller branch
     - 16.4 fF across Cc, 29.5 fF on CMILLER, 4.7 fF on ZERO, 8.5 fF from
       STAGE1 to VOUT and VG, 35.0 fF on MIRROR
     - the capacitors of unit U0_0 in ``build/merged/soa_array.spice``
   * - off units' load
     - 7.04 pF (5.093 pF on VOUT and 1.947 pF on VG)
     - the table of the off units' load above

The model was fitted at tt, 1.2 V and 8 units to the extracted loop gain
(``signoff sim -j 2 signoff/integrator1.toml loop --corner tt --at vdd=1.2
--at units=8 --out build/model_fit``, then ``python3 scripts/unit_model.py
fit``, 2026-12-21). The fit adjusts the parasitic terms only, on the
magnitude and phase from 1 to 200 MHz (rms error 0.049 in natural log and
radians). Above 200 MHz the loop gain is below -10 dB and shaped by nodes
that the model leaves out.

.. list-table:: Fitted terms
   :header-rows: 1

   * - Term
     - Fitted
     - For comparison
   * - C1, STAGE1 to ground
     - 164.5 fF
     - about 114 fF from the schematic's gate and junction capacitances and
       the extraction's 45.6 fF of wiring
   * - output capacitance of each on unit, VOUT and VG
     - 315.0 fF
     - an off position loads 220 fF, and an on pair adds about 88 fF of
       gate to VG
   * - coupling across Cc beyond the counted wiring
     - 14.4 fF
     -

``python3 scripts/unit_model.py predict build/model_fit build/model_ss
build/model_ff build/model_tt`` sets the model against the extracted runs
of ``signoff sim -j 2 signoff/integrator1.toml loop --corner ss --at
vdd=1.08 --at units=1,8,31 --out build/model_ss`` and the same at ff, 1.32 V
and at tt, 1.2 V (2026-12-21). The extracted figures are those of the
measured figures above.

.. list-table:: Model against the extraction (VOUT at VCM unless named)
   :header-rows: 1

   * - Point
     - gbw_mhz, model / extracted
     - pm_deg, model / extracted
   * - ss, 1.08 V, 8 units
     - 35.0 / 30.2
     - 116.9 / 111.9
   * - ff, 1.32 V, 1 unit
     - 24.3 / 24.7
     - 57.0 / 57.0
   * - ff, 1.32 V, 1 unit, VOUT at 0.15, 0.53, 0.93 V
     - 23.1, 24.3, 23.7 / 23.0, 24.7, 24.0
     - 59.5, 56.9, 56.4 / 59.6, 56.8, 56.3
   * - ss, 1.08 V, 1 unit
     - 17.4 / 17.0
     - 69.8 / 68.0
   * - tt, 1.2 V, 1, 8 and 31 units
     - 19.8, 43.4, 44.2 / 19.7, 38.7, 39.4
     - 61.3, 107.9, 123.7 / 60.9, 105.1, 118.2
   * - ff, 1.32 V, 8 and 31 units
     - 58.7, 63.8 / 52.2, 54.5
     - 101.5, 121.0 / 100.0, 115.5
   * - ss, 1.08 V, 31 units, VOUT at 0.53 V
     - 176.3 / 166.3
     - 34.2 / 48.2

With one unit the model holds the crossing within 0.7 MHz and the margin
within 2.2 degrees at every corner and level. With 8 or more units it reads
the GBW 10 to 17 percent high, because the crossing lies on the nulling
zero's shelf, where the loop gain is flat and a small error in level moves
the crossing far. At ss, 1.08 V and 31 units in mid-swing it is 14 degrees
pessimistic. The scan therefore asks the modelled 8-unit GBW at ss and
1.08 V for 40 MHz and, with the model's error of 1.16 taken out, for
46.4 MHz. ``tests/test_unit_model.py`` fails if the record's error moves by
more than 3 percent from that ratio, or the one-unit margin by more than
2 degrees from 57.0.

Region
~~~~~~

``python3 scripts/unit_model.py scan --shelf 1`` and ``--shelf 0.7``
(2026-12-21) run Cc from 0.3 to 1.2 times 378.6 fF and Rz from 0.2 to 2.0
times 11.83 kOhm in steps of 0.1 and 0.2 (values at tt). A design holds when
the 8-unit GBW at ss and 1.08 V meets its limit, the margin with one unit at
ff and 1.32 V is 55 degrees or more, and so is the least margin over 1, 2,
3, 4, 6, 8, 12, 16, 24 and 31 units at ss, 1.08 V and ff, 1.32 V with VOUT
at 0.15, 0.4, 0.53 and 0.93 V. The shelf gm1 (Rz + R_gate - 1/gm2) must
stay below 1 at each of those points (review row R35). Above about 0.7 the
8-unit crossing rides the shelf (review row R34), where the model scatters
from 40 to 140 MHz between neighbouring Rz steps, so the table gives both
limits. A gm2 scale widens the second stage and its source, with their
junctions and gate in C1 and the output node. The gate between Cc and Rz is
8 x 2 um a side at 0.45 V, 4.3 kOhm at ss, 1.08 V and 0.28 kOhm at ff,
1.32 V, and takes its diffusion off VOUT.

.. list-table:: Fastest design that holds every margin with the shelf below 0.7, modelled 8-unit GBW at ss, 1.08 V
   :header-rows: 1

   * - Off load, Miller gate
     - gm2 x 1
     - gm2 x 1.5
     - gm2 x 2
     - gm2 x 3
   * - 7.04 pF (first layout), on VOUT
     - none holds
     - 19.4 MHz
     - 21.3 MHz
     - 26.1 MHz
   * - 7.04 pF, between Cc and Rz
     - none holds
     - 23.1 MHz
     - 25.7 MHz
     - 32.4 MHz
   * - 2.7 pF (budget), on VOUT
     - 23.1 MHz
     - 29.1 MHz
     - 33.3 MHz
     - 38.7 MHz
   * - 2.7 pF, between Cc and Rz
     - 27.5 MHz
     - 35.9 MHz
     - 42.3 MHz at Cc 227 fF, Rz 4.73 kOhm
     - 51.2 MHz at Cc 189 fF, Rz 4.73 kOhm

With the shelf allowed up to 1, the gate between Cc and Rz also admits
designs at the first layout's load (2 of 100 with gm2 x 1, 2 with x 2 and 3 with x 3),
every one with a shelf of 0.73 to 0.87 and a modelled GBW of 81 to 132 MHz.
They ride the shelf that review row R34 rejects. With the gate on VOUT
nothing reaches 40 MHz at either load or shelf limit, because the gate's 5.5 kOhm in
mid-swing at ss and 1.08 V lifts the shelf, and every Rz low enough to keep
it down costs the one-unit margin.

The only designs that hold without the shelf need the budget load, the Miller
gate between Cc and Rz and about twice the first layout's gm2. With gm2 x 2, Cc of
227 fF and Rz of 4.73 kOhm the model gives 42.3 MHz, short of 46.4 MHz once
its own error is taken out. With gm2 x 3, Cc of 189 fF and Rz of 4.73 kOhm it
gives 51.2 MHz, 44 MHz with the error taken out, and margins of 58.2 degrees
with one unit at ff and 1.32 V and 57.9 degrees at the least over 1 to 31
units and the swing (``python3 scripts/unit_model.py check --switch middle
--gm2 3 --cc 189.3 --rz 4.732 --off 2.7``). Three times gm2 is three times
the second stage's current, about 220 uA a unit at tt, and about three times the
second-stage source's off current.

The model leaves out the tail node, the PGATE node and its pass switch (the
second stage's source is taken as ideal), the distributed resistance of the
wiring and of Rz, the non-quasi-static delay of the devices, the coupling of
VOUT to the floating nets of off units beyond their measured capacitance,
and any change of the off units' load with VOUT. The off load is scaled as
a whole, not split into wiring that stays and devices that switch, and the
new gate's nodes are estimated from the first layout's gate at half its width. The
scan's gm1 and gm2 are the first layout's at each corner, so a redrawn unit must be
measured again before its numbers count.

Open items
----------

- The GBW row misses at every point (22.00 MHz least, at ss and 1.2 V). The
  off units load the output with about 5.6 pF in unity feedback, and the
  one-unit margin at ff sets Cc. The hand model needs the off units' load
  near the plan's 2.7 pF and about twice the second stage's gm. A faster
  unit also serves review row R28.
- The off units' load misses the plan's budget (own stretch rows
  offload_vout and offload_vg): 3.82 and 1.79 pF at tt against 2.0 and
  0.7 pF. The unit is 72.0 x 41.9 um, not the half of the first that the plan
  asked, because the Miller capacitor still sits beside the devices. About
  0.55 pF of VOUT's coupling is the capacitor's own plate fringe, which sits
  in each off unit's Miller branch.
- The DC gain at the ends of the swing (own stretch row dc_gain_swing,
  37.6 dB least) and the current sharing between units under mismatch
  (review rows R48 and R49).
- The stretch row unit_current misses (74.0 to 97.5 uA against 40 uA).
- The wake bench must cover turning units off and on away from VCM and
  partial wakes (review rows R36, R37 and R50). With the Miller switch
  between Cc and Rz, CMILLER floats in an off unit and needs a keeper.
- The shorted-Miller entry on phase_margin runs only with ``--release``: a
  layout fault can't use the merged netlist, so its 279 runs read Magic's own
  extraction at about 34 s each (about 3,800 fingers), about 2.6 CPU hours (review
  row R9).
