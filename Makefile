# netcorr: make all (the main job) and make test (the tests). Both set up .venv first.
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
CORNERS ?= tt ss
CELLS   ?= buf_1,buf_2,buf_4,buf_6,buf_8,buf_12,buf_16,clkbuf_1,clkbuf_2,clkbuf_4,clkbuf_8,clkbuf_16,dfrtp_4,sdfxtp_1,edfxtp_1,dlxtp_1,dlclkp_2
# CI's sample (architecture §15): the paths' cells, the other drive strengths' driver models
PATH_CELLS ?= buf_8,clkbuf_8,dfrtp_4,dlclkp_2
SAMPLED    ?= buf_1,buf_2,buf_4,buf_6,buf_12,buf_16,clkbuf_1,clkbuf_2,clkbuf_4,clkbuf_16
SAMPLE_ARGS = --cells $(PATH_CELLS) --sampled $(SAMPLED) --check-slews ci --lib-dir build/sample/lib
# the drivers' unseen-line checks: every grid slew and two off it, or CI's four (every or ci)
CHECK_SLEWS ?= every
# Reports: a run writes its reports under build/reports unless it names a folder. The named run's targets
# (make char with the wires it extracts first, make fit, make driver-rule) name reports/, the committed
# ones; CI's make char-sample and make lines, and make wires alone, leave reports/ alone.
WIRES_REPORTS = build/reports
char: WIRES_REPORTS = reports

.PHONY: all setup wires char char-sample char-sample-tt char-sample-ss driver-rule bench-char lines fit test signoff signoff-full pending clean

# The main job: wires, every repeater at tt and ss, and the line studies.
all: char lines

# setup refuses a PYTHON, or a .venv made by one, that pyproject.toml's requires-python excludes
setup: $(VENV)/.installed
	@$(PYTHON) tools/check_python.py $(VENV)

$(VENV)/.installed: pyproject.toml
	@$(PYTHON) tools/check_python.py $(VENV) '$(PYTHON)'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# The drawn wires, extracted by Magic at tt (ngspice()) and ss (ngspice(hrhc)).
wires: setup
	$(BIN)/python -m netcorr.cli wires --corners tt,ss --reports $(WIRES_REPORTS)

# The main job on its embedded default: every repeater drive strength and the flops at tt and ss,
# Liberty, drivers, reports.
char: wires
	for corner in $(CORNERS); do $(BIN)/python -m netcorr.cli char --corner $$corner --cells $(CELLS) --check-slews $(CHECK_SLEWS) --reports reports || exit 1; done

# CI's sample: at tt the paths' cells with each constraint table at its checked grid point, CI's
# four unseen-line slews and the Liberty in build/sample/lib; at ss their delay and transition
# tables and drivers, no Liberty; the other drive strengths' driver models at both corners.
char-sample: char-sample-tt char-sample-ss

char-sample-tt: wires
	$(BIN)/python -m netcorr.cli char --corner tt $(SAMPLE_ARGS) --constraints checked --no-gating

char-sample-ss: wires
	$(BIN)/python -m netcorr.cli char --corner ss $(SAMPLE_ARGS) --constraints none --no-liberty

# The rule for the driver's R: every candidate on the training loads at both corners (reports/driver_rule.md),
# and the fresh unseen lines' far-end transition estimates (tests/cases/drivers/unseen_estimates.json). It
# fails where the figures choose another rule than the model's. Commit both after it.
driver-rule: wires
	$(BIN)/python -m netcorr.cli driver-rule --corners tt,ss --reports reports --estimates tests/cases/drivers/unseen_estimates.json

# Old and new step rules side by side on one buf_8 row and one dfrtp_4 clock-to-Q row (the budget document records it).
bench-char: setup
	$(BIN)/python -m netcorr.library.benchmark

# CI's line studies: the paper domain's held-out points and named line, then the kit domain's
# held-out points at each corner (from the drivers that make char fitted), each judged with the
# committed sets of fits/. The paper domain's report goes to build/reports (make fit writes reports/'s).
lines: setup
	$(BIN)/python -m netcorr.cli lines
	for corner in $(CORNERS); do $(BIN)/python -m netcorr.cli lines-kit --corner $$corner || exit 1; done

# The fit of (25): the paper domain's training study (about an hour of ngspice CPU), its held-out
# study, the kit domain's whole study at each corner (training, seen and held-out sets), then the
# minimax sets of every domain in fits/ and reports/fit.md. Commit fits/ after it; it exits 1 while
# a domain misses its held-out gate.
fit: char
	$(BIN)/python -m netcorr.cli lines --training
	$(BIN)/python -m netcorr.cli lines --study-only --reports reports
	for corner in $(CORNERS); do $(BIN)/python -m netcorr.cli lines-kit --corner $$corner --training --study-only || exit 1; done
	$(BIN)/python -m netcorr.cli fit --reports reports

# The tests: pytest (unit tests and the small ngspice benches of the tests).
test: setup
	$(BIN)/python -m pytest -q

signoff:
	signoff run signoff/netcorr.toml

# the full library's sign-off, after make char
signoff-full:
	signoff run signoff/netcorr_full.toml

pending: setup
	$(BIN)/python -m netcorr.cli pending

clean:
	rm -rf build
