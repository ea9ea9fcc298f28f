tidal-prims
===========

tidal-prims is a library of SKY130 layout primitives for reconfigurable
continuous-time delta-sigma modulators, with the methodology that sizes them
and the blocks built from them. You describe a primitive once, and get its
SPICE netlist, GDS layout and LEF abstract from the same description.

.. toctree::
   :maxdepth: 1

   primitives
   signoff
   characterisation
   design_review
