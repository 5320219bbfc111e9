# osocvgen flow

PYTHON ?= python3
CORNER ?= tt
VENV := build/venv
PY := $(VENV)/bin/python
LIB := build/lib/osocvgen__tt_025C_1v80.lib

.PHONY: all lib test check reports bench signoff clean

all: lib

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PYTHON) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print('\n'.join(p['dependencies'] + p['optional-dependencies']['test']))" > $(VENV)/requirements.txt
	$(VENV)/bin/pip install --disable-pip-version-check --no-cache-dir -q -r $(VENV)/requirements.txt
	touch $@

# the library is made again when a source or the configuration changes (rm -r build/lib forces it)
SOURCES := $(shell find osocvgen config tcl -type f -not -name '*.pyc')

lib: $(LIB)

$(LIB): $(VENV)/ready $(SOURCES)
	$(PY) -m osocvgen --corner $(CORNER)

test: $(VENV)/ready
	$(PY) -m pytest -v -s

check: $(LIB)
	$(PY) -m osocvgen.qa.pincap --corner $(CORNER)
	$(PY) -m osocvgen.qa.three_state_cap --corner $(CORNER)
	$(PY) -m osocvgen.qa.disable --corner $(CORNER)

reports: $(VENV)/ready
	$(PY) -m osocvgen.qa.refinement --corner $(CORNER)
	$(PY) -m osocvgen.qa.kit_correlation --corner $(CORNER)

bench: $(VENV)/ready
	$(PY) bench/characterise.py

signoff: lib
	signoff run signoff/osocvgen.toml

clean:
	rm -rf build/cells build/lib build/verilog build/logic build/nominal build/kit build/extracted build/runs build/qa
