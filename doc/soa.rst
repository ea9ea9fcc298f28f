Switchable op-amp unit and array
================================

The first integrator's amplifier is an array of switchable op-amp (SOA) units,
as Section 3.4 of "A Design Methodology for Fully Reconfigurable Delta-Sigma
Data Converters" describes. Each unit is a two-stage Miller amplifier that
turns off by pulling every gate, and bit k of the 5-bit array turns on 2^k
units. This page describes the first pass of the unit and the array. Both are
drawn and pass DRC, LVS and extraction, and the array's off current meets the
specification. The loop rows (DC gain, GBW and phase margin) are not met yet,
and their bench is not yet in sign-off (see Open items).

Unit
----

.. figure:: cells/soa_unit.png
   :width: 90%

   soa_unit, 70.88 um x 40.33 um

``SoaUnit`` in ``tidal_prims/blocks/soa.py`` is built from the library's
primitives. The PMOS common-centroid pair takes VG on side A and VCM on side
B. The NMOS mirror load mirrors side A (its diode, MIRROR) into side B
(STAGE1). A PMOS mirror with its gate as a port (PGATE) holds the tail in
branch 0 and the second stage's source in branch 1. The NMOS second stage
drives VOUT from STAGE1. The Miller branch runs from VOUT through the MIM
capacitor (bottom plate on VOUT), the res_high_po nulling resistor and the
strip's Miller switch to STAGE1. The switch strip pulls PGATE to VDDA, MIRROR
and STAGE1 to VSS, opens the pass switch from VBP and the Miller switch when
EN is low.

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

.. list-table:: First-pass sizes (``SOA_UNIT``)
   :header-rows: 1

   * - Part
     - Size
   * - input pair (soa_pair)
     - PMOS, 16 fingers of 2 um x 0.4 um a side
   * - load (soa_load)
     - NMOS 1:1, 4 fingers of 0.5 um x 0.5 um a branch
   * - sources (soa_sources)
     - PMOS 1:5, 8 fingers of 1.5 um x 1 um a unit (tail 8, second stage 40)
   * - second stage
     - NMOS, 20 fingers of 1 um x 0.5 um
   * - Miller capacitor
     - cap_mim_m3_1, 11.5 um x 11.5 um
   * - nulling resistor
     - res_high_po_0p69, 14 um
   * - switch strip
     - strip_soa_unit of the library

Every PMOS that holds VDDA on its source while the unit is off (the sources,
the pull-up and the PMOS of the pass switch) has L of 1 um, as review row R1
asks. ``tests/test_soa_circuit.py`` holds this on the flattened netlist.

Array
-----

.. figure:: cells/soa_array.png
   :width: 90%

   soa_array, 635.21 um x 193.32 um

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

The extraction gives VOUT 2.13 pF of wiring and VG 1.01 pF over the whole
array (65.5 fF and 30.4 fF a unit, from ``signoff extract`` of 2026-12-20).

Measured figures
----------------

``signoff run signoff/integrator1.toml`` of 2026-12-20 passed DRC, LVS, PEX
and LEF of both cells and caught the shorted-Miller fault in LVS. Its benches
feed VBP from a PMOS diode whose current follows 1/R^2 of a res_high_po sense
segment (review row R4).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - array_off_current (leak.array_ua)
     - 1 uA
     - 0.037 to 0.041 uA
     - 0.007 to 0.008 uA
     - 0.343 to 0.376 uA
   * - unit_current, stretch (op.unit_ua)
     - 40 uA
     - 59.9 to 62.2 uA
     - 45.7 to 47.8 uA
     - 82.9 to 85.7 uA

Each range spans 1.08 to 1.32 V. The off current meets the specification and
the plan's 0.5 uA budget at ff and 1.32 V. The unit current misses the
stretch row, as the plan expected for a unit of 60 to 80 uA.

The loop bench (``benches/loop.sp`` with ``benches/loop_gain.py``) measures
the loop gain with a Tian probe in unity feedback into 1 pF. A partial sweep on
the extracted array (the bench's own worktree, 2026-12-20) gave DC gains of
43.1 dB (ff, 1.08 V) to 52.1 dB (ss, 1.32 V), a GBW with 8 units of 27.6 MHz
at ss and 1.08 V, and a phase margin with one unit of 47.6 to 51.6 degrees.
All three rows miss with these first-pass sizes.

Loop gain
---------

.. figure:: soa/bode.png
   :width: 90%

   Loop gain T of the extracted array in unity feedback into 1 pF at 1, 8 and
   31 units, at tt and 1.2 V (solid) and at tt and 1.32 V (dashed), with each
   crossing marked. Made by ``make bode
   VALUES=build/signoff/loop/spec/values.csv`` after ``signoff sim
   signoff/integrator1.toml loop -j 2 --out build/signoff/loop``.

``make bode`` runs the loop bench at tt and 1.2 V for 1, 8 and 31 units and
draws the magnitude and phase of T. If you set ``VALUES`` to the
``spec/values.csv`` of a loop sweep or a sign-off run, it also draws the three
unit counts at the corner and supply of that run's least phase margin. For the
first-pass unit that point is tt and 1.32 V with one unit, at 47.6 degrees.

With one unit the second pole lies close to the crossing (20.2 MHz at tt and
1.2 V), so the margin is least there. More units move the second pole out with
their gm2, and the nulling zero lifts the phase near the crossing, to 87
degrees at 8 units and 105 degrees at 31 units.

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
1.32 V, and writes the table below. The pass switch row is the current that
leaves the unit's VBP pin, which the pull-up feeds from VDDA. The pull-up row
is the rest of the pull-up's current. The rest of the unit is its ammeter less
the tail, the second-stage source and the pull-up.

.. include:: soa/budget.rst

The budget of 31 units, the dummy and the enable gates is 376.4 nA, which is
within 0.02 nA of both the schematic array in the same run and
``leak.array_ua`` on the extracted array, and meets the plan's 0.5 uA. Both
PMOS sources leak about 0.15 nA per um of width, with their drains about
0.93 V below VDDA (TAIL settles at 0.39 V). The second stage's 60 um
therefore carry 80 % of a unit's current and the tail's 12 um only 16 %, the
reverse of the plan's budget. Each further 10 um of second-stage source adds
about 1.5 nA a unit and 47 nA to the array. The enable gates take 10.7 nA,
just over the plan's 0.01 uA line.

Hand calculations
-----------------

``tests/test_soa_hand.py`` runs the loop bench on the schematic at tt and
1.2 V with 8 units on, reads gm and gds of the gain devices of unit U3_0 at
its operating point, and compares two hand calculations with the bench. Cc
comes from the MIM's drawn sides and the kit's cap_mim_m3_1 parameters at the
typical corner (2.00 fF/um^2, 0.15 um added to each side). The GBW must agree
within 30 % and the DC gain within 3 dB, so a factor of 2 fails either test.

.. list-table:: Unit U3_0 at tt and 1.2 V, 8 units on, schematic
   :header-rows: 1

   * - Quantity
     - Value
   * - gm1, input side of the pair (16 fingers)
     - 78.15 uS
   * - Cc, 2.00 fF/um^2 x (11.5 um + 0.15 um)^2
     - 271.4 fF
   * - gm1/(2 pi Cc)
     - 45.82 MHz
   * - loop.gbw_mhz, schematic / extracted
     - 47.31 MHz / 41.49 MHz
   * - gds of the pair's output side, of the load's output branch
     - 11.83 uS, 0.91 uS
   * - gm2, gds of the second stage, gds of its source
     - 802.2 uS, 10.23 uS, 6.88 uS
   * - gm1/(gds1 + gds_load) x gm2/(gds2 + gds_source)
     - 6.13 x 46.9, 49.18 dB
   * - loop.gain_db, schematic / extracted
     - 49.24 dB / 49.24 dB

The schematic figures are printed by ``python3 -m pytest -s
tests/test_soa_hand.py``, and the extracted ones come from ``signoff sim
signoff/integrator1.toml loop --corner tt --at units=8 --at vdd=1.2``. The
pair's own gds sets 93 % of the first stage's output conductance, so a longer
input pair is where the DC gain can be found.

Open items
----------

- The unit must be sized again for the loop rows: at least 50 dB at ff, 40 MHz
  at ss and 1.08 V with 8 units, and 55 degrees with one unit, with the
  array's wiring on VOUT and VG. A faster unit also serves review row R28.
- A loop run on the extracted array takes about 35 s, so the 315 runs of the
  three loop rows are hours of CPU, over the CI budget (review row R9). The
  bench enters ``signoff/integrator1.toml`` once its runs are short, with the
  shorted-Miller fault entries on dc_gain and phase_margin.
- The Bode plot, the off-current budget and the hand calculations above are
  those of the first-pass unit. Run ``make bode``, ``make budget`` and
  ``tests/test_soa_hand.py`` again once the unit is resized.
