VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
UTDRIP = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m utdrip.cli
JOBS ?= $(shell nproc)
# A fault copy reruns the states of one cell and corner, and proves one corner.
CORNERS ?=
CELLS ?=
ONLY = $(foreach corner,$(CORNERS),--corner $(corner)) $(foreach cell,$(CELLS),--cell $(cell))
# The studies run on the sample of the configuration unless EVERY_CELL=1, as in `make all`.
EVERY_CELL ?=
EVERY = $(if $(filter 1,$(EVERY_CELL)),--every-cell)
# The hdll twins run the same stages with a configuration, build and reports of their own.
HDLL = UTDRIP_CONFIG=utdrip-hdll.toml UTDRIP_BUILD=build/hdll UTDRIP_REPORTS=reports/hdll
HDLL_STAGES = netlists models monitor states capacitance study temperature compare lib libcheck mapcheck proof gates

.PHONY: all hdll venv netlists models monitor states loadcheck lowsupply plain capacitance study temperature compare lib libcheck mapcheck proof gates signoff test clean

STAGES = netlists models monitor states loadcheck lowsupply plain capacitance study temperature compare lib libcheck mapcheck proof gates hdll signoff

all:
	$(MAKE) $(STAGES) EVERY_CELL=1

hdll: venv
	$(HDLL) $(MAKE) $(HDLL_STAGES)

hdll-%: venv
	$(HDLL) $(MAKE) $*

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

netlists: venv
	$(UTDRIP) netlists

models: venv
	$(UTDRIP) models

monitor: venv
	$(UTDRIP) monitor -j $(JOBS)

states: venv
	$(UTDRIP) states -j $(JOBS) $(ONLY)

loadcheck: venv
	$(UTDRIP) models --check ss_n40C_1v60 -j $(JOBS) $(EVERY)

lowsupply: venv
	$(UTDRIP) lowsupply -j $(JOBS) $(EVERY)

plain: venv
	$(UTDRIP) states --plain -j $(JOBS) $(EVERY)

capacitance: venv
	$(UTDRIP) capacitance -j $(JOBS)

study: venv
	$(UTDRIP) study -j $(JOBS) $(EVERY)

temperature: venv
	$(UTDRIP) temperature -j $(JOBS) $(EVERY)

compare: venv
	$(UTDRIP) compare -j $(JOBS)

lib: venv
	$(UTDRIP) lib

libcheck: venv
	$(UTDRIP) libcheck

mapcheck: venv
	$(UTDRIP) mapcheck

proof: venv
	$(UTDRIP) proof -j $(JOBS) $(foreach corner,$(CORNERS),--corner $(corner))

gates: venv
	$(UTDRIP) gates

signoff:
	signoff run signoff/lpflow.toml -j $(JOBS)
	signoff run signoff/lpflow-section.toml -j $(JOBS)
	signoff run signoff/lpflow-hot.toml -j $(JOBS)
	signoff run signoff/lpflow-hdll.toml -j $(JOBS)

test: venv
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m pytest -q -n $(JOBS)

clean:
	rm -rf build
