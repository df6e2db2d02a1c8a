# amiplan

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/amiplan.toml

.PHONY: all build layout stimulus typical test check clean

all: build

build: layout

layout:
	$(PYTHON_EXE) layout/and_plane.py build/gds/amiplan_and_plane.gds

stimulus:
	$(PYTHON) scripts/stimulus.py --out benches/stim/timing.state
	$(PYTHON) scripts/stimulus.py --out benches/stim/vectors.state
	$(PYTHON) scripts/stimulus.py --pairs --out benches/stim/charge.state

typical: build
	signoff sim $(CONFIG) vectors timing --corner tt --samples 0

test:
	$(PYTHON) -m pytest tests -q

check: build test
	signoff run $(CONFIG)

clean:
	rm -rf build
