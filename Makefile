# osocvgen flow

PYTHON ?= python3
CORNER ?= tt
VENV := build/venv
PY := $(VENV)/bin/python
LIB := build/lib/osocvgen__tt_025C_1v80.lib
MONTECARLO := build/montecarlo/$(CORNER)/ci.done

.PHONY: all lib montecarlo release test check map views paths reports bench signoff clean

all: lib montecarlo

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PYTHON) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print('\n'.join(p['dependencies'] + p['optional-dependencies']['test']))" > $(VENV)/requirements.txt
	$(VENV)/bin/pip install --disable-pip-version-check --no-cache-dir -q -r $(VENV)/requirements.txt
	touch $@

# the library is made again when a source, the configuration or a released cell changes (rm -r build/lib
# forces it); SAMPLE=--sample characterises the CI sample and takes every other cell from lib/
SOURCES := $(shell find osocvgen config tcl -type f -not -name '*.pyc') $(wildcard lib/$(CORNER)/*.lib)
SAMPLE ?=

lib: $(LIB)

$(LIB): $(VENV)/ready $(SOURCES)
	$(PY) -m osocvgen --corner $(CORNER) $(SAMPLE)

# Monte Carlo on the CI sample (main chains, sigma run and replay), then the side files and plots
montecarlo: $(MONTECARLO)

$(MONTECARLO): $(LIB)
	rm -f $@
	$(PY) -m osocvgen.montecarlo --corner $(CORNER)
	$(PY) -m osocvgen.ocv --corner $(CORNER)
	$(PY) -m osocvgen.qa.plots --corner $(CORNER)
	touch $@

# every cell and every arc, with the same checks, then the committed Liberty files, side files and records
# in lib/ (RELEASE_CELLS names the cells of a Monte Carlo release that stops short; the others must be
# listed as not run); cells that signoff/pending lists as left out of the library are skipped
RELEASE_CELLS ?=
release: $(VENV)/ready
	$(PY) -m osocvgen --corner $(CORNER)
	$(PY) -m osocvgen.qa.nominal_record write --corner $(CORNER)
	rm -f $(MONTECARLO)
	$(PY) -m osocvgen.montecarlo --corner $(CORNER) --all $(RELEASE_CELLS)
	$(PY) -m osocvgen.ocv --corner $(CORNER)
	$(PY) -m osocvgen.qa.plots --corner $(CORNER)
	$(PY) -m osocvgen.qa.derate_invariants --corner $(CORNER)
	$(PY) -m osocvgen.qa.derate_tables --corner $(CORNER)
	$(PY) -m osocvgen.qa.depth_one --corner $(CORNER)
	$(PY) -m osocvgen.qa.sigma_check --corner $(CORNER)
	$(PY) -m osocvgen.qa.derate_replay --corner $(CORNER)
	$(PY) -m osocvgen.qa.release_record write --corner $(CORNER)

# the Monte Carlo tests read the library, the logic and the nominal results that make lib writes
test: $(LIB)
	$(PY) -m pytest -v -s

check: $(LIB) $(MONTECARLO)
	$(PY) -m osocvgen.qa.pincap --corner $(CORNER)
	$(PY) -m osocvgen.qa.three_state_cap --corner $(CORNER)
	$(PY) -m osocvgen.qa.disable --corner $(CORNER)
	$(PY) -m osocvgen.qa.unseen_points --corner $(CORNER)
	$(PY) -m osocvgen.qa.derate_invariants --corner $(CORNER)
	$(PY) -m osocvgen.qa.derate_tables --corner $(CORNER)
	$(PY) -m osocvgen.qa.depth_one --corner $(CORNER)
	$(PY) -m osocvgen.qa.sigma_check --corner $(CORNER)
	$(PY) -m osocvgen.qa.derate_replay --corner $(CORNER)
	$(PY) -m osocvgen.qa.release_record check --corner $(CORNER)
	$(PY) -m osocvgen.qa.nominal_record check --corner $(CORNER)

# Yosys netlists of designs/*.v on the corner's library, their SDF from OpenSTA and the SDF read-back
map: $(LIB)
	$(PY) -m osocvgen.map --corner $(CORNER)

# every SDF value of the mapped designs and every specify delay against the Liberty lookup
views: map
	$(PY) -m osocvgen.qa.views_agree --corner $(CORNER)

# three-stage chains timed by OpenSTA against one ngspice run each, within 10 % per chain and edge, then the
# timed paths through the mapped designs (make map writes them); both checks run, and either one's miss fails
paths: $(LIB)
	status=0; \
	$(PY) -m osocvgen.qa.paths --corner $(CORNER) || status=1; \
	$(PY) -m osocvgen.qa.design_paths --corner $(CORNER) || status=1; \
	exit $$status

reports: $(VENV)/ready
	$(PY) -m osocvgen.qa.refinement --corner $(CORNER)
	$(PY) -m osocvgen.qa.kit_hypothesis --corner $(CORNER)
	$(PY) -m osocvgen.qa.kit_correlation --corner $(CORNER)
	$(PY) -m osocvgen.qa.montecarlo_report --corner $(CORNER)

bench: $(VENV)/ready
	$(PY) bench/characterise.py

signoff: lib montecarlo
	signoff run signoff/osocvgen.toml

clean:
	rm -rf build/cells build/lib build/verilog build/logic build/nominal build/kit build/extracted build/runs build/qa \
		build/montecarlo build/aocv build/pocv build/plots build/map build/sdf
