# LABHAR build and test
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/labhar.toml
LMATCH_VRECT := 0.78
LMATCH_LOAD_UA := 90
RECT_CONFIG := signoff/labhar_rect.toml
CROSSINGS := crossings/labhar_crossings.toml
CROSSING_CORNERS := ss_cold_lowres,ff_hot_highres,ff_hot_lowstore,ss_cold_fullstore
CROSSING_BENCHES := frontend osc pump pump_load startup loop droop por

.PHONY: all build gmid layout layout-png chain lmatch rect-thevenin limiter model model-charge model-levels crossings release test pytest signoff datasheet characteristics clean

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

# sized on the extracted rectifier at the loaded chain's operating point (store bench, tt)
lmatch: layout
	$(SIGNOFF) extract $(RECT_CONFIG) labhar_rect
	$(PYTHON) scripts/lmatch.py --vrect $(LMATCH_VRECT) --load-ua $(LMATCH_LOAD_UA)

rect-thevenin: layout
	$(SIGNOFF) extract $(RECT_CONFIG) labhar_rect
	$(PYTHON) scripts/rect_thevenin.py --jobs 2

limiter:
	$(PYTHON) scripts/limiter_sweep.py

# chain model against the transistors at 2.0 V, typical corner
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model

# model against the transistors with the storage node held at 1.8 and 2.4 V, typical corner,
# outside CI; the figures are recorded in doc/model.rst. Both levels run at once, so each
# bench gets half the usual pool.
MODEL_JOBS ?= 2
model-levels: build
	MODEL_JOBS=$(MODEL_JOBS) $(SIGNOFF) sim $(CONFIG) model --corner tt --at v_hold=1.8,2.4 --out build/model_levels

# charge-up record from 0 V at every corner, traced in each run folder's charge.dat,
# one corner at a time because each run keeps its own pool of ngspice runs
model-charge: build
	$(SIGNOFF) sim $(CONFIG) model_charge --corner tt,ss_cold,ff_hot --out build/model_charge

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run whole and side by side, the rectifier's short one
# into a log that is printed after the chain's. Either one failing fails the target.
signoff: build
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	status=0; \
	$(SIGNOFF) run $(RECT_CONFIG) > build/signoff_rect.log 2>&1 & rect=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$rect || status=1; \
	cat build/signoff_rect.log; \
	exit $$status

# each block's shortest bench at the crossings, outside CI
crossings: build
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 8 --out build/crossings

# reset release while the chain charges a small storage node, three corners side by side, outside CI
RELEASE := release/labhar_release.toml
release: build
	$(SIGNOFF) sim $(RELEASE) release --corner tt,ss_cold,ff_hot -j 3 --out build/release

# slowest VREF rise that the reset accepts, at ff_hot where the detector is lowest and the
# delay shortest, 30 mismatch samples, outside CI
.PHONY: vref-slowest
vref-slowest: build
	$(SIGNOFF) sim $(CONFIG) por_vref --corner ff_hot --at vref_at=1.2,1.5,1.8 --at vref_rise_us=120,160 --samples 30 -j 2 --out build/vref_slowest

# limiter while VREF ramps in over 10 us at three corners, one at a time, and over 100 us at tt,
# outside CI. A 100 ps step read the rectifier's output 20% low, so both keep the 40 ps step.
LIMITER_VREF := limiter/labhar_limiter_vref.toml
.PHONY: limiter-vref
limiter-vref: layout
	$(SIGNOFF) sim $(LIMITER_VREF) limiter_vref --corner tt,ss_cold,ff_hot -j 1 --out build/limiter_vref_10u
	$(SIGNOFF) sim $(LIMITER_VREF) limiter_vref --corner tt --at vref_rise=100u -j 1 --out build/limiter_vref_100u

# trim register: stock ORFS flow into build/trim_flow, and the Icarus bench on RTL and routed netlist
.PHONY: trim-flow logic
trim-flow:
	$(PYTHON) scripts/trim_flow.py --out build/trim_flow

logic:
	$(PYTHON) benches/logic.py

# datasheet plots from signoff sim runs at tt, into doc/img
datasheet: layout-png
	$(PYTHON) scripts/datasheet_plots.py

# characteristics table from the folders of a whole signoff run of both configurations,
# by hand after such a run, e.g. RUN_LABEL="signoff run on a clean clone of revision abc1234"
characteristics:
	@test -n "$(RUN_LABEL)" || { echo "characteristics: RUN_LABEL names the signoff run, e.g. RUN_LABEL=\"signoff run on a clean clone of revision abc1234\""; exit 1; }
	$(PYTHON) scripts/characteristics.py --label "$(RUN_LABEL)"

clean:
	rm -rf build
