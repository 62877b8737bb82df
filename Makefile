# LABHAR build and test
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/labhar.toml

.PHONY: all build gmid layout layout-png chain lmatch limiter test pytest signoff clean

all: build chain

build: gmid layout

gmid: build/gmid/sg13_lv_nmos_tt.csv

build/gmid/sg13_lv_nmos_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

layout: build/gds/labhar_rect.gds

build/gds/labhar_rect.gds: layout/labhar_rect.py layout/pcells.py
	$(PYTHON) layout/labhar_rect.py

layout-png: layout
	$(PYTHON) layout/plot_rect.py

chain: build
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

lmatch:
	$(PYTHON) scripts/lmatch.py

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
