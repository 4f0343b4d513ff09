# culwakeref: the flow's entry points. `make` builds and signs off; `make test` runs the tests first.
# Python runs from src/ (PYTHONPATH), so a patched copy of the project builds from its own sources.
SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=src $(PYTHON)
# ngspice with the kit's .spiceinit needs PDK=ihp-sg13g2, whatever the caller's environment says.
export PDK := ihp-sg13g2
CELLS := cwr_npn_cc cwr_rppd_array cwr_mirror cwr_amp cwr_pd cwr_startup cwr_bandgap

.PHONY: all test venv budget gmid hbt leakage data size predict mc psrr-paths table6 gds views update-views layoutcheck latchup signoff pending clean
all: data views signoff

# The Python packages of pyproject.toml (dependencies and the test extra), in a venv under build/.
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $$(python3 -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")
	touch $@
venv: $(VENV)/.installed

# The sizing's own data (architecture, sections 4 and 5): link and wake budget, gm/ID tables, npn13G2 and rppd,
# the power-down switches' off current (RR4).
budget: venv
	$(RUN) -m culwakeref.cli budget

gmid: venv
	$(RUN) -m culwakeref.cli gmid

hbt: venv
	$(RUN) -m culwakeref.cli hbt

leakage: venv
	$(RUN) -m culwakeref.cli leakage

data: budget gmid hbt leakage

# Regenerates specs/sun_option4_table6.csv from the paper's Markdown copy (tests/fixtures holds one).
PAPER ?= tests/fixtures/sun_paper.md
table6: venv
	$(PYTHON) specs/table6_from_paper.py $(PAPER) --out specs/sun_option4_table6.csv

# Specification + tables -> sized parameters (build/sizing), printed with every equation and prediction.
# AMP=folded (command line only, as for views): the folded amplifier's equations too (about a minute more).
size: venv
	$(RUN) -m culwakeref.cli size $(if $(filter folded,$(AMP_ARG:--amp %=%)),--folded)

# Predicted VREF, TC and IQ against ngspice on the schematic; a disagreement past its tolerance fails.
predict: venv
	$(RUN) -m culwakeref.cli predict

# More Monte Carlo samples than CI, through `signoff sim` (docs/benches.md): op at tt at each temperature of row
# vref_spread (-40, 27, 85 C), start-up at ss_wcs and ff_bcs.
RUNS ?= 1000
STARTUP_RUNS ?= 100
SEED ?= 7
mc: venv views
	$(RUN) -m culwakeref.cli mc --runs $(RUNS) --startup-runs $(STARTUP_RUNS) --seed $(SEED)

# VREF's response to VDD split by group of VDD connections (circuit.VDD_GROUPS, or FOLDED_VDD_GROUPS when the
# views are the folded amplifier's), on build/views or VIEWS=DIR:
# `make psrr-paths CORNER=ss_wcs VDD=1.08 TEMP=85 [VIEWS=/tmp/folded/views]`. Only the command line sets the four; a
# VDD, TEMP or VIEWS in the environment is not read.
PSRR_CORNER := $(if $(filter command line,$(origin CORNER)),$(CORNER),ss_wcs)
PSRR_VDD := $(if $(filter command line,$(origin VDD)),$(VDD),1.08)
PSRR_TEMP := $(if $(filter command line,$(origin TEMP)),$(TEMP),85)
PSRR_VIEWS := $(if $(filter command line,$(origin VIEWS)),--views $(VIEWS))
psrr-paths: venv
	$(RUN) -m culwakeref.cli psrr-paths --corner $(PSRR_CORNER) --vdd $(PSRR_VDD) --temp $(PSRR_TEMP) $(PSRR_VIEWS)

# gds and views draw the sized parameters; a fault's patched generator rebuilds them here (RR1).
# `make views AMP=folded`: the second amplifier (issue 20), SPICE only for the cells it changes (no layout yet).
# Only the command line sets AMP; an AMP in the environment is not read.
AMP_ARG := $(if $(filter command line,$(origin AMP)),--amp $(AMP))
gds: venv size
	$(RUN) -m culwakeref.cli gds $(AMP_ARG)

views: venv size
	$(RUN) -m culwakeref.cli views $(AMP_ARG)

# Copies the views just built over the committed ones; signoff's [[rebuilt]] holds them equal.
update-views: views
	cp $(foreach c,$(CELLS),build/views/$(c).spice build/views/$(c).lef) build/views/cwr_bandgap_sized.spice views/

# Every cell that layoutcheck has a check for (layoutcheck.CHECKED_CELLS), from build/gds; fails if any fails.
layoutcheck: venv
	$(RUN) -m culwakeref.layoutcheck --all build/gds

# The kit's LU.b on each part of N+Activ, every cell from build/gds; fails if any part lies beyond 20 um of a tie.
latchup: venv
	$(RUN) -m culwakeref.latchup $(foreach c,$(CELLS),build/gds/$(c).gds)

signoff:
	signoff run signoff/bandgap.toml

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# predict exits 1 when a prediction is past its tolerance: printed on every run as a listed miss (docs/sizing.md);
# any other failure (exit 2: a run that could not be made) fails the test.
# The sizing's tests read the tables, and the benches' block checks read build/views: data and views first.
test: venv
	$(MAKE) data
	$(MAKE) views
	$(RUN) -m pytest -q
	$(RUN) -m culwakeref.cli predict || [ $$? -eq 1 ]
	$(MAKE) signoff

clean:
	rm -rf build/gds build/views build/devices build/signoff build/gmid build/hbt build/leakage build/sizing build/predict build/mc build/psrr_paths
