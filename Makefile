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

# limiter runs too long for CI, outside it: the rectifier alone with VREF ramped in over 100 us
# and stepped in late, and the hand-over with the ring and pump charging a node at 1.2 V with
# VREF stepped and ramped over 10 and 100 us, three corners each. Each run is one of the rows'
# own points in the configuration.
LIMITER_VREF := limiter/labhar_limiter_vref.toml
LIMITER_JOBS ?= 6
.PHONY: limiter-vref limiter-novref ceiling ceiling-ratio
limiter-vref: layout
	$(SIGNOFF) sim $(LIMITER_VREF) limiter_vref_long --corner tt,ss_cold,ff_hot -j $(LIMITER_JOBS) --out build/limiter_vref_long
	$(SIGNOFF) sim $(LIMITER_VREF) handover --corner tt,ss_cold,ff_hot -j $(LIMITER_JOBS) --out build/handover

# the charge-up with VREF absent, outside CI: the first power-up from 0 V and the net current
# into a node held at 1.2 V with no MCU load, three corners
limiter-novref: build
	$(SIGNOFF) sim $(LIMITER_VREF) osc --corner tt,ss_cold,ff_hot --at vref_v=0 -j $(LIMITER_JOBS) --out build/osc_novref
	$(SIGNOFF) sim $(LIMITER_VREF) store --corner tt,ss_cold,ff_hot --at v_hold=1.2 --at vref_v=0 --at load_ua=0 -j $(LIMITER_JOBS) --out build/store_novref

# storage ceiling on the real front end with VREF absent and present, three corners, outside CI
ceiling: layout
	$(SIGNOFF) sim $(LIMITER_VREF) ceiling --corner tt,ss_cold,ff_hot -j $(LIMITER_JOBS) --out build/ceiling

# the same ceiling at tt with VREF present on a copy whose enable ratio resistor is drawn 1 um long,
# which must move the ceiling up
CEILING_COPY := build/ceiling_ratio/project
ceiling-ratio:
	rm -rf $(CEILING_COPY) && mkdir -p $(CEILING_COPY)
	git ls-files -z | xargs -0 -I{} cp --parents {} $(CEILING_COPY)
	cd $(CEILING_COPY) && patch -p1 < tests/faults/enable_ratio_short_resistor.patch && $(MAKE) layout
	cd $(CEILING_COPY) && $(SIGNOFF) sim $(LIMITER_VREF) ceiling --corner tt --at vref_v=0.6 --at v_start=2.8 --at t_stop=50u -j 1 --out ../run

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
