Bias generator
==============

``bias_gen`` makes VBP, the gate voltage of every SOA unit's tail and
second-stage source. It is a PMOS beta multiplier whose reference devices work
at the input pair's inversion coefficient, so the pair's gm times the
generator's resistor stays nearly constant over the corners, and the GBW
follows 1/(R C) instead of the current. Its output stack copies one unit's
tail and one pair half, so VBP sets the right tail current at the unit's own
headroom, also at 1.08 V. The cell sits on its own supply VDDB, so the
array's off current on VDDA can be measured alone.

On the first layout of the extracted array, the generator brought the
spread of the 8-unit GBW over the nine corner and supply points from 3.62 to
1.73, and the least GBW at ss from 19.0 MHz to 30.2 MHz. On the second layout
the spread is 1.53 (run ``build/fourth`` of :doc:`soa`, 2026-12-21). The specification's 40 MHz is still missed, because of
the off units' load on the array's output (see :doc:`soa`).

Circuit
-------

.. figure:: cells/bias_gen.png
   :width: 95%

   bias_gen, 302.83 um x 45.91 um

``BiasGen`` in ``tidal_prims/blocks/bias.py`` holds three parts:

* The core. MP1 is a PMOS diode (net PB). MP2, k times as wide, has the
  res_high_po resistor from VDDB to its source (RS). The NMOS mirror's diode
  (NB) takes MP2's current, and its second branch feeds MP1, so both carry the
  core current I.
* The output stack. The mirror's third branch sinks 16 I from VBP through MC
  and MD. MD (gate VBP, source VDDB) is a scaled tail. MC (gate VCM, body
  VDDB) is a scaled pair half at the pair's current per square, so MD's drain
  X sits where a unit's tail drain sits, and MD works at the tail's
  source-drain voltage. VBP is then the gate voltage at which a tail carries
  its share of 16 I at the unit's headroom. VBP's impedance is about 1/gm of
  MD.
* The start-up. A chain of three long PMOS devices pulls SU up while NB is
  low, and MS3 then drives current from PB into NB until the loop conducts.
  Once NB rises, MS2 pulls SU down and MS3 turns off.

.. list-table:: Sizes (``BIAS_GEN``), pfet_01v8_lvt and nfet_01v8_lvt
   :header-rows: 1

   * - Device
     - Fingers x W/L (um)
     - Reason
   * - MP1
     - 12 x 12/2
     - W/L of 72 at the core current: the pair half's current per square
   * - MP2
     - 48 x 12/2 (k = 4)
     - L of 2 um: with L of 0.65 um, MP2's drain-induced threshold shift
       moved the tail current by 21 percent from 1.08 V to 1.32 V at ss (a
       scratch run of the schematic, not kept)
   * - Resistor
     - res_high_po_0p69, 15.7 um
     - sets the tail current at tt near the first array's
   * - Mirror
     - 4 x 2/4 a unit, branches 1 : 1 : 16, two rows
     - L of 4 um holds the mirror ratio while MN1's drain follows VDDB
   * - MD
     - 64 x 3/1
     - eight tails' W/L at 16 I (about 129 uA at tt), for VBP's recovery
       after a kick
   * - MC
     - 120 x 6/0.65
     - the pair half's L and current per square at 16 I
   * - MS1A to MS1C
     - 3 in series, 0.42/8 each
     - a weak pull-up, under 0.5 uA once the loop runs
   * - MS2
     - 1 x 0.42/2
     - weak, so that SU stays high until the core is well on its way
   * - MS3
     - 10 x 0.42/2
     - injects enough to start from the held state within about 4 us at ss
       and 1.08 V (a scratch run of the schematic, not kept), where the first
       sizes (MS2 and MS3 one finger of 0.42/1 each) took 8 us

.. list-table:: Ports of ``.subckt bias_gen VBP VCM VDDB VSS``
   :header-rows: 1

   * - Port
     - Use
   * - VBP
     - output, the gate voltage of every unit's tail and second-stage source
   * - VCM
     - input, the common-mode level, the gate of the pair-half copy MC
   * - VDDB
     - supply of the generator, at the level of VDDA
   * - VSS
     - ground

The layout is drawn from the library's primitives. The two-row NMOS mirror
runs across the bottom, the core and the start-up NMOS sit above it with their
PB and NB tracks level, and the pair-half and tail copies sit on the right. The
resistor is a one-bit ``ResArray`` turned on its side beside the start-up
PMOS. Every device row has end dummies inside its own guard ring. The four
pins are metal 4 buses across the cell, VBP 1 um wide, and PB and NB carry
text labels, so a bench can set initial conditions on them in the extracted
netlist. DRC, LVS, extraction and LEF are clean (``signoff run
signoff/integrator1.toml``), and Magic's netlist holds 347 devices, the same
count as the schematic. As for the array, the benches simulate Magic's netlist
with its parallel fingers merged (``make merged``, 18 devices): a loop run on
one core took 5.8 s with it against 9.0 s with Magic's own netlist and 5.5 s
with the first array's behavioural bias (2026-12-21, one run of the CI's deck
at tt, 1.2 V and 8 units each).

Regime and law
--------------

The input pair works in moderate inversion, so the core does too. MP1 and MP2
have their bulk on VDDB, so MP2's source sits I R below its bulk, and EKV's
source-referred law gives

.. math::

   I R = U_T \left[ F\!\left(\frac{I}{I_{spec}}\right) - F\!\left(\frac{I}{k I_{spec}}\right) \right],
   \qquad F(i) = 2q + \ln q, \quad i = q^2 + q,

with I_spec MP1's specific current. In weak inversion this reduces to
I R = U_T ln k, and in strong inversion to
I = (2 U_T (1 - 1/sqrt(k)))^2 / (R^2 I_spec). ``scripts/bias_hand.py`` takes R
from the kit's resistor model (7.92 kOhm at tt) and I_spec from MP1's
source transconductance in the kit's model (4.32 uA at tt, an inversion
coefficient of about 1.6), and solves the law for 7.02 uA. The schematic's
core current at tt and 1.2 V is 8.03 uA, 14 percent higher, because the law
leaves out MP2's and the mirror's output conductance
(``tests/test_bias.py::test_core_current_agrees_with_the_law``, which allows
20 percent and refuses a factor of two).

MP1 carries 8.03 uA at a W/L of 72, 0.112 uA per square. A pair half carries
half of the 9.5 uA tail at a W/L of 36.9, 0.129 uA per square. Both work at
nearly one inversion coefficient, so the pair's gm times R follows the core's.

At ss and 1.08 V, the extracted generator and the schematic give the same tail
current, 8.2605 uA, and supply current, 127.22 uA
(``tests/test_bias.py::test_extraction_agrees_with_the_schematic``, a second
simulation at a corner other than the law's).

Operating point
---------------

These figures come from ``signoff sim -j 3 signoff/integrator1.toml bias --at
vdd=1.08,1.2,1.32 --at ramp=100n --at held=0`` on the extracted generator
(2026-12-21). The tail current is that of one unit's tail in the bias bench,
with its drain held by both pair halves at VCM. The bench's tail is the
second layout's, 2 fingers of 6 um x 1 um. The first layout's tail, 8
fingers of 1.5 um, carried about 30 percent more at the same VBP (8.22 to
11.91 uA, run ``build/after`` of 2026-12-20), because narrow fingers of
pfet_01v8_lvt have a lower threshold. MD, the generator's copy of the tail,
has fingers of 3 um and was not redrawn.

.. list-table:: Tail current and generator supply current (bias bench)
   :header-rows: 1

   * - Corner
     - Tail at 1.08 / 1.2 / 1.32 V (uA)
     - Generator and tail from VDDB at 1.2 V (uA)
   * - ss
     - 6.74 / 6.13 / 6.10
     - 129.4
   * - tt
     - 7.13 / 6.90 / 6.98
     - 151.5
   * - ff
     - 8.25 / 8.20 / 8.36
     - 183.5

The supply term that review row S1 describes is gone from the tail: the tail
current moves by 10 percent or less from 1.08 V to 1.32 V, where the first
array's bench bias lost tail current at 1.08 V. With the second layout's
tail it falls at ss from 1.08 V to 1.32 V, where the first layout's rose by
1.5 percent, because the wide fingers no longer match MD's. On the first layout the 8-unit GBW rose by 6 to 14
percent from 1.08 V to 1.32 V. On the second it moves by 8 percent or less
over the supplies at each corner (see :doc:`soa`).

Start-up
--------

The bias bench (``benches/bias.sp``) ramps VDDB and VCM from zero in 100 ns or
1 ms, or with ``held = 1`` starts at full supply with PB at VDDB and NB at 0 V
through initial conditions, the state in which the loop carries no current.
It prints ``start_ok``, 1 where the tail current 10 us after the ramp reaches
90 percent of the operating point at full supply, and the current itself. The
specification's stretch row ``bias_start`` (both ramps) and the own row
``bias_start_held`` are met at every corner and supply in the run above.

A copy of the package with the deliberate test bug
``tests/faults/no_startup.patch``, which removes the start-up branch, stays at
zero current from the held state (``start_ok = 0`` at ss and 1.08 V,
``tests/test_bias.py``). Once the loop runs, the start-up branch draws 0.448 uA
at ff and 1.32 V and 0.111 uA at ss and 1.08 V, the difference of the supply
current with and without it
(``tests/test_bias.py::test_start_up_draws_almost_nothing``, which fails above
1 uA).

VBP kick and recovery
---------------------

Waking units connect gates that sat at VDDA to VBP. The kick bench
(``benches/kick.sp``) wakes 1, 8 or 31 units at once from every unit off, on
the extracted array and generator, and prints the kick and the time after the
enable edge until VBP stays within 1 mV and 5 mV of its final level. 1 mV on
VBP is about 1.5 percent of the tail current. No row runs it, because a run
takes about 50 s on the merged array. It is a term of the wake budget, which
the wake row will judge once the block and its wake bench exist.

The run ``signoff sim -j 7 signoff/integrator1.toml kick --at vdd=1.08,1.2,1.32
--at units=1,8,31 --out build/kick`` (2026-12-20) gave these figures, as the
kick in mV and then the times to 1 mV and to 5 mV in ns:

.. list-table:: VBP kick and recovery, extracted generator and array
   :header-rows: 1

   * - Corner, supply
     - 1 unit
     - 8 units
     - 31 units
   * - ss, 1.08 V
     - 10.2, 72, 23
     - 52.3, 132, 123
     - 93.4, 209, 196
   * - ss, 1.2 V
     - 10.7, 68, 15
     - 64.2, 124, 109
     - 129.1, 178, 166
   * - ss, 1.32 V
     - 13.0, 50, 14
     - 85.6, 107, 87
     - 180.1, 150, 138
   * - tt, 1.08 V
     - 9.9, 65, 15
     - 56.1, 121, 109
     - 101.9, 207, 158
   * - tt, 1.2 V
     - 11.8, 42, 13
     - 71.9, 97, 77
     - 133.3, 133, 120
   * - tt, 1.32 V
     - 14.1, 35, 12
     - 88.7, 78, 62
     - 156.4, 106, 100
   * - ff, 1.08 V
     - 10.3, 41, 13
     - 58.0, 83, 73
     - 100.9, 164, 107
   * - ff, 1.2 V
     - 12.2, 34, 12
     - 70.0, 66, 58
     - 118.3, 111, 86
   * - ff, 1.32 V
     - 13.2, 29, 11
     - 75.7, 56, 50
     - 130.1, 81, 75

The slowest recovery is 209 ns to 1 mV with 31 units at ss and 1.08 V, where
the first plan of the generator, with half the core and output current, took
308 ns (review row R38). The output stack pulls VBP down with at most its own
current after a kick that raises VBP, so a larger kick costs time roughly in
proportion. The wake row, when it is built, must hold this term together with
the pass switches' time constant and the unit's own settling.
