Sign-off
========

You sign off the library with the machine's ``signoff`` command, from the
repository's root:

.. code-block:: console

   $ make build
   $ signoff run signoff/prims.toml
   $ signoff run signoff/integrator1.toml

Only a last line of ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means
that everything that failed is listed in ``signoff/pending`` with its reason,
and it is not a sign-off. ``make test`` runs pytest, the guard-ring check and
both configurations, prints the pending list, and fails when either
configuration fails.

``signoff/prims.toml`` signs off the primitives at their library sizes, and
``signoff/integrator1.toml`` the first integrator and its parts. Each includes
the locked specification of its name (``signoff/prims.limits.toml`` and
``signoff/integrator1.limits.toml``), which is a copy of the project's
specification and is never edited here. The cell list of
``signoff/prims.toml`` is the generated file ``signoff/prims.cells.toml``,
written from ``tidal_prims/library.py`` by ``make config``. A test fails when
the two differ, so a cell that you add to the library can't miss sign-off.

What is checked
---------------

.. list-table::
   :header-rows: 1

   * - Check
     - What it holds
   * - drc
     - no violation in the kit's KLayout deck or in Magic's full rules
   * - lvs
     - Magic's extraction of the GDS matches the schematic that ``circuit()``
       wrote, in ports, wiring, device kinds and sizes, with shorted dummies
       dropped
   * - pex
     - the extracted netlist with wiring capacitance, which the benches simulate
   * - lef
     - the LEF abstract is true of its layout
   * - rebuilt
     - the committed LEF views under ``views/lef`` equal the ones just built
       (refresh them with ``make views``)
   * - spec
     - every binding row of the specification is met on the extracted netlists
       at every corner
   * - faults
     - every planted fault is caught

Corners are tt, ss with high R and C, and ff with low R and C, at 27 C. The
primitives' specification runs ss at 1.08 V and ff at 1.32 V. Every row of the
integrator runs at 1.08, 1.2 and 1.32 V.

Own checks
----------

Two checks stand where ``signoff`` can't judge the design itself.

The guard-ring check, ``rules/guard_ring.py``, holds every mirror and pair
gate inside a closed tap ring of the right type. It runs in ``make test`` on
every mirror and pair cell, and as the command of the planted fault below.

The four guard-ring cells hold no device, and ``signoff``'s LVS fails every analog
cell whose schematic holds no device. Their LVS rows stay in the pending list
with a reason that starts with ``tool:``. The test
``tests/test_layout.py::test_ring_is_one_closed_net`` stands in. It holds
the tap, li and metal 1 of each ring cell to one closed ring with the port
label on it. The same ring inside every mirror and pair cell is matched by LVS
as the body of its devices.

Planted faults
--------------

A fault is a patch that the faults check applies to a copy of the project.
Each patch begins with lines that say it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - guard ring dropped
     - ``tests/faults/guard_ring_dropped.patch`` removes the ring from the pair
       layout, and leaves its n-well
     - the guard-ring check, which must report the pair's PMOS gates as having
       no closed n-tap ring
   * - MSB at half its units
     - ``tests/faults/msb_half_units.patch`` draws and netlists the top bit of
       every MIM array with half its units
     - ``spec:cap_array_ratio`` of ``signoff/prims.toml`` (LVS still passes,
       so only the ratio row can catch it)

   * - Miller capacitor shorted
     - ``tests/faults/miller_shorted.patch`` draws a metal strap across the
       Miller capacitor in the unit's layout only
     - lvs, ``spec:dc_gain`` and ``spec:phase_margin`` of
       ``signoff/integrator1.toml``, an entry each; the last runs only with
       ``--release``

``signoff`` simulates a project's own netlist only where it matches the
schematic, so the two spec entries of the shorted Miller capacitor build with
``tests/faults/miller_shorted_build.sh``, which points the fault's copy at
Magic's extraction of the patched layout (about 34 s a loop run on the
array's second layout, against 3 s on the merged netlist). The dc_gain entry
takes 27 such runs, and the faults check with both entries took 721 s on two
cores in CI on 2026-12-21. The phase_margin entry would take 279 runs, about
2.6 CPU hours, so it is marked ``release = true`` and listed in
``signoff/pending``.

The bias generator without its start-up branch is planted by a test, not by
a ``[[fault]]`` entry. ``tests/test_bias.py`` applies
``tests/faults/no_startup.patch`` to a copy of the package, writes the copy's
schematic and runs the bias bench from the held state at ss and 1.08 V, where
``start_ok`` must be 0. The same test measures what the start-up branch draws
once the loop runs.

The other faults of the plan (the power-down switch at a quarter width and the
MSB capacitor at half its units in the integrator) need parts or benches that
are not in sign-off yet. They are listed in ``signoff/pending``.

Open items
----------

``signoff/pending`` holds one row for every item that fails now or is not
built yet. Rows under ``prims:`` and ``integrator1:`` name a check of that
configuration, and ``signoff`` marks those failures as open. Rows under
``plan:`` are the project's own list of cells, stretch rows, faults and bench
rules not built yet, which ``signoff`` does not read. A row is removed as soon
as its part lands and passes. No release is cut while the list holds a row.

Rules for benches not built yet
-------------------------------

A rule from the second review of the plan (row R17 of the design review)
binds the wake bench, which is not written yet.

The wake bench closes a DC path in both runs, the one under test and its
always-on twin, with the same bench resistor of about R_int1 from VOUT to VG.
Its input step keeps the twin in its linear swing, and a run fails if the twin
clips or has not settled. Without that path a slow array and the twin reach the
same rail and agree, and a small error at VG decays only over R x C x gain.

Row R18's rule is met: the loop, leak, op and budget benches drive VBP from
the extracted bias generator at every corner and supply, and no behavioural
bias is left in them (:doc:`bias`).

State of the primitives
-----------------------

The run of 2026-12-20 (``signoff run signoff/prims.toml``, after the switch
strip, the MIM array and the resistor array were merged) ended with
``SIGNOFF OPEN prims``. Drc passed 18 of 18 cells in both decks, lvs 14 of 18
(the four ring-only cells are the ``tool:`` rows above), pex 18 of 18, lef 54
of 54 items, rebuilt 18 of 18, spec 2 of 2 (``cap_array_ratio`` and the
corners), and both planted faults were caught.

The run of ``signoff run signoff/integrator1.toml`` in CI on 2026-12-21, on
two cores and the array's second layout (commit d511d61), passed drc, lvs,
pex and lef of ``soa_unit``, ``soa_array`` and ``bias_gen``, and met
``dc_gain``, ``phase_margin``, ``array_off_current`` and the own row
``bias_start_held`` at every corner and supply, with the stretch rows
``bias_start`` and ``phase_margin_swing`` met as well. Its spec check took
783 s and its faults check 721 s, and the whole ``.ci/run`` 31 min 37 s. The
``gbw`` row (22.00 MHz least) and every row of the block's other parts stay
open (``doc/soa.rst``), and ``scripts/spread.py`` printed a spread of 1.53
after it.

The cell areas from the run of the primitives are these.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um2
   * - ring_ptap_small
     - 6.59
   * - ring_ptap_large
     - 113.29
   * - ring_ntap_small
     - 7.17
   * - ring_ntap_large
     - 115.68
   * - mirror_n_1to1_small
     - 63.31
   * - mirror_n_1to4_small
     - 71.19
   * - mirror_n_load
     - 130.21
   * - mirror_n_load_2row
     - 191.46
   * - mirror_p_1to1_small
     - 65.13
   * - mirror_p_tail
     - 142.92
   * - pair_p_small
     - 223.95
   * - pair_p_input
     - 371.82
   * - strip_soa_unit
     - 503.09
   * - strip_small
     - 139.15
   * - mim_array_7bit
     - 23336
   * - mim_array_3bit
     - 1298.6
   * - res_array_small
     - 40.71
   * - res_array_rint1
     - 165.93

The routing tracks and straps take most of the area of the small cells, which
are drawn to hold the rules rather than to be placed.
