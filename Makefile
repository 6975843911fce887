# obranch flow. `make` sets up and verifies every reference cell; `make test` runs the tests.
PY ?= python3
JOBS ?= $(shell nproc)
STAMP := build/.setup

.PHONY: all setup verify test clean

all: verify

# Python dependencies are pinned in pyproject.toml; the EDA tools are the machine's own.
$(STAMP): pyproject.toml
	$(PY) -m pip install -q --disable-pip-version-check -e .
	@mkdir -p build && touch $@

setup: $(STAMP)

verify: $(STAMP)
	$(PY) -m obranch.cli verify -j $(JOBS)

test: $(STAMP)
	$(PY) -m pytest -q

clean:
	rm -rf build
