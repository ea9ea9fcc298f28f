# tidal-prims

tidal-prims is a Python library of SKY130 layout primitives for reconfigurable continuous-time delta-sigma modulators. Each primitive is one typed description, from which you get a SPICE netlist, a GDS layout and a LEF abstract. The same field values feed the netlist and the drawing, so LVS proves that the layout holds exactly the devices and connections that the circuit declares.

The library now holds the device layer (sky130 layers and rules, nfet_01v8_lvt and pfet_01v8_lvt bodies, contacts, taps, via stacks, pins, SPICE and LEF writers) and three primitives: the guard ring, the current mirror with dummies and the common-centroid pair. The SOA unit, the capacitor and resistor arrays, the bias generator and the first integrator follow. `signoff/pending` lists every part and specification row that is not built or not met yet.

## Set-up

On a fresh machine, from the repository's root:

```
make        # builds every layout, netlist and view into build/ and refreshes views/
make test   # runs pytest, the guard-ring check and signoff on both configurations
```

`make test` needs the Python packages numpy, scipy, klayout and pytest (`.ci/run` installs them) and these tools on the PATH:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction, LEF and the specification's benches |
| ngspice, Magic, netgen, KLayout | called by `signoff` |

The process kit is sky130A under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and is not a sign-off.

Other targets are `make bench`, which prints the build time of each cell and of the whole library, and `make rings`, which runs the own guard-ring check on every mirror and pair.

## Layout database

Geometry is drawn with klayout.db, in integer database units of 1 nm on the 5 nm manufacturing grid. klayout.db was chosen over gdstk because the same package gives the region booleans that the own guard-ring check needs, and because KLayout's DRC deck reads its output directly. The kit's KLayout PCells do not load on this machine, so the library draws every device body itself.

## Documentation

The user guide is under `doc/`: `doc/primitives.rst` describes the primitives and their parameters, `doc/signoff.rst` how they are signed off, and `doc/design_review.rst` holds the design review table.
