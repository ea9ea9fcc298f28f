Primitives
==========

Every primitive is a frozen dataclass. Its fields are the parameters, and two
methods turn the same field values into views. ``circuit()`` returns the
subcircuit with its ports and devices, and ``layout()`` returns a canvas that
holds the klayout.db cell with every port labelled on metal. A size that you
change in the description therefore changes in the netlist and in the layout
together, and LVS proves that the drawing holds what the circuit declares.

.. code-block:: python

   from tidal_prims.primitives import Mirror

   load = Mirror("mirror_n_load", "nfet_01v8_lvt", w=2.0, l=1.0, fingers=4, ratios=(1, 1))
   print(load.circuit().spice())
   load.layout().layout.write("mirror_n_load.gds")

Sizes are given in um and must lie on the 5 nm manufacturing grid. A
description that can't be drawn raises ``tidal_prims.tech.DesignError`` when
it is made, with a message in the form ``CELL: FIELD = VALUE: RULE`` (for
example ``mirror_x: fingers = 3: must be even, so that each unit shares its
drain``), so a bad size never reaches a file. A cell name must be a usable
SPICE name and differ from the cell's own ports. The kit is ``sky130`` (the
sky130A variant under ``PDK_ROOT``), and ``kit="sky130A"`` is accepted too.
The command ``tidal-prims build --out build`` writes ``gds/``, ``spice/`` and
``lef/`` views of every cell in ``tidal_prims/library.py``, and writes nothing
if any description is bad.

Devices
-------

Every MOS device is ``nfet_01v8_lvt`` or ``pfet_01v8_lvt``, drawn by the
library itself because the kit's KLayout PCells do not load here.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
     - Reason
   * - finger W
     - 0.42 um or more
     - the kit's smallest transistor width (difftap.2)
   * - L
     - 0.35 um to 8 um
     - the LVT gate length rule (poly.1b), and the long tails of the SOA unit
   * - fingers
     - drawn two at a time
     - each unit of two fingers shares its drain, and neighbouring units share
       a source

A finger row places a source or drain contact column between every two gates.
Each source and drain leaves upwards in metal 1 to a metal 2 track of its net,
and each gate is contacted on its own poly below the diffusion and leaves
downwards to a gate track. The tracks are 0.5 um wide, so a net can be reached
from above on metal 2 or higher.

Guard ring
----------

``GuardRing(name, polarity, width, height, ring=0.29)`` draws a closed tap
ring around a box of the given inside width and height. A ``"p"`` ring is
p-tap in the substrate. An ``"n"`` ring is n-tap, and the n-well under it
covers the whole inside. The tap is strapped in li and metal 1, with contacts
along every side.

.. figure:: cells/ring_ntap_small.png
   :width: 90%

   ring_ntap_small

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
     - Function
   * - VSS (``"p"``) or VDD (``"n"``)
     - metal 1, on the bottom side of the ring
     - the ring itself, the only port of ``.subckt NAME VSS`` or
       ``.subckt NAME VDD``

The mirror and the pair draw the same ring around their own devices. It
encloses everything that the cell draws, and keeps 0.7 um from the diffusion so
that the implants of the device and of the ring stay apart. The rail tracks are
tied to the ring on both sides, so the ring is the body of every device in the
cell.

Current mirror with dummies
---------------------------

``Mirror(name, device, w, l, fingers, ratios=(1, 1), diode=True, rows=1)``
draws a current mirror in one or more rows. Branch k has
``ratios[k] * fingers`` fingers, where ``fingers`` is the even finger count of
a ratio of one. The fingers are placed in units of two that share a drain, and
neighbouring units share a source. Branch 0 is diode-connected, with its drain
D0 joined to every gate, unless ``diode`` is false, in which case the gate is
the port G.

.. figure:: cells/mirror_n_load_2row.png
   :width: 90%

   mirror_n_load_2row

.. code-block:: python

   load = Mirror("mirror_n_load_2row", "nfet_01v8_lvt", w=2.0, l=1.0, fingers=4,
                 ratios=(1, 1), rows=2)

The units are placed common-centroid, so that the centroid of every branch
lies at the centre of the array, in x and in y, with the dummies left out.
Every branch has the same number of units in each row, which gives every branch
the same y centroid. Within a row, the units are placed symmetrically about the
centre when at most one branch has an odd number of units in the row, and that
branch takes the centre (a 1:1 mirror of 4 fingers in one row is drawn 0110).
Otherwise the units are spread evenly along the row, and every second row runs
in reverse order, so each pair of rows is centred (the same mirror in two rows
is drawn 01 over 10).

A dummy finger at each end of every row has drain, gate, source and body on
the rail, so LVS drops it as a shorted dummy. The dummies give the outermost
units the same surroundings as the inner ones, with poly at the same pitch on
both sides and diffusion running on beyond them. Etch bias of the poly and the
stress of the nearby diffusion edge therefore fall on the dummies, and not on
whichever branch happens to sit at a row end.

Each row has its own metal 2 tracks, with the drains and the rail above the row
and the gate and the rail below it. A net with tracks in more than one place
is joined by metal 3 straps at both ends of the rows, placed mirror-wise about
the centre. This is the diode's D0, whose gate track and drain track are
strapped together at both ends, and in a mirror of several rows also every
drain and the gate G. The gate is therefore reached from both ends, and both
ends of every row see the same wiring. The rail tracks are joined through the
guard ring.

In a mirror of several rows, a body tap strip runs between each two rows and
joins the guard ring at both sides. It keeps every diffusion within 15 um of a
body tap, as the latch-up rules LU.2 and LU.3 require. Without it, the
300-finger mirror below failed LU.2 in five rows.

Use ``rows`` to fold a large mirror. At W 2 um and L 0.5 um, a 1:4 mirror of
60 unit fingers (300 fingers) is 239 um x 7.8 um in one row, 85 um x 22 um in
three rows and 46 um x 43 um in six.

A description that this placement can't centre is refused when it is made,
and the message names the nearest row counts and the fewest unit fingers that
would serve. Two cases are refused:

- A ``rows`` that does not divide the unit count of every branch
  (``ratios[k] * fingers / 2``), because every branch must have the same
  number of units in each row.
- An odd ``rows`` in which two or more branches have an odd number of units a
  row, because only one branch can take the centre of a symmetric row. A 1:1,
  1:3 or 3:5 mirror of 2 fingers in one row is refused for this reason. With an
  even row count, the reversed rows centre such branches.

Note that some refused descriptions could be centred by a placement of another
kind (three branches of one unit each in three rows, as a Latin square), which
the library does not draw.

The ports are in the order of the subcircuit,
``.subckt NAME [G] D0 D1 ... VSS|VDD``. Each pin is drawn on the first row's
metal 2 track of its net, which runs the full width of the rows.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
     - Function
   * - G
     - metal 2
     - the common gate, only when ``diode`` is false
   * - D0
     - metal 2
     - drain of branch 0, joined to the gates when ``diode`` is true
   * - D1 ... Dn
     - metal 2
     - output drains
   * - VSS or VDD
     - metal 2
     - sources, body and dummies: VSS for an NMOS mirror, VDD for a PMOS one

Common-centroid pair
--------------------

``Pair(name, w, l, fingers, device="pfet_01v8_lvt")`` draws two matched
devices, A and B, in two rows ordered ABBA over BAAB. ``fingers`` is the finger
count of each side and must be a multiple of 8 (two rows, two groups of each
side in a row, two fingers a unit). Each unit of two fingers shares its drain,
with the tail node S on both outer sides. The drain and gate tracks swap order
between the rows, and the rows are joined by metal 3 straps placed mirror-wise
at both ends, so A and B see the same wiring.

.. figure:: cells/pair_p_input.png
   :width: 90%

   pair_p_input

Each row is one piece of diffusion that ends in a dummy finger on both sides.
Without the dummies, the two end fingers of a row would have no poly beside
them on their outer side and would lie close to the end of the diffusion, while
every inner finger has a gate on each side. The end dummies even this out, so
every active finger is etched between two gates at the same pitch and stands at
least one finger pitch from the diffusion's end, where the stress of the
trench isolation shifts the threshold and mobility most.

Because the outer nodes of a row are S, a dummy has S on both of its sides. Its
gate is tied to the rail, which holds it off, so it carries no current and adds
only its diffusion and overlap capacitance to S. ``circuit()`` declares the
four dummies as ``MDUMMY`` with drain and source on S and gate and body on the
rail. LVS matches them as a device of their own, because only a device with
every terminal on one net is dropped as a shorted dummy, so the schematic must
keep them. Since the schematic holds exactly what is drawn, LVS passes whether
the dummies are matched or dropped.

The table lists the ports in the subcircuit's order, ``.subckt NAME GA GB DA
DB S VDD``. Each pin is the whole metal 2 track of its net beside the lower
row.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
     - Function
   * - GA
     - metal 2
     - gate of A
   * - GB
     - metal 2
     - gate of B
   * - DA
     - metal 2
     - drain of A
   * - DB
     - metal 2
     - drain of B
   * - S
     - metal 2
     - the common source (tail), and the dummies' source and drain
   * - VDD
     - metal 2
     - body, tap ring and dummy gates (VSS for an NMOS pair)

Power-down switch strip
-----------------------

``Strip(name, switches)`` draws the switches that turn one SOA unit off. Each
entry of ``switches`` is a ``Switch``, which names its own device, finger
width, finger count, gate length, two terminals and enable. EN high means that
the unit is on, so an NMOS on EN and a PMOS on ENB conduct while the unit is
on, and the other two combinations conduct while it is off.

.. code-block:: python

   from tidal_prims.primitives import Strip, Switch

   strip = Strip("strip_example", (
       Switch("PASS_N", "nfet_01v8_lvt", w=0.42, fingers=4, l=0.35, terminals=("PGATE", "VBP"), enable="EN"),
       Switch("PULL_UP", "pfet_01v8_lvt", w=0.42, fingers=4, l=1.0, terminals=("PGATE", "VDDA"), enable="EN"),
   ))
   print(strip.circuit().spice())

.. list-table::
   :header-rows: 1

   * - Switch field
     - Meaning
   * - ``name``
     - the switch's name, used for its SPICE instances (``XPASS_N_0`` to ``XPASS_N_3``)
   * - ``device``
     - ``nfet_01v8_lvt`` or ``pfet_01v8_lvt``
   * - ``w``
     - finger width in um
   * - ``fingers``
     - finger count
   * - ``l``
     - gate length in um
   * - ``terminals``
     - the two nets that the switch joins. The first takes the inner contacts of
       the finger row and the second the outer ones, so put the node that should
       see less diffusion capacitance first.
   * - ``enable``
     - ``"EN"`` or ``"ENB"`` (default ``"EN"``)

.. figure:: cells/strip_soa_unit.png
   :width: 90%

   strip_soa_unit

Layout
~~~~~~

The NMOS switches form one row inside a p-tap ring. The PMOS switches form a
second row beside it, in their own n-well inside an n-tap ring. Both rows keep
the order of the description, every switch has its own diffusion, and each row
has a shorted dummy finger at both ends with the width and length of its
neighbour. LVS drops the dummies.

Gates are contacted below the diffusion. The enable lines EN and ENB and the
rails for the dummies' gates run below the rows as metal 2 tracks, and every
terminal net and rail has its own metal 2 track above them. A track runs over
every group that uses its net, so EN, ENB and any net shared by an NMOS and a
PMOS switch cross from one ring into the other in metal 2. The VSS tracks are
tied to the p-tap ring and the VDDA tracks to the n-tap ring. Every port is a
pin on its metal 2 track, 0.5 um wide, so you can reach it from above on metal
2 or higher.

Ports
~~~~~

The ports are the terminal nets in the order in which the switches first name
them, then EN and ENB, then VDDA and VSS. An enable or a rail that no device
uses is left out, so a strip of NMOS switches alone has no VDDA unless a
switch names it.

Rules
~~~~~

A description that breaks one of these rules is refused when it is made. The
message names the cell and the switch, for example
``strip_x: PASS_P.fingers = 2: must be a whole number of 4 or more, ...``.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason
   * - ``w`` of 0.42 um or more, on the 5 nm grid
     - the kit's smallest transistor width (difftap.2), so that a copy with a
       quarter of the width is still drawable (review row R7)
   * - ``fingers`` a whole number of 4 or more
     - the planted fault of review row R7 removes three of the four fingers of
       the VBP pass switch, and a one-finger copy must still simulate
   * - ``l`` from 0.35 um to 8 um
     - the LVT gate length rule (poly.1b)
   * - ``l`` of 1 um or more for a PMOS that has a terminal at VDDA while it is
       off
     - review row R1. An off pfet_01v8_lvt leaks 40 nA per um at L = 0.35 um
       at ff and 1.32 V, and 0.3 nA per um at L = 1 um. The strip follows VDDA
       through every switch that conducts in the state where the PMOS is off,
       so a pass switch on a net that a pull-up holds at VDDA is caught too.
   * - ``terminals`` two different nets, neither EN nor ENB, not VDDA with VSS
     - a switch from VDDA to VSS would short the supply when on
   * - each net spelled one way, and the rails as ``VDDA`` and ``VSS``
     - SPICE ignores case, so two spellings would be one net in the netlist and
       two in the layout
   * - switch names unique and not starting with ``DUMMY``
     - they name the SPICE instances, and the dummies are ``DUMMY_N`` and
       ``DUMMY_P``

The SOA unit's strip
~~~~~~~~~~~~~~~~~~~~

``strip_soa_unit`` holds every switch that turns one SOA unit off. When EN
falls, the gates of the tail and second-stage PMOS sources are pulled to VDDA,
the mirror gate and the second-stage NMOS gate are pulled to VSS, the pass
switch from VBP opens and the Miller branch opens. The figures behind each
size are in the characterisation section for the strip.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
     - Function
   * - PGATE
     - met2
     - gates of the tail and second-stage PMOS current sources
   * - VBP
     - met2
     - the shared bias line
   * - MIRROR
     - met2
     - gate of the NMOS mirror load
   * - STAGE1
     - met2
     - first-stage output and gate of the second-stage NMOS
   * - CMILLER
     - met2
     - node between the Miller switch and the Miller capacitor
   * - EN
     - met2
     - enable, high while the unit is on
   * - ENB
     - met2
     - complement of EN
   * - VDDA
     - met2
     - supply, n-well and n-tap ring
   * - VSS
     - met2
     - ground, substrate and p-tap ring

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 16 14 40

   * - Switch
     - Device
     - Enable
     - Terminals
     - W x fingers, L
     - Reason
   * - PASS_N
     - nfet
     - EN
     - PGATE, VBP
     - 0.42 um x 4, 0.35 um
     - The switch was sized at the characterisation's stand-in levels of the
       bias line (a tail-like diode), not at the VBP of ``bias_gen``. At ss
       and 1.08 V the stand-in sits at 0.35 V, where any PMOS with its gate at
       VSS is off, and this NMOS passes it with 10.5 kOhm. There the pair
       with PASS_P measured 10.5 to 27.9 kOhm over the corners and supplies,
       inside the 30 kOhm of its own row, so it is drawn
       at the smallest size, which also gives the smallest kick. ``bias_gen``
       puts VBP higher than the stand-in, nearer mid-supply, where both
       devices are weak, and there the pair fails that 30 kOhm at most
       corners and supplies, tt at 1.2 V among them. Off, with both terminals
       0.35 V or more above its gate, it passes only picoamperes, so L stays
       at 0.35 um.
   * - PASS_P
     - pfet
     - ENB
     - PGATE, VBP
     - 0.42 um x 4, 1 um
     - At ff and 1.32 V the stand-in level of the bias line rises to 0.76 V,
       where PASS_N alone gives 61 kOhm, and this PMOS brings the pair to
       21.6 kOhm. While the unit is off PGATE is at VDDA, so L is 1 um (R1).
       It then leaks 0.32 nA at ff against 101 nA at 0.35 um. Fingers of 1 um
       would leak 0.82 nA, close to the 1 nA that the off-current budget gives
       the pass switch.
   * - PULL_UP
     - pfet
     - EN
     - PGATE, VDDA
     - 0.42 um x 4, 1 um
     - Pulls the PMOS source gates to VDDA with 8.3 to 18.6 kOhm, a time
       constant of about 2 ns on 0.11 pF. While the unit is on it is off with
       VDDA on its source, so L is 1 um (R1) and it leaks 0.32 nA into PGATE at
       ff, which the VBP buffer takes.
   * - PULL_MIRROR
     - nfet
     - ENB
     - MIRROR, VSS
     - 0.42 um x 4, 0.35 um
     - Holds the mirror gate at VSS with 1.1 to 2.2 kOhm against the tail's
       leakage of about 8 nA, under 20 uV. While the unit is on it is off with
       VSS on its source and leaks 3 pA. The smallest size keeps its
       capacitance off the mirror node.
   * - PULL_STAGE1
     - nfet
     - ENB
     - STAGE1, VSS
     - 0.42 um x 4, 0.35 um
     - The same as PULL_MIRROR, for the gate of the second-stage NMOS. STAGE1
       is the first stage's high-impedance output, so its capacitance is kept
       small too.
   * - MILLER
     - pfet
     - ENB
     - CMILLER, STAGE1
     - 3 um x 8, 0.35 um
     - Sits on the STAGE1 side of the Miller capacitor, whose level (0.55 to
       0.61 V at the stand-in levels) does not swing with VOUT, and adds to
       the nulling resistor of about 10 kOhm (8/gm2 at 0.8 mS). 24 um keeps
       it between 1.8 and 3.8 kOhm at tt and 1.2 V, ss and 1.08 V and ff and
       1.32 V, the only points where its row runs. Its n-well sits at VDDA
       and its source at STAGE1, so its threshold and its resistance rise with
       VDDA, and at ss and 1.32 V it fails the 5 kOhm of its own row. An
       NMOS of the same size gives 222 kOhm at ss, and adding one as a
       transmission gate would lower only tt and ff and put as much gate again
       on STAGE1. While the unit is off there is no DC path through it, so L
       stays at 0.35 um.
       CMILLER takes the inner contacts, because that node floats in an off
       unit and hangs the Miller capacitor on VOUT through its own capacitance.

``strip_small`` is the smallest strip with both rows: a transmission gate of
one NMOS on EN and one PMOS on ENB between A and B, each four fingers of
0.42 um by 0.35 um. Neither A nor B is tied to VDDA, so the PMOS may be short.
Its ports are A, B, EN, ENB, VDDA and VSS, all on metal 2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Description
   * - strip_soa_unit
     - the six switches of one SOA unit, 36.6 um x 13.7 um
   * - strip_small
     - NMOS and PMOS, 4 x 0.42 um by 0.35 um, as a transmission gate, 15.9 um x 8.8 um

Binary MIM capacitor array
--------------------------

``MimArray(name, bits, w, l, dummies=1)`` draws a binary-weighted array of
cap_mim_m3_1 units for the integrators' capacitor banks. Bit k has 2^k units of
``w`` x ``l`` um, so an array of N bits holds 2^N - 1 units. Every bottom plate
(metal 3) joins the port BOT, and the top plates of bit k join the port TOPk
through via 3 and metal 4. A ring of dummy units surrounds the array.

.. code-block:: python

   from tidal_prims.primitives import MimArray

   bank = MimArray("mim_array_7bit", bits=7, w=7.9, l=7.9)
   print(bank.circuit().spice())
   bank.layout().layout.write("mim_array_7bit.gds")

Ratio accuracy is what the array is drawn for. The wiring that a unit adds
between its top plate and the bottom plate counts as part of its bit, so every
unit gets the same plate and stub, and no top-plate lead runs over bottom-plate
metal.

.. figure:: cells/mim_array_3bit.png
   :width: 90%

   mim_array_3bit

Placement
~~~~~~~~~

The units sit in a grid of equal pitch. The single unit of bit 0 and the two
units of bit 1 sit in the middle of the row next to the top-plate ports, so
their leads are short. Every larger bit takes pairs of positions that are
point-symmetric about the centre of the array, spread along the rows, so its
centroid lies at the centre in both axes. Positions left over become dummies.
The grid is the one of smallest area whose longer side is at most three times
the shorter. ``grid()`` returns the bit of every position, with row 0 on the
side of the ports and ``None`` for a dummy.

Wiring
~~~~~~

Each column of bottom plates is one metal 3 stripe, and the stripes join the
BOT bus along the top edge of the cell. A channel runs between two stripes, with
one metal 3 track for each bit that the column on its left holds. The tracks
keep 1.34 um from every capm, which Magic's full rules ask of metal 3 that is
not a bottom plate (capm.11). The largest bits take the outer tracks next to
the stripes, where they shield the tracks of the smaller bits.

Every unit has the same metal 4 plate, 0.15 um inside its capm, over a via 3
array, and the same metal 4 stub from the plate into the channel, where one
via 3 drops to the track of its bit. The tracks run down to one metal 4 bus a
bit below the array, with the largest bit nearest. Apart from each unit's own
plate and stub, no metal of a top-plate net lies over bottom-plate metal, so
the overlap of bit k is exactly 2^k times that of one unit.

A dummy has the same capm, plate and via array. Its plate is tied to its stripe
through one via 3 in the gap on the side away from the centre row, so both of
its plates are on BOT.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Function
   * - TOP0 ... TOPn
     - metal 4
     - top plates of bit 0 to bit N - 1, each on its own bus below the array
   * - BOT
     - metal 3
     - every bottom plate and every dummy, on the bus along the top edge, the
       side that the OTA output takes

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
     - Limits and reasons
   * - ``name``
     - cell name
     - a SPICE name that differs from every port name
   * - ``bits``
     - N, the number of binary bits
     - 3 to 8. Bits 0 and 1 sit beside the ports and the larger bits are placed
       round the centre, so the smallest array has a bit 2. An 8-bit array of
       7.9 um units is the largest that has been through DRC and LVS.
   * - ``w``, ``l``
     - width (x) and length (y) of one unit's capm, in um
     - 1 um or more (capm.1), on the 5 nm grid
   * - ``dummies``
     - rings of dummy units round the array
     - 1 or more, so that every unit has the same neighbours on all four sides
   * - ``kit``
     - process kit
     - sky130

Schematic and LVS
~~~~~~~~~~~~~~~~~

The schematic writes each unit as its own instance with the top plate first,
for example ``XC6_0 TOP6 BOT sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9``, and each
dummy with both plates on BOT. One instance a unit gives every unit its own
mismatch sample. LVS drops the shorted dummies, merges the units of each bit
and compares only their total area, within 1 percent. It can't see a ratio
error that comes from wiring, or one below 1 percent of a bit's area, so the
caparray bench, not LVS, holds the ratio.

Library cells
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Description
   * - mim_array_7bit
     - 7 bits of 7.9 um x 7.9 um units, about 137 fF a unit and 17.3 pF in
       all, the size that the plan gives for the first integrator; 208.1 um x
       112.1 um
   * - mim_array_3bit
     - 3 bits of 4 um x 5 um units, about 46 fF a unit; 47.4 um x 27.4 um

The methodology will fix N and the unit later. Both are fields, so a new size
is one line in ``tidal_prims/library.py``.

Sign-off
~~~~~~~~

The binding row ``prims:spec:cap_array_ratio`` allows 2 percent. The bench
``benches/caparray.sp`` instantiates both library arrays, drives each bottom
plate with 1 V of AC at 1 MHz on top of half the supply, and holds every top
port at 0 V with its own source. Each bit's capacitance is read from the
imaginary part of the current in its source. The unit is the sum of the bit
capacitances over 2^N - 1, and ``err_max_pct`` is the largest error of a bit
against its ideal weight, in percent. The deck prints ``err_max_pct`` once for
each array, and signoff judges both values. It also prints each bit's
capacitance and the unit in fF.

The stretch row ``cap_array_ratio_mc`` runs the same bench for 30 fixed-seed
mismatch samples at tt. The planted fault ``tests/faults/msb_half_units.patch``
cuts the MSB of every array to half its units in the layout and the schematic
alike, so LVS still passes and only the ratio row can catch it.

While you work on the array, print everything the bench prints at one corner
with::

    signoff sim signoff/prims.toml caparray --corner tt

Binary res_high_po array
------------------------

``ResArray(name, bits, w, l)`` draws one row of straight res_high_po segments,
all of one fixed-width kind. Bit k is 2^k segments in series, joined head to
head in metal 1, and a dummy segment stands at each end of the row. The chain
runs up one segment and down the next, so neighbouring segments share a metal 1
strap at alternate ends. The node between each pair of bits is a port, so that
switches can later short single bits. The row sits in a p-tap ring, which is
the body of every segment, and both heads of each dummy are strapped to it.

.. code-block:: python

   from tidal_prims.primitives import ResArray

   rint1 = ResArray("res_array_rint1", bits=3, w=1.41, l=2.455)
   print(rint1.circuit().spice())

The schematic writes one instance a segment, of the kit's fixed-width
subcircuit with ``l`` only, so that a simulation of the schematic counts every
segment's heads:

.. code-block:: text

   XR2_3 B2_3 N3 VSS sky130_fd_pr__res_high_po_1p41 l=2.455

Magic extracts each segment under the same name, and LVS merges the segments of
a bit in series and compares the model (and so the width) and the summed length
within 1 percent. The body terminal is not compared.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Function
   * - N0
     - met1
     - start of bit 0, on the bottom strap of the first segment
   * - N1 ... N<bits-1>
     - met1
     - node between bit k-1 and bit k, on a top strap
   * - N<bits>
     - met1
     - end of the last bit, on the top strap of the last segment
   * - VSS
     - met1
     - p-tap ring, body of every segment and both ends of each dummy

Every node after N0 lands on a top strap, because bit k ends after
2^(k+1) - 1 segments, an odd count. Bit k lies between N<k> and N<k+1>.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
     - Meaning
   * - ``bits``
     - 1 to 8
     - number of bits (the row holds 2^bits + 1 segments)
   * - ``w``
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um
     - segment width, which picks the kit's model
       ``sky130_fd_pr__res_high_po_0p35`` to ``_5p73``
   * - ``l``
     - 0.51 um or more, on the 5 nm grid
     - body length, between the heads
   * - ``kit``
     - ``sky130``
     - process kit

.. figure:: cells/res_array_rint1.png
   :width: 90%

   res_array_rint1

Rules of a description
~~~~~~~~~~~~~~~~~~~~~~

A description that breaks one of these rules is refused when it is made, with
an error that names the cell, the field and the value.

- ``w`` must be one of the five widths. The kit allows no other width of
  res_high_po (rpm.1b to rpm.1f), and Magic extracts no other width as a
  fixed-width model, so LVS could not match it.
- ``l`` must be 0.51 um or more. Magic reads the body as the poly.res marker
  less 80 nm at each end and checks that it is 0.35 um or more in both
  directions (poly.1a), which a 0.5 um marker breaks.
- ``bits`` must lie from 1 to 8, because the row grows as 2^bits.

Segments must stay straight, because a bent body changes the width that Magic
extracts. The array joins them in metal only.

Drawing
~~~~~~~

Each segment is poly ``w`` wide with a head of 2.08 um at each end. The
poly.res marker covers exactly the body, ``l`` long. Each head holds licon
slots of 0.19 um by 2.0 um (licon.1b, licon.1c), 0.51 um apart (licon.2c), as
many as rpm.1g to rpm.1k allow: one for 0.35 and 0.69 um, two for 1.41 um,
four for 2.85 um and eight for 5.73 um. The slots' inner edges lie on the
marker's edges, and Magic measures the extracted length between them, so the
length that LVS compares is the marker's. li covers each head and reaches
80 nm over the body, and metal 1 takes the mcon array above it.

NPC reaches exactly 0.095 um past each segment's poly, the least of rpm.5 and
the most of npc.5, so each segment has its own. psdm (0.11 um, rpm.4) and rpm
(0.2 um, rpm.3) cover the whole row, and rpm is wider than the 1.27 um of
rpm.1a. Segments are 0.48 um apart (poly.9), which leaves the 0.27 um of npc.2
between their NPC. The ring's tap stays 0.7 um from the poly, so the two psdm
regions keep their 0.38 um spacing. No urpm is drawn.

Sign-off and the ratio figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``resarray`` bench (``benches/resarray.sp``) serves the stretch row
``res_array_ratio`` (at most 1 %). It connects each signed-off array from the
supply to ground with N0 on ground, so every bit carries the same current, and
reads every node. The unit is the resistance of the whole array over
2^bits - 1. Each bit's resistance between its two nodes is compared with 2^k
units, and ``err_max_pct`` is the worst bit of both arrays in percent. The
bench also prints each array's unit, the signed error of every bit, and the
worst bit of each array (``err_small_pct``, ``err_rint1_pct``).

The figure is set by the drawing: every segment is drawn alike and extracted
with the same length, and the kit's res_high_po model has no voltage
coefficient, so on the extracted netlist it reads about 1e-13 %. It fails when
a bit holds the wrong number of segments or a port sits on the wrong node. In
a 3-bit array, a top bit with three segments in place of four reads 16.7 %. Wiring resistance is
not extracted (parasitics "c"), and it is alike for every segment, so it would
move the unit and not the ratios. Random mismatch is not part of the row.
the resistor array figures of ``doc/characterisation.rst`` give its size.

Note that with 8 bits, one segment more or less in the top bit (128 segments)
stays inside LVS's 1 percent and inside the ratio row. ``tests/test_res_array.py``
counts the segments between every pair of ports from the drawn li and metal 1
of every library cell.

Library cells
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Description
   * - res_array_small
     - 2 bits of 0.35 um by 0.51 um segments, the rules at their smallest, with
       a unit of 1.47 kOhm at tt
   * - res_array_rint1
     - 3 bits of 1.41 um by 2.455 um segments, with a unit of 843 Ohm and
       5.90 kOhm in all at tt, for the first integrator's input resistor R_int1

Library cells
-------------

These sizes are signed off in ``signoff/prims.toml``. The small cells hold the
rules at minimum size, and the others are the sizes that the SOA unit is
expected to use.

.. list-table::
   :header-rows: 1

   * - Cell
     - Description
   * - ring_ptap_small
     - p-tap ring around 2 um x 1.5 um
   * - ring_ptap_large
     - p-tap ring around 12 um x 8 um
   * - ring_ntap_small
     - n-tap ring around 2 um x 1.5 um
   * - ring_ntap_large
     - n-tap ring around 12 um x 8 um
   * - mirror_n_1to1_small
     - NMOS, W 0.42 um, L 0.35 um, 4 fingers, 1:1 (the fewest fingers that
       can be centred at 1:1)
   * - mirror_n_1to4_small
     - NMOS, W 0.42 um, L 0.35 um, 2 fingers, 1:4
   * - mirror_n_load
     - NMOS, W 2 um, L 1 um, 4 fingers, 1:1 (the first-stage load)
   * - mirror_n_load_2row
     - NMOS, W 2 um, L 1 um, 4 fingers, 1:1, in two rows (the first-stage
       load, folded)
   * - mirror_p_1to1_small
     - PMOS, W 0.42 um, L 0.35 um, 4 fingers, 1:1
   * - mirror_p_tail
     - PMOS, W 2 um, L 1 um, 2 fingers, 1:4, gate as port G (tail and
       second-stage sources)
   * - pair_p_small
     - PMOS, W 0.5 um, L 0.35 um, 8 fingers a side (4 um a side)
   * - pair_p_input
     - PMOS, W 2 um, L 0.4 um, 16 fingers a side (32 um a side)

Guard-ring check
----------------

``rules/guard_ring.py`` is the project's own check that every MOS gate lies
inside a closed tap ring of the right type: an NMOS gate (outside n-well) in a
p-tap ring, and a PMOS gate (inside n-well) in an n-tap ring. A ring with any
gap guards nothing. Run it on one or more GDS files.

.. code-block:: console

   $ python3 rules/guard_ring.py build/gds/pair_p_input.gds
   guard_ring: PASS (1 cells, 36 devices)

Each unguarded gate is reported with its cell and place in um, and the worst
cell (the most unguarded gate area) is named. A missing or unreadable file, or
a cell with no MOS device, fails the check. It does not check the ring's width,
contacts or connection to a supply. Those are covered by DRC and LVS.
