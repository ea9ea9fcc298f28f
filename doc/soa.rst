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

Open items
----------

- The unit must be sized again for the loop rows: at least 50 dB at ff, 40 MHz
  at ss and 1.08 V with 8 units, and 55 degrees with one unit, with the
  array's wiring on VOUT and VG. A faster unit also serves review row R28.
- A loop run takes about 2 s on the merged netlist, and ``signoff run
  signoff/integrator1.toml --only spec -j 2`` took 10.8 CPU minutes. The
  shorted-Miller entries on dc_gain and phase_margin run on Magic's own
  extraction at about 25 s a run, so ``--only faults -j 2`` took 81 CPU minutes
  and stopped the phase_margin entry at the 60-minute time-out (review row R9).
- The off-current budget is measured for the whole array only. Bode plots of
  the loop gain at 1, 8 and 31 units are not drawn yet.
