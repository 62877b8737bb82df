# LABHAR build and test
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/labhar.toml

.PHONY: all build gmid chain lmatch rect-thevenin limiter test pytest signoff clean

all: build chain

build: gmid

gmid: build/gmid/sg13_lv_nmos_tt.csv

build/gmid/sg13_lv_nmos_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

chain: build
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

lmatch:
	$(PYTHON) scripts/lmatch.py

rect-thevenin:
	$(PYTHON) scripts/rect_thevenin.py

limiter:
	$(PYTHON) scripts/limiter_sweep.py

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
