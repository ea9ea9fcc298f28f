# tidal-prims: layouts, netlists, views, tests and sign-off

PYTHON ?= python3
BUILD ?= build

# Parallel pytest workers and signoff jobs: the cores this process may use
JOBS ?= $(shell nproc)

RINGS = $(PYTHON) rules/guard_ring.py $(BUILD)/gds/mirror_*.gds $(BUILD)/gds/pair_*.gds $(BUILD)/gds/strip_*.gds

.PHONY: all install build merged config views test rings signoff pending bench method sizing bode budget loads clean

all: install build config views

# Install the package in place, with the build backend it needs, so that no download is needed at build time
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore setuptools wheel
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore --no-build-isolation -e '.[test]'

build:
	$(PYTHON) -m tidal_prims.cli build --out $(BUILD)

# Magic's extraction of the SOA array and of the bias generator with their parallel fingers merged, which
# signoff/integrator1.toml simulates
merged: build
	signoff extract -D merged= signoff/integrator1.toml soa_array
	$(PYTHON) -m tidal_prims.cli merge build/extracted/soa_array.spice $(BUILD)/merged/soa_array.spice
	signoff extract -D merged_bias= signoff/integrator1.toml bias_gen
	$(PYTHON) -m tidal_prims.cli merge build/extracted/bias_gen.spice $(BUILD)/merged/bias_gen.spice

# Write the cell list that signoff/prims.toml includes
config:
	$(PYTHON) -m tidal_prims.cli cells prims > signoff/prims.cells.toml

# Refresh the committed hand-over views and the user guide's pictures; the build folder holds exactly the library's cells
views: build
	rm -rf views/lef
	mkdir -p views/lef
	cp $(BUILD)/lef/*.lef views/lef/
	$(PYTHON) -m tidal_prims.cli render --build $(BUILD) --out doc/cells

rings: build
	$(RINGS)

pending:
	@echo "open items in signoff/pending:"
	@grep -v '^#' signoff/pending | sed 's/^/  /'

# Run both configurations, then fail if either failed
signoff: merged
	@status=0; \
	signoff run -j $(JOBS) signoff/prims.toml || status=1; \
	signoff run -j $(JOBS) signoff/integrator1.toml || status=1; \
	$(PYTHON) scripts/spread.py build/signoff/integrator1/spec/values.csv || status=1; \
	exit $$status

test: merged
	$(PYTHON) -m pytest -q -n $(JOBS)
	$(RINGS)
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory -o build -o merged signoff

bench:
	$(PYTHON) -m tidal_prims.cli build --out $(BUILD)/bench --times
	$(PYTHON) -m tidal_prims.method.scan

# Rewrite the record of the optimised NTFs and its figures, then the sizing record that reads it
method:
	$(PYTHON) -m tidal_prims.cli method

sizing:
	$(PYTHON) -m tidal_prims.cli sizing

# Bode plots of the array's loop gain at 1, 8 and 31 units into doc/soa/bode.png; VALUES=build/signoff/NAME/spec/values.csv
# adds the corner and supply of that run's least phase margin
bode: merged
	$(PYTHON) scripts/bode.py $(if $(VALUES),--values $(VALUES))

# Off current of each path of one unit at ff and 1.32 V, against the leak bench, into doc/soa/budget.rst
budget: merged
	$(PYTHON) scripts/budget_table.py

# Split of the off units' load on VOUT and VG into doc/soa/loads.rst, from Magic's netlist and the offload bench
loads: merged
	signoff sim signoff/integrator1.toml offload --corner tt --out $(BUILD)/signoff/loads || test -f $(BUILD)/signoff/loads/spec/values.csv
	$(PYTHON) scripts/loads.py --values $(BUILD)/signoff/loads/spec/values.csv --table doc/soa/loads.rst

clean:
	rm -rf $(BUILD)
