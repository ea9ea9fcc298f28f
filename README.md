# tidal-prims

tidal-prims is a Python library of SKY130 layout primitives for reconfigurable continuous-time delta-sigma modulators. You describe a primitive once, as a frozen dataclass, and get its SPICE netlist, GDS layout and LEF abstract from that one description. The netlist and the drawing take the same field values, so LVS proves that the layout holds exactly the devices and connections that the circuit declares.

The library holds six primitives: the guard ring, the current mirror with dummies, the common-centroid pair, the power-down switch strip, the binary MIM capacitor array and the binary res_high_po array. `tidal-prims method` and `tidal-prims sizing` carry out the design methodology, from the mode table to the first integrator's array sizes (`method/ntf.toml`, `sizing/integrator1.toml`). The first block, the switchable op-amp unit and its 5-bit array, is drawn and sized in its second layout, and meets every row of its loop bench but the GBW (22.00 MHz least against 40 MHz), which the off units' load on the array's output still holds down. The constant-gm bias generator that feeds the array's VBP is drawn too, and every bench of the array runs on its extraction. `signoff/pending` lists every part and specification row that is not built or not met yet. Of the hand-over views only LEF is built: the xschem symbols, the Verilog-A model of the integrator and its datasheet are not built yet, and stand in that list as `plan:view` rows.

## Set-up

From the repository's root:

```
make        # installs the package and its build backend, builds every layout, netlist and LEF, refreshes views/
make test   # runs pytest, the guard-ring check and signoff on both configurations, then prints the GBW spread
```

`make` installs tidal-prims in place (`pip install -e`), so `import tidal_prims` and the `tidal-prims` command work from any folder. It needs Python 3.11 or later and pip; numpy, scipy, matplotlib, klayout, pytest, pytest-xdist, setuptools and wheel come from the package index (`.ci/run` installs them first). `make test` also needs these tools on the PATH:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction, LEF and the specification's benches |
| ngspice, Magic, netgen, KLayout | called by `signoff` |

`make test` runs pytest and `signoff run` on as many workers as `nproc` gives (set `JOBS=N` to change it). After the integrator's sign-off, `scripts/spread.py` prints the largest over the least 8-unit GBW of the nine corner and supply points, and fails above 2.0.

The process kit is sky130A under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and is not a sign-off.

`make test` runs `make merged` before signoff, which extracts the SOA array with `signoff extract` and merges its parallel fingers (`tidal-prims merge`), because the kit's models make ngspice slow to read one instance a finger. Other targets are `make bench`, which prints the build time of each cell and of the whole library, `make rings`, which runs the own guard-ring check on every mirror and pair, `make config`, which rewrites the cell list that `signoff/prims.toml` includes after you add a cell to `tidal_prims/library.py`, `make bode` and `make budget`, which redraw the SOA array's Bode plot and its off-current table in `doc/soa/`, and `make loads`, which writes the split of the off units' load on VOUT and VG there.

## Documentation

The user guide is under `doc/`. `doc/primitives.rst` describes the primitives, their ports and parameters, and shows how to build and sign off cells of your own sizes. `doc/signoff.rst` describes the sign-off, `doc/characterisation.rst` the measured figures, `doc/methodology.rst` the design methodology, `doc/soa.rst` the SOA unit and array, `doc/bias.rst` the bias generator, and `doc/design_review.rst` holds the design review table.
