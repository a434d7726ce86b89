# netcorr: make char (the main job) and make test (the tests). Both set up .venv first.
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
CORNER ?= tt
CELLS  ?= buf_8,clkbuf_8

.PHONY: setup wires char lines test signoff pending clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# The drawn wires, extracted by Magic at tt (ngspice()) and ss (ngspice(hrhc)).
wires: setup
	$(BIN)/python -m netcorr.cli wires --corners tt,ss

# The main job on its embedded default: the repeaters at tt, Liberty, drivers, reports.
char: wires
	$(BIN)/python -m netcorr.cli char --corner $(CORNER) --cells $(CELLS)

# The paper-domain line study (not in CI yet: see signoff/pending).
lines: setup
	$(BIN)/python -m netcorr.cli lines

# The tests: pytest (unit tests and the small ngspice benches of the tests).
test: setup
	$(BIN)/python -m pytest -q

signoff:
	signoff run signoff/netcorr.toml

pending: setup
	$(BIN)/python -m netcorr.cli pending

clean:
	rm -rf build
