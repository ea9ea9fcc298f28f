tidal-prims
===========

tidal-prims draws SKY130 layout primitives for continuous-time delta-sigma
modulators. You describe a primitive once, and get its SPICE netlist, GDS
layout and LEF abstract from the same description. Every library cell is
signed off by DRC, LVS, extraction and the specification's benches.

.. toctree::
   :maxdepth: 1

   primitives
   own_cells
   signoff
   characterisation
   methodology
   soa
   bias
   design_review
