Characterisation of the primitives
==================================

The benches in ``benches/`` measure the primitives on their extracted
netlists. The binding row ``cap_array_ratio`` of ``signoff/prims.limits.toml``
gates sign-off. The stretch rows of that file (``mirror_ratio``,
``pair_offset_mc`` and ``res_array_ratio``) and the project's own stretch rows
in ``signoff/prims.toml`` (the switch strip's on-resistance and off current,
and ``cap_array_ratio_mc``) are printed and gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, run of 2026-12-20
     - State
   * - cap_array_ratio
     - 2 %
     - 0.68 % at ff
     - met (binding)
   * - cap_array_ratio_mc
     - 2 %
     - 0.62 %, 30 samples at tt
     - met
   * - res_array_ratio
     - 1 %
     - 5.4e-13 % at ss
     - met
   * - switch_ron_n
     - 5 kOhm
     - 2.23 kOhm at ss
     - met
   * - switch_ron_p
     - 5 kOhm
     - 3.81 kOhm at ss and 1.08 V, stand-in level
     - met at the stand-in levels
   * - switch_ron_pass
     - 30 kOhm
     - 27.9 kOhm at ff and 1.08 V, stand-in level
     - met at the stand-in levels
   * - switch_off_pass
     - 1 nA
     - 0.319 nA at ff and 1.08 V
     - met
   * - mirror_ratio
     - 1 %
     - 3.82 % at ss
     - missed
   * - pair_offset_mc
     - 3 mV
     - 16.8 mV, 30 samples at tt
     - missed

The figures come from ``signoff run signoff/prims.toml`` on 2026-12-20, after
the switch strip, the MIM array and the resistor array were merged. The pass
switch's two rows run at 1.08, 1.2 and 1.32 V at every corner since a review
found its worst point at ff and 1.08 V (review row R25), and their figures come
from ``signoff run signoff/prims.toml --only spec`` of the same day. The
switch rows are taken at the stand-in levels of "Models and levels" below, not
at the levels of the drawn SOA unit and bias generator, and "The drawn strip"
says where they do not hold. Each section below gives a first-order estimate
beside the measured figure, so that you can tell a real miss from a broken
bench.

You run every row, on the extracted netlists, with::

    python3 -m tidal_prims.cli build --out build
    signoff run signoff/prims.toml --only spec

While you work on one bench, ``signoff sim signoff/prims.toml mirror --corner tt`` prints
everything the deck prints at one corner.

Mirror ratio
------------

``mirror.sp`` feeds the diode side D0 of two mirrors and holds both outputs at mid-supply:

- ``mirror_n_load``, the SOA unit's first-stage load (1:1), at 20 uA;
- ``mirror_n_1to4_small`` (1:4) at 5 uA, which is about the same current per square.

``err_pct`` is the worse of the two absolute errors against ratio times reference. The deck
also prints each output current, the drain-voltage difference between output and input
(``dvds``), and ``lambda``, the relative output conductance that a 10 mV step of the output
gives.

The run of 2026-12-19 (``signoff run signoff/prims.toml --only spec``) printed:

====== ======= ========================== ==========================
Corner err_pct ``mirror_n_load``          ``mirror_n_1to4_small``
====== ======= ========================== ==========================
tt     0.86 %  19.960 uA, -12.9 mV        19.828 uA, -40.8 mV
ss     3.82 %  19.701 uA, -97.9 mV        19.237 uA, -147.0 mV
ff     1.40 %  20.225 uA, +71.9 mV        20.281 uA, +66.3 mV
====== ======= ========================== ==========================

The row meets 1 % at tt only. The output is held at half the supply, while the diode sits
at its VGS, and the two move apart at the extremes: at ss the supply falls to 1.08 V and VGS
rises, at ff the reverse. Channel-length modulation turns that difference into current
error. Even the 1:1 load alone misses at ss (1.50 %) and ff (1.13 %).

To check this, multiply ``lambda`` by ``dvds`` and compare with the error that the
simulation gives:

====== ============ ======== ============= ============ ======== =============
Corner load lambda  estimate simulated     1:4 lambda   estimate simulated
====== ============ ======== ============= ============ ======== =============
tt     0.155 /V     -0.20 %  -0.20 %       0.215 /V     -0.88 %  -0.86 %
ss     0.157 /V     -1.54 %  -1.50 %       0.278 /V     -4.09 %  -3.82 %
ff     0.153 /V     +1.10 %  +1.13 %       0.204 /V     +1.35 %  +1.40 %
====== ============ ======== ============= ============ ======== =============

All six agree in sign and within 7 %, so channel-length modulation accounts for the whole
error.

Pair offset
-----------

``pair.sp`` drives the tail of ``pair_p_input`` with 40 uA from the supply, holds both
drains at 0.2 V, sets GB to 0.4 V and servoes GA with a high-gain behavioural source until
the two drain currents are equal. It prints ``vos_mv``, V(GA) - V(GB) in mV. With
``--samples 0`` it prints under 1 nV at every corner, so the extracted layout is symmetric,
and the offset is all mismatch.

The run of 2026-12-20 (``signoff run signoff/prims.toml``, after the dummies
moved onto the row's diffusion) took 30 samples at tt: mean +1.56 mV, sigma
5.07 mV. The row prints the band mean +/- 3 sigma, -13.66 mV to +16.77 mV, and
gives 16.77 mV as its worst against the 3 mV limit.

The kit gives each pfet_01v8_lvt a threshold sigma of 10.89 mV um / sqrt(W L), so the
difference of two devices has A_VT = 15.4 mV um. One side of the pair is 16 fingers of
2 um by 0.4 um, 12.8 um2, which gives a sigma of 15.4 / sqrt(12.8) = 4.30 mV and a
3 sigma of 12.9 mV. The 30 samples give 5.07 mV, 18 % above the estimate, and a sigma
from 30 samples is uncertain by about 13 %. With ``signoff sim signoff/prims.toml pair
--corner tt --samples 300`` (same day, same layout) sigma is 3.91 mV and 3 sigma
12.1 mV, 9 % under the estimate. The layout before the change gave 4.78 mV from 30
samples and 3.93 mV from 300, so the rise of the 30-sample figure comes from the
samples drawn and not from the layout.

The miss is one of area: to reach 3 mV at 3 sigma, each side would need about 240 um2,
nearly 19 times what is drawn.

The schematic writes one instance a finger, because the kit draws one threshold
sample for each instance and ``m`` does not scale it. With ``signoff sim signoff/prims.toml
pair --corner tt --schematic --samples 30`` (2026-12-19) the schematic gives a sigma of
3.3 mV, against 4.78 mV extracted. The two runs draw different samples, and both lie within
the spread that 30 samples allow around the 4.30 mV estimate. Use the extracted netlists
for sign-off figures.

The pair's offset also bears on the integrator. Its stretch row ``offset_mc`` allows 5 mV
at three sigma, which needs about 85 um2 a side (sigma 1.67 mV), so the input pair of the
SOA unit can't meet it at the planned 8 to 32 um a side either.

Switch strip
------------

The sizes of ``strip_soa_unit`` come from single-device runs at the levels
where each switch works in the SOA unit. ``benches/switch.sp`` then measures
the drawn strip at the same levels and serves four stretch rows of
``signoff/prims.toml``. All figures below were taken on 2026-12-20.

Models and levels
~~~~~~~~~~~~~~~~~

Signoff simulates with the kit's continuous models under
``$PDK_ROOT/sky130A/libs.tech/combined``, not with the binned set of
``libs.tech/ngspice/sky130.lib.spice``, so every run here uses the same files
as signoff's run header. Note that a ``.lib`` of the whole combined library
takes about 9 s to read, against 0.5 s for the few files that the header
includes, and the binned library takes about 40 s.

These runs were made before the SOA unit was drawn, so two diodes stand in for the nodes that set
the switches' levels. VBP is the gate of a tail-like pfet_01v8_lvt of W = 2 um
and L = 1 um at 1.25 uA per um, and STAGE1 is the gate of a second-stage-like
nfet_01v8_lvt of W = 2 um and L = 0.35 um at 2 uA per um. Signoff notes the
two diodes as kit devices that are in no layout.

====== ======= ======= =======
Corner VDDA    VBP     STAGE1
====== ======= ======= =======
tt     1.2 V   0.555 V 0.582 V
ss     1.08 V  0.350 V 0.613 V
ff     1.32 V  0.758 V 0.552 V
====== ======= ======= =======

The bias line moves by 0.41 V over the corners. At ss and 1.08 V it sits low,
where only an NMOS with its gate at VDDA conducts, and at ff it sits high,
where only a PMOS with its gate at VSS does. The VBP pass switch is therefore
an NMOS and a PMOS in parallel.

Single devices
~~~~~~~~~~~~~~

``python3 tests/cases/strip_devices.py`` runs every device below at tt, ss and
ff and prints the tables of this section in about 5 s. Each on-resistance is
5 mV over the current, with one terminal at the level, the other 5 mV towards
VSS (from VSS, 5 mV up), and the gate at VDDA for an NMOS or VSS for a PMOS.

==================================== ======= ============ ========== ==========
Device                               Level   tt           ss         ff
==================================== ======= ============ ========== ==========
nfet 4 x 0.42 um, L 0.35 um          VBP     20.9 kOhm    10.5 kOhm  60.8 kOhm
nfet 4 x 1 um, L 0.35 um             VBP     11.6 kOhm    4.39 kOhm  49.8 kOhm
pfet 4 x 0.42 um, L 1 um             VBP     473 kOhm     696 MOhm   33.5 kOhm
pfet 4 x 1 um, L 1 um                VBP     186 kOhm     161 MOhm   16.9 kOhm
pfet 8 x 3 um, L 0.35 um             STAGE1  2.53 kOhm    3.82 kOhm  1.83 kOhm
pfet 4 x 0.42 um, L 0.35 um          STAGE1  31.8 kOhm    59.3 kOhm  20.0 kOhm
nfet 8 x 3 um, L 0.35 um             STAGE1  2.67 kOhm    222 kOhm   0.333 kOhm
nfet 4 x 0.42 um, L 0.35 um          VSS     1.50 kOhm    2.23 kOhm  1.10 kOhm
pfet 4 x 0.42 um, L 1 um             VDDA    11.7 kOhm    18.6 kOhm  8.32 kOhm
==================================== ======= ============ ========== ==========

Off currents are the current into the lower terminal, channel and junction
together, with the gate at the rail that holds the device off. The first three
rows give the device alone across the full supply, the others the strip's
switches where they sit while off.

================================== =================================== ========== ========= =========
Device                             Bias                                ff, 1.32 V tt        ss
================================== =================================== ========== ========= =========
pfet 1 x 1 um, L 0.35 um           source at VDDA, drain at VSS        40.4 nA    2.40 nA   0.098 nA
pfet 1 x 1 um, L 1 um              source at VDDA, drain at VSS        0.285 nA   0.022 nA  0.0025 nA
nfet 1 x 1 um, L 0.35 um           drain at VDDA, source at VSS        1.5 pA     0.6 pA    0.2 pA
PASS_P, 4 x 0.42 um, L 1 um        PGATE at VDDA, into VBP             0.323 nA   0.017 nA  0.0035 nA
PASS_P at L 0.35 um                PGATE at VDDA, into VBP             101 nA     5.91 nA   0.185 nA
PASS_P with 1 um fingers           PGATE at VDDA, into VBP             0.818 nA   0.068 nA  0.0077 nA
PASS_N, 4 x 0.42 um, L 0.35 um     PGATE at VDDA, into VBP             -3.1 pA    -2.3 pA   -1.4 pA
PULL_STAGE1, while the unit is on  STAGE1 at its level, into VSS       3.1 pA     0.8 pA    0.2 pA
================================== =================================== ========== ========= =========

The first two rows agree with the 40 nA and 0.3 nA per um that review row R1
quotes. PASS_N's figure is negative because the junction of its VBP side leaks
more into the substrate than its channel passes. PULL_UP sits at the same bias
as PASS_P while the unit is on, so it leaks the same 0.323 nA at ff into PGATE.

The kick of the pass switch is the charge that the wake edge (EN rising and ENB
falling in 1 ns) leaves on PGATE and VBP together. It is measured twice: with
both nets on ideal sources, whose currents are integrated, and with each net
on 1 pF, from the steps of their voltages.

====== ========== =========
Corner Integrated On 1 pF
====== ========== =========
tt     1.35 fC    1.35 fC
ss     1.64 fC    1.63 fC
ff     -0.95 fC   -0.94 fC
====== ========== =========

The two NMOS and PMOS edges partly cancel. Waking units dump up to 2.2 pC for
31 units on VBP, 71 fC a unit, so the switch's own kick is about 2 % of the
unit's.

The drawn strip
~~~~~~~~~~~~~~~

``benches/switch.sp`` holds one ``strip_soa_unit`` in the on state and one in
the off state, at the stand-in levels above, and prints:

- ``ron_pass_kohm``, the pass switch from VBP to PGATE, unit on;
- ``ron_p_kohm``, the Miller PMOS from STAGE1 to CMILLER, unit on;
- ``ron_n_kohm``, the pull-down of STAGE1, unit off, with STAGE1 5 mV above VSS;
- ``ioff_pass_na``, the current into VBP, unit off, with PGATE left to the
  pull-up.

``signoff sim signoff/prims.toml switch --corner CORNER`` printed, on the
extracted strip, at tt and 1.2 V, ss and 1.08 V and ff and 1.32 V:

=================== ========== ========== ========== ==========
Row                 tt         ss         ff         Limit
=================== ========== ========== ========== ==========
switch_ron_pass     20.0 kOhm  10.5 kOhm  21.6 kOhm  30 kOhm
switch_ron_p        2.53 kOhm  3.81 kOhm  1.82 kOhm  5 kOhm
switch_ron_n        1.50 kOhm  2.23 kOhm  1.10 kOhm  5 kOhm
switch_off_pass     0.014 nA   0.0020 nA  0.318 nA   1 nA
=================== ========== ========== ========== ==========

The same runs with ``--schematic`` gave the same figures to the digits shown.
All four rows are met at the stand-in levels. ``switch_ron_pass`` and
``switch_off_pass`` also run at 1.08 and 1.32 V at every corner, where the pass
switch's worst is 27.9 kOhm at ff and 1.08 V. ``switch_ron_p`` runs only at the
three points of the table, so at ss only at 1.08 V. For the array, 31 units
leak 9.9 nA through their open pass switches at ff and 1.32 V, inside the
budget's line of 0.03 uA.

These figures hold only at the stand-in levels and at the points where each
row runs. No bench of this library measures the switches at the levels of the
drawn unit and generator yet.

- ``bias_gen`` puts VBP higher than the stand-in diode, nearer mid-supply,
  where both pass devices are weak. There the pass switch fails the 30 kOhm of
  ``switch_ron_pass`` at most corners and supplies, tt at 1.2 V among them.
  The SOA unit's own ``soa_strip`` has the same pass devices.
- The n-well of the strip's Miller PMOS sits at VDDA and its source at
  STAGE1, so its resistance rises with VDDA. At ss and 1.32 V it fails the
  5 kOhm of ``switch_ron_p``, even at the stand-in level of STAGE1.

The limits are written in the ``about`` of each row. The pass switch's 30 kOhm
with the 0.11 pF of PMOS gate that 71 fC at 0.65 V implies is a 3.3 ns time
constant, and a switch at that limit lets PGATE settle to 0.1 % within 23 ns,
under 5 % of the 500 ns wake limit. By the list above the 23 ns does not hold
at the VBP of ``bias_gen``; the wake row, once built, judges PGATE's settling
as part of the wake. The Miller
switch's 5 kOhm is half of a nulling resistor of 8/gm2 at gm2 = 0.8 mS. The
pull-down's 5 kOhm is about twice what four 0.42 um fingers give at ss.

Hand calculation
~~~~~~~~~~~~~~~~

``tests/test_strip.py`` runs the bench on the schematic of ``strip_soa_unit``
and compares ``ron_n_kohm`` with a hand calculation from the model card of the
bin that holds W = 0.42 um and L = 0.35 um (``nlowvt_model.38``). The binned
u0, vth0 and k1 follow from their L, W and P terms at the effective length and
width, which the corner's polysilicon and active CD move, and the corner adds
its threshold shift through the subcircuit's ``delvto``.

The square law with u0, toxe and vth0 alone gives Leff / (Weff u0 Cox (VDDA -
Vth)) for each finger. Three more terms of the same card matter here: the
halo's threshold rise k1 sqrt(phi) (sqrt(1 + lpe0 / Leff) - 1), which is
0.16 V at this length, the mobility's field dependence through ua and ub, and
the series resistance (rdsw, and the sheet resistance and squares that the
kit's subcircuit gives each end). At tt the pieces are:

=================================== ================
Quantity                            tt
=================================== ================
Leff, Weff                          0.326 um, 0.368 um
vth0, binned                        0.368 V
halo rise                           0.160 V
u0, binned                          274 cm2/Vs
Cox (toxe 4.148 nm)                 8.33 fF/um2
u0, toxe and vth0 only              1.17 kOhm
channel with halo and mobility      1.24 kOhm
series resistance, 4 fingers        0.18 kOhm
whole hand calculation              1.42 kOhm
=================================== ================

====== ========== ===================== ================ ==========
Corner Simulated  u0, toxe, vth0 only   Whole hand value Difference
====== ========== ===================== ================ ==========
tt     1.502 kOhm 1.168 kOhm            1.421 kOhm       +5.7 %
ss     2.226 kOhm 1.602 kOhm            2.062 kOhm       +8.0 %
ff     1.100 kOhm 0.888 kOhm            1.052 kOhm       +4.6 %
====== ========== ===================== ================ ==========

The test holds the simulated figure within 12 % of the whole hand value at
every corner. The three-parameter square law reads 19 to 28 % low, mostly
because it leaves out the halo.

Checks on these figures
~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_strip.py`` also runs the device script against the bench on the
schematic at ss and ff, where the pass, Miller and pull-down resistances agree
within 2 % and the off current within 5 %. It checks the two methods of the
kick against each other within 5 % at tt, and the 1 um pfet's off currents at
ff against the review's 40 nA and 0.3 nA within 25 %. The bench itself is run
on a stand-in whose switches are ideal resistors, with each row's limit met
just inside it and missed just past it.

Findings for the SOA unit
~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and 1.08 V the nodes near mid-supply are hard to switch with LVT
devices. STAGE1's stand-in level is 0.61 V there, where an NMOS with its gate
at VDDA gives 222 kOhm for 24 um, and a PMOS with its gate at VSS 3.8 kOhm. A
VBP pass switch of PMOS alone, as R1's wording suggests, would not pass the
bias line at ss, where its stand-in level is 0.35 V (696 MOhm for four 0.42 um
fingers).

The SOA unit draws its own strip, ``soa_strip``, which keeps the pass switch,
the pull-up and the pull-downs. Its Miller switch is a PMOS of 8 x 4 um in a
cell of its own, ``soa_miller``, between the Miller capacitor and the nulling
resistor (see the user guide of the SOA unit and array).

At the stand-in levels the quarter-width fault of review row R7 takes the pass
switch from 21.6 kOhm (ff, 1.32 V) to about four times that. With 0.11 pF on
PGATE that is a time constant of about 10 ns, so the fault is unlikely to fail
the 500 ns wake row on this term alone, as R7 foresaw. At the VBP of
``bias_gen`` the switch starts higher, so this term is longer there; the wake
bench, not built yet, will measure it.

Binary MIM array
----------------

The caparray bench serves the binding row ``cap_array_ratio`` and the stretch
row ``cap_array_ratio_mc``. It measures ``mim_array_7bit`` and
``mim_array_3bit`` on their extracted netlists. Every figure on this page comes
from the run of 2026-12-20 (``signoff run signoff/prims.toml``), which passed
drc, lvs, pex, lef and rebuilt for both arrays, met ``cap_array_ratio`` and
caught the planted fault.

Signoff simulates the kit's combined models. Their cap_mim_m3_1 has no
perimeter term, and gives C = 2.00 fF/um2 x (w + 0.15 um) x (l + 0.15 um) at
tt. At ss the area capacitance is 2.23 fF/um2 with 0.245 um added to each side,
and at ff 1.78 fF/um2 with 0.055 um.

Ratio
~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - 7-bit unit
     - 7-bit err_max_pct
     - 3-bit unit
     - 3-bit err_max_pct
   * - tt
     - 136.53 fF
     - 0.59 %
     - 46.13 fF
     - 0.05 %
   * - ss
     - 154.86 fF
     - 0.52 %
     - 53.03 fF
     - 0.04 %
   * - ff
     - 119.57 fF
     - 0.68 %
     - 39.87 fF
     - 0.06 %

The row allows 2 percent and the worst value is 0.68 % at ff. The 7-bit array
holds 17.34 pF at tt. Each bit's error at tt, against its ideal weight, is:

.. list-table::
   :header-rows: 1

   * - Array
     - Bit 0
     - Bit 1
     - Bit 2
     - Bit 3
     - Bit 4
     - Bit 5
     - Bit 6
   * - mim_array_7bit
     - -0.38 %
     - -0.38 %
     - -0.18 %
     - -0.50 %
     - -0.59 %
     - +0.43 %
     - +0.02 %
   * - mim_array_3bit
     - -0.05 %
     - -0.03 %
     - +0.03 %
     -
     -
     -
     -

The errors come from the wiring between each bit's top plate and BOT in the
extracted netlist. Summed over each bit and divided by its units, it is 6.40,
6.40, 6.68, 6.24, 6.11, 7.51 and 6.96 fF a unit for bits 0 to 6 of the 7-bit
array, and 3.36, 3.36 and 3.39 fF for the 3-bit array. Bit 5 takes the outer
track next to the stripe on its right in most channels and gains the most.
The spread is the same at every corner, because Magic's wiring capacitance
does not move with the corner while the MIM does, so the error is largest at
ff, where the unit is smallest.

Unit against a hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's area capacitance gives 2.00 x 8.05 x 8.05 = 129.6 fF for a 7.9 um
unit at tt. Magic also extracts the unit's metal 4 plate over the metal 3
below the capm, because its capm plane does not shield the two. With the
sky130A Magic rules (84.03 aF/um2 of overlap and 70.52 aF/um of fringe), the
7.6 um x 7.6 um plate adds 4.85 fF of overlap and 2.14 fF of fringe from its
30.4 um edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kit
     - Hand total
     - Extracted unit
   * - tt
     - 129.61 fF
     - 136.60 fF
     - 136.53 fF
   * - ss
     - 147.94 fF
     - 154.94 fF
     - 154.86 fF
   * - ff
     - 112.64 fF
     - 119.64 fF
     - 119.57 fF

For the 4 um x 5 um unit of the 3-bit array the same sum is 42.75 + 1.46 +
1.18 = 45.39 fF at tt against 46.13 fF extracted. The tracks of that array
each have a channel of their own, 1.2 um from the stripes on both sides, which
the hand sum leaves out.

The bench itself reads the kit's value exactly on the schematic.
``tests/test_mim_array.py::test_schematic_unit_matches_hand_calculation`` runs
it on both schematics with the kit's combined MIM model at tt and holds each
unit within 0.1 % of 2.00 fF/um2 x (w + 0.15) x (l + 0.15).

Mismatch
~~~~~~~~

The stretch row ``cap_array_ratio_mc`` took 30 samples at tt and met its 2 %
limit in every one. The worst sample gave 0.62 % for the 7-bit array and
0.27 % for the 3-bit one.

.. list-table::
   :header-rows: 1

   * - Array and bit
     - Mean error
     - Sigma over 30 samples
     - Estimate
   * - mim_array_7bit, bit 0
     - -0.367 %
     - 0.056 %
     - 0.056 %
   * - mim_array_7bit, bit 6
     - +0.025 %
     - 0.005 %
     - 0.005 %
   * - mim_array_3bit, bit 0
     - -0.063 %
     - 0.097 %
     - 0.087 %

The combined model draws each unit's area capacitance with a sigma of
0.47 % um / sqrt(A), so 0.058 % for the 8.05 um x 8.05 um unit. The estimate
scales that by the kit's share of the extracted unit, divides it by the square
root of the bit's units, and takes off the part that the bit shares with the
unit, which is the sum of all bits. A sigma from 30 samples is uncertain by
about 13 %.

The classic model under ``libs.tech/ngspice`` gives the same unit a mismatch of
2.8 % um / sqrt(A), six times larger, or about 0.35 % for bit 0 at this size.
That model was only read, not simulated. It matters for the integrator's
``cap_ratio_mc`` row if the models change.

Planted fault
~~~~~~~~~~~~~

In the same run the faults check applied ``tests/faults/msb_half_units.patch``
to a copy of the project, and ``cap_array_ratio`` failed with values from
33.99 % to 39.15 % (worst at ss). With the patch applied in the worktree,
``signoff run signoff/prims.toml --only lvs`` (same day) passed both arrays,
because the layout and the schematic lose the same units. With the 7-bit MSB at 32 units
the unit falls to 95/127 of its value, so the MSB reads 33 % low and each
smaller bit 34 % high. In the 3-bit array bit 0 reads 40 % high.

Binary res_high_po array
------------------------

The ``resarray`` bench answers the stretch row ``res_array_ratio`` on the
extracted netlists of ``res_array_small`` and ``res_array_rint1``. You run it
with::

    python3 -m tidal_prims.cli build --out build
    signoff run signoff/prims.toml --only spec

and one corner, with everything that the deck prints, with
``signoff sim signoff/prims.toml resarray --corner tt``.

Ratio and unit
~~~~~~~~~~~~~~

The run of 2026-12-20 (``signoff run signoff/prims.toml``) printed:

====== =============== ==================== ==================== =====================
Corner ``err_max_pct`` unit, small          unit, rint1          total, rint1
====== =============== ==================== ==================== =====================
tt     1.3e-13 %       1470.73 Ohm          843.30 Ohm           5903.1 Ohm
ss     5.4e-13 %       1618.73 Ohm          949.86 Ohm           6649.0 Ohm
ff     3.8e-13 %       1306.87 Ohm          729.30 Ohm           5105.1 Ohm
====== =============== ==================== ==================== =====================

The row is met at every corner. The error is rounding in the simulator, because
every segment is extracted with the same model and length. R_int1 moves from
-13.5 % at ff to +12.6 % at ss about its 5.90 kOhm at tt.

Segment resistance by hand
~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's continuous model (``libs.tech/combined/continuous/models_resistors.spice``)
writes one segment as a head element, which stands for both heads, in series
with the body:

.. code-block:: text

   R = 345.83 h / (w_eff + 0.1558) + r_s (l + 0.247) / w_eff x (1 + 0.514e-3 (T - 30) + 1.22e-6 (T - 30)^2)
   w_eff = w - 0.001 + 2e6 dCD - 0.0672 max(0.69 - w, 0)

with lengths in um. The sheet resistance r_s is 325, 370 and 277 Ohm and the
head factor h is 1, 1.125 and 0.875 at tt, ss (high R) and ff (low R). dCD is
the poly CD shift of the MOS corner, 0, +5.5 nm and -5.5 nm. At 27 C:

====== ================ ==================== ================ ====================
Corner small, by hand   small, extracted     rint1, by hand   rint1, extracted
====== ================ ==================== ================ ====================
tt     1470.73 Ohm      1470.73 Ohm          843.30 Ohm       843.30 Ohm
ss     1618.73 Ohm      1618.73 Ohm          949.86 Ohm       949.86 Ohm
ff     1306.87 Ohm      1306.87 Ohm          729.30 Ohm       729.30 Ohm
====== ================ ==================== ================ ====================

All six agree within 0.001 %. At tt the heads of a rint1 segment are 221.0 Ohm
of its 843.3 Ohm, and those of a small segment 717.6 Ohm of 1470.7 Ohm.
``tests/test_res_array.py`` repeats the comparison on one schematic segment at
each corner, within 0.1 %.

Mismatch
~~~~~~~~

The row is judged at the nominal corners only. With
``signoff sim signoff/prims.toml resarray --corner tt --samples 300``
(2026-12-20) the kit's mismatch acts, and the bits spread by several percent.

By hand, the kit gives the body a sigma of 2.06 % um / sqrt(w l) and the head
element 6.3 % sqrt(um) / sqrt(w). A small segment then has a sigma of 5.76 %
(10.6 % of 717.6 Ohm and 4.9 % of 753.2 Ohm), and a rint1 segment 1.61 %
(5.3 % of 221.0 Ohm and 1.1 % of 622.3 Ohm). With sigma s a segment and
N = 2^bits - 1 segments in all, bit k's error has a sigma of
s sqrt(1/2^k - 1/N), and the unit s R / sqrt(N).

================= ============ ===========
Figure, sigma     By hand      300 samples
================= ============ ===========
unit_small_ohm    48.9 Ohm     48.1 Ohm
small_b0_pct      4.71 %       4.64 %
small_b1_pct      2.35 %       2.32 %
unit_rint1_ohm    5.14 Ohm     5.15 Ohm
total_rint1_ohm   36.0 Ohm     36.0 Ohm
rint1_b0_pct      1.49 %       1.44 %
rint1_b1_pct      0.96 %       0.95 %
rint1_b2_pct      0.53 %       0.54 %
================= ============ ===========

All agree within 4 %, which is the uncertainty of a sigma from 300 samples.
The worst bit was within 1 % in 107 of the 300 samples of ``res_array_rint1``
(median 1.19 %) and in 60 of ``res_array_small`` (median 2.82 %).
``tests/test_res_array.py`` checks the sigma of one segment on 1000 instances
(seed 11) against the same hand calculation: 5.61 % against 5.76 % for the
small segment, and 1.57 % against 1.61 % for the rint1 segment.

Bit 0 spreads most. By the same hand calculation, a 3-bit array of 843 Ohm a
unit would hold bit 0 within 1 % at three sigma with 5.73 um by 13.6 um
segments (0.28 % a segment, 0.79 % at three sigma for bit 0). Drawn, that array
measures 57.6 um by 20.0 um, 1152 um2, against 166 um2 for
``res_array_rint1``.

Hand runs of LVS and DRC
~~~~~~~~~~~~~~~~~~~~~~~~

On 2026-12-20 the schematic ``build/spice/res_array_rint1.spice`` was edited
after a build, and ``signoff run signoff/prims.toml --only lvs`` was run on
each edit:

.. list-table::
   :header-rows: 1

   * - Edit
     - LVS
   * - XR2_3 with l=2.5 (bit 2 sums 9.865 um against 9.82 um, 0.46 %)
     - passed, inside the 1 % tolerance
   * - XR2_3 with l=3
     - failed: "XR2_0 is res_high_po W=1.41 L=10.365 in the schematic and
       W=1.41 L=9.82 in the layout"
   * - XR2_3 as sky130_fd_pr__res_high_po_0p69
     - failed: "res_high_po: 3 in the layout, 4 in the schematic (parallel
       ones as one)"
   * - XR2_3 removed, bit 2 of three segments
     - failed: L=7.365 in the schematic against 9.82 in the layout

The widths that no library cell uses were drawn as temporary library entries
(0.69 um by 0.51 um with 1 bit, 2.85 um by 1 um and 5.73 um by 3 um with
2 bits, and 0.35 um by 10 um with 4 bits). ``signoff run signoff/prims.toml
--only drc,lvs`` passed DRC and LVS on all four the same day, and the entries
were then removed.
