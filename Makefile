# amiplan

PYTHON ?= python3
CONFIG := signoff/amiplan.toml

.PHONY: all build stimulus typical test check clean

all: build

build:
	@echo "build: the transistor benches need nothing built"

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
