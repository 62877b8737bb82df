# LABHAR

LABHAR is a hard macro on IHP SG13G2 that powers the always-on domain of a
battery-less microcontroller from a 915 MHz field. A four-stage pseudo-Schottky
Dickson rectifier turns the RF input into VRECT (about 1 V), a ring-oscillator
charge pump lifts that onto an off-chip 10 nF storage node (VSTORE, 1.6 to
3.3 V), and a trimmed LDO regulates the 1.2 V rail (VRAIL) for the MCU core. A
reset comparator holds the MCU in reset until the storage node has charge
enough to run it, and a 4-bit trim register on the rail holds the LDO's tap.
The [datasheet](doc/datasheet.rst) gives the pins, the characteristics and the
integration notes.

```
 RF -->[L-match]--> RFIN --> labhar_rect --> VRECT --+--> labhar_osc --> CLK/CLKB --+
       (bench)              (limiter on VREF)       |       ^ enable (VRECT, VSTORE) |
                                                    +-------+------> labhar_pump <---+
                                                                          |
 VREF (0.6 V, 10 kohm) --+---------------------------------------------> VSTORE (10 nF)
                         +--> labhar_ldo <-- labhar_bias <----------------+
                         |      | TRIM[3:0] <-- labhar_trim (rtl/)       |
                         |      v                                        |
                         |    VRAIL (300 pF, MCU load)                   |
                         +--> labhar_por --> NRST <---------------------+
```

Every analog block is one hand-written SPICE subcircuit in `ip/`, and
`ip/labhar_core.spice` wires them. The rectifier is drawn by
`layout/labhar_rect.py` ([Rectifier layout](doc/layout.rst)) and every bench
that holds it simulates its extracted netlist. The other blocks are
schematics. The benches in `benches/` are plain ngspice decks, except the
command benches: trim runs the Python trim routine in `labhar/trim.py`
between two simulations, model and model_charge fit and run the real-number
model in `model/` ([Chain model](doc/model.rst)), and logic and flow take the
trim register in `rtl/` through Icarus and the kit's OpenROAD flow
([Trim register](doc/trim.rst)).

## Results

The figures below come from the whole `.ci/run` on a clean clone of revision
38a272a (8 cores, `signoff run` on both configurations). The datasheet's
[characteristics table](doc/datasheet.rst) gives every row at every corner
from the same run. The worst corner is given, with the typical figure beside
it, and mismatch rows ran 30 fixed-seed samples at tt. Source names what was
simulated: "extracted" is the drawn rectifier alone, "sch + rect" the other
blocks' schematics with the rectifier's extracted netlist, "sch" schematics
only, "sch + fit" schematics fed from a Thevenin fit of the extracted
rectifier, "model" the real-number model, and "logic" the trim register's RTL,
routed netlist and flow.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| rect_clamp (rectifier alone) | at most 1.1 V | 1.055 V | 1.060 V (ss_cold) | extracted |
| harvest_typ, harvest (storage rise, last 2 us) | at least 0 mV | 1.87 mV | 1.61 mV (ss_cold) | sch + rect |
| rail_typ, rail_hold (rail error) | at most 3 % | 0.17 % | 0.17 % (tt) | sch + rect |
| ripple | at most 15 mV | 1.45 mV | 1.45 mV (tt) | sch + rect |
| rail_trim | at most 3 % | 0.017 % | 0.023 % (ss_cold) | sch |
| rail_trim_mc | at most 3 % | | 0.28 % (tt, 30 samples) | sch |
| droop | at most 150 mV | 67.1 mV | 67.1 mV (tt) | sch |
| pm_light | at least 45 deg | 66.5 deg | 54.7 deg (ff_hot) | sch |
| pm_heavy | at least 45 deg | 86.1 deg | 82.3 deg (ff_hot) | sch |
| reset_rise | 1.92 to 2.08 V | 2.011 V | 2.019 V (ss_cold) | sch |
| reset_fall | 1.62 to 1.78 V | 1.689 V | 1.685 V (ss_cold) | sch |
| reset_rise_mc | 1.92 to 2.08 V | | 1.975 to 2.022 V (tt) | sch |
| reset_fall_mc | 1.62 to 1.78 V | | 1.659 to 1.700 V (tt) | sch |
| reset_hold | at most 0.3 V | 0.26 mV | 0.34 mV (ss_cold) | sch |
| idle_power | at most 20 uW | 7.55 uW | tt only | sch + rect |
| clamp | at most 1.1 V | 1.054 V | 1.060 V (ss_cold) | sch + rect |
| diode_stress | at most 1.32 V | 0.876 V | 0.959 V (ss_cold) | sch + rect |
| storage_max (vrect 1.1 V) | at most 3.3 V | 3.270 V | 3.289 V (ss_cold) | sch |
| ldo_startup | at most 3 % | 0.017 % | 0.019 % (ss_cold) | sch |
| osc_startup | at least 5 cycles | 53 | 20 (ss_cold) | sch |
| model_agree | at most 20 % | 11.3 % | 40.8 % (ff_hot), pending | model against sch + rect |
| logic_bench (failures) | 0 | 0 | no corners | logic |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.461, 0.193 ns | no corners | logic |
| flow_violations | 0 | 0 | no corners | logic |
| regulate_m6dbm (stretch) | at most 3 % | 0.09 % | 0.15 % (ss_cold) | sch + rect |
| regulate_m6dbm_storage (stretch) | at least 0 mV | -0.69 mV | -1.20 mV (ss_cold), missed | sch + rect |
| pump_iout (project) | at least 13.5 uA | 146 uA | 20.5 uA (ss_cold) | sch |
| charge_from_zero (project) | at least 2.08 V | 2.100 V | 2.100 V | sch + fit |
| charge_release (project, 470 pF) | at most 100 us | 63.8 us | 75.2 us (ss_cold) | sch + fit |
| startup_rail_peak (project) | at most 1.32 V | 1.281 V | 1.281 V (tt) | sch |
| startup_rail_peak_cold_full (project) | at most 1.32 V | | 1.302 V (ss_cold, 3.3 V) | sch |
| reset_rise_late_vref (project) | 1.92 to 2.08 V | 2.011 V | 2.004 to 2.020 V | sch |
| reset_hold_late_vref (project) | at most 0.3 V | 0.25 mV | 0.35 mV | sch |
| ota_pair_vds (project) | at least 0.1 V | 0.216 V | 0.136 V (ss_cold) | sch |
| store_past_reset (project, 2.1 V) | at least 5 uA | 9.35 uA | 6.94 uA (ff_hot) | sch + rect |
| release_dip (project) | at most 150 mV | 115.3 mV | 115.3 mV (tt) | sch |
| model_release (project, 10 nF) | at most 4160 us | 979 us | 1134 us (ss_cold) | model |
| trim_lvs (project) | 0 errors | 0 | no corners | logic |

The planted faults ran in the same CI run. The rectifier's merged diode wells
were caught by LVS, the Miller capacitor sized at the typical corner by
pm_light and the trim register's reset value of 0000 by logic_bench. The
pump's flying capacitors sized at the typical clock were found by the model
bench but gave no figure, so that check failed and the run ended SIGNOFF
FAIL (failure note Model fault gave no figure). The model bench was then
mended, and on a copy with that fault `signoff sim` gave model_release
10000 us at ss_cold, a miss. A whole CI run of the mended revision was not
made here.

Some of these figures need a reading beside them.
- model_agree is the one open row. At ff_hot the transistors run the ring in
  bursts of three clock cycles, and the model's table of steady pump runs
  gives about 17% more output than the pump makes in bursts. The three
  recorded attempts are in [Chain model](doc/model.rst) and its attempt
  record.
- The harvest margin is thin. In the chain the pump pulls VRECT well below the
  clamp, and the storage node gains 7 to 9 uA net at 2.1 V under the MCU's
  10 uA ([Harvest at the reset threshold](doc/attempts/harvest.rst)).
- The stretch rows hold the rail at -6 dBm over the 4 us run, but the storage
  node falls there by 0.7 to 1.2 mV, so the rail would not hold for long.
  Stretch rows gate nothing.
- The charge bench feeds the pump from the extracted rectifier's Thevenin
  fit (`make rect-thevenin`) on a 470 pF node. One start from 0 V with the
  real front end on 100 pF is recorded beside it, and the model records the
  charge-up of the 10 nF node.
- signoff notes that the loop, por, frontend, startup, charge and store
  benches reached an operating point only through ngspice's transient
  fallback. Each of them checks that it landed on the state it expects and
  voids its run otherwise.
- The chain bench took 818 s of CPU at tt on one thread with the extracted
  rectifier (`signoff sim signoff/labhar.toml chain --corner tt`, 13 min 38 s
  of wall time while other runs shared the machine), against the 15 minutes
  estimated in the plan. It sets `minutes = 30`.

`.ci/run` on the clean clone of revision 38a272a, with an empty HOME, took
about 4090 s (68 minutes) of wall time on 8 cores, counted from its log's
first and last writes, because the script stops at the failing target before
it prints its own figure. The datasheet's store sweep, two ngspice runs at
a time, shared the machine for its first 50 minutes. Its signoff run took 218 s for the
rectifier's configuration and 3196 s for the specification rows of the
chain's, then 663 s for the chain's faults.

The open items are in `signoff/pending`, which CI prints before the run.
The block notes are [Rectifier layout](doc/layout.rst),
[Crossings](doc/crossings.rst), [Chain model](doc/model.rst),
[Trim register](doc/trim.rst) and the [design review](doc/design_review.rst).
Each design failure met on the way has a note in `doc/failures/`, and the
attempt records are in `doc/attempts/`.

## Setting up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus,
OpenROAD with its flow scripts in `$FLOW_HOME`, KLayout, Magic and Netgen,
Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk, and `signoff`,
the sign-off command installed on the design machines. `signoff run` judges
every figure against the specification's limits, and only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`.

```
make         # gm/ID tables, the rectifier's GDS, then the chain bench at the typical corner
make test    # pytest, then signoff run on signoff/labhar_rect.toml and signoff/labhar.toml
```

`.ci/run` installs the Python packages and runs `make build` and `make test`.

Other targets:

| Target | Does |
|---|---|
| `make limiter` | sweeps the limiter stacks at the corners |
| `make lmatch` | sizes the L-match again on the extracted rectifier and rewrites `benches/lmatch.inc` |
| `make rect-thevenin` | fits the extracted rectifier's output at -3 dBm and rewrites `benches/rect_thevenin.inc` |
| `make layout-png` | draws the rectifier's layout into `doc/img/` |
| `make crossings` | each block's shortest bench at the four crossings ([Crossings](doc/crossings.rst)) |
| `make model`, `make model-charge` | the model's agreement at tt, and its charge-up at the three corners |
| `make trim-flow`, `make logic` | the trim register through the OpenROAD flow, and its Icarus bench |
| `make datasheet` | the datasheet's plots |
| `make characteristics RUN_LABEL="..."` | the datasheet's table from a whole signoff run |

`signoff sim signoff/labhar.toml BENCH --corner tt` runs one bench at one
corner while designing.

`make datasheet` runs the model_charge, store, droop and loop benches at tt,
each into its own folder under `build/datasheet/`, and draws the datasheet's
plots into `doc/img/` beside the rectifier's layout. It takes about 40 minutes
of wall time, nearly all of it the store sweep on two cores. After a whole
`make signoff`, the command
`make characteristics RUN_LABEL="signoff run on a clean clone of revision abc1234"`
writes `doc/characteristics.rst` from the run folders in `build/signoff/`,
and the file is committed with the plots.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a block, and `labhar_core.spice` |
| `layout/` | The rectifier's layout script and its plot |
| `rtl/` | The trim register |
| `model/` | Real-number models of the chain and the LDO |
| `flow/` | The trim register's OpenROAD flow configuration |
| `benches/` | Testbenches, the generated L-match and rectifier fit |
| `labhar/` | Trim routine, model fitting and report readers |
| `scripts/` | gm/ID tables, limiter sweep, L-match sizing, rectifier fit, trim flow, datasheet plots and table |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `crossings/` | The crossings configuration, outside CI |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, block notes, attempt records and failure notes |
