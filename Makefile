# obranch flow. `make` sets up, verifies every reference cell and regenerates its views;
# `make test` runs the tests; `make corners` adds the ff, -40 C and 125 C Liberty files.
PY ?= python3
JOBS ?= $(shell nproc)
STAMP := build/.setup

.PHONY: all setup verify views corners block test clean

all: verify views

# Python dependencies are pinned in pyproject.toml; the EDA tools are the machine's own.
$(STAMP): pyproject.toml
	$(PY) -m pip install -q --disable-pip-version-check -e .
	@mkdir -p build && touch $@

setup: $(STAMP)

verify: $(STAMP)
	$(PY) -m obranch.cli verify -j $(JOBS)

# LEF, Liberty (tt, ss), Verilog specify numbers, datasheets, kit comparison: committed views.
views: verify
	$(PY) -m obranch.cli views -j $(JOBS)

# ff 1.95 V, tt at -40 C and at 125 C: Liberty files into build/views (not committed).
corners: verify
	$(PY) -m obranch.cli views -j $(JOBS) --corners ff tt_m40 tt_125

# place, route and check obranch_block (needs the cells' LEF and Liberty views)
block: $(STAMP)
	$(PY) -m obranch.block

test: $(STAMP)
	$(PY) -m pytest -q

clean:
	rm -rf build
