# tidal-prims: layouts, netlists, views, tests and sign-off

PYTHON ?= python3
BUILD ?= build

RINGS = $(PYTHON) rules/guard_ring.py $(BUILD)/gds/mirror_*.gds $(BUILD)/gds/pair_*.gds

.PHONY: all build views test rings signoff pending bench clean

all: build views

build:
	$(PYTHON) -m tidal_prims.cli build --out $(BUILD)

# Refresh the committed hand-over views from a fresh build
views: build
	mkdir -p views/lef
	cp $(BUILD)/lef/*.lef views/lef/

rings: build
	$(RINGS)

pending:
	@echo "open items in signoff/pending:"
	@grep -v '^#' signoff/pending | sed 's/^/  /'

# Run both configurations, then fail if either failed
signoff: build
	@status=0; \
	signoff run signoff/prims.toml || status=1; \
	signoff run signoff/integrator1.toml || status=1; \
	exit $$status

test: build
	$(PYTHON) -m pytest -q
	$(RINGS)
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory -o build signoff

bench:
	$(PYTHON) -m tidal_prims.cli build --out $(BUILD)/bench --times

clean:
	rm -rf $(BUILD)
