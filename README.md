# LABHAR

LABHAR is a hard macro on IHP SG13G2 that powers the always-on domain of a
battery-less microcontroller from a 915 MHz field. A four-stage pseudo-Schottky
Dickson rectifier turns the RF input into VRECT (about 1 V), a ring-oscillator
charge pump lifts that onto an off-chip 10 nF storage node (VSTORE, 1.6 to
3.3 V), and a trimmed LDO regulates the 1.2 V rail (VRAIL) for the MCU core. A
reset comparator holds the MCU in reset until the storage node has charge
enough to run it, and a 4-bit trim register on the rail holds the LDO's trim.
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
between two simulations, model and model_charge fit the real-number model
in `model/` to the plain block decks in `benches/model/` and run it
([Chain model](doc/model.rst)), and logic and flow take the
trim register in `rtl/` through Icarus and the kit's OpenROAD flow
([Trim register](doc/trim.rst)).

## Results

The figures below come from the whole `.ci/run` on a clean clone of revision
3831855 (8 cores, empty HOME, `signoff run` on both configurations), which
ended SIGNOFF PASS on both. The datasheet's
[characteristics table](doc/datasheet.rst) gives every row at every corner
from the same run. The worst corner is given, with the typical figure beside
it, and mismatch rows ran 30 fixed-seed samples at tt. Source names what was
simulated: "extracted" is the drawn rectifier alone, "sch + rect" the other
blocks' schematics with the rectifier's extracted netlist, "sch" schematics
only, "model" the real-number model with its parameters from block runs of
sch + rect, and "logic" the trim register's RTL, routed netlist and flow.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| rect_clamp (rectifier alone) | at most 1.1 V | 1.054 V | 1.060 V (ss_cold) | extracted |
| harvest_typ, harvest (storage rise, last 2 us) | at least 0 mV | 1.87 mV | 1.61 mV (ss_cold) | sch + rect |
| rail_typ, rail_hold (rail error) | at most 3 % | 0.17 % | 0.17 % (tt) | sch + rect |
| ripple | at most 15 mV | 1.45 mV | 1.45 mV (tt) | sch + rect |
| rail_trim | at most 3 % | 0.017 % | 0.023 % (ss_cold) | sch |
| rail_trim_mc | at most 3 % | | 0.28 % (tt, 30 samples) | sch |
| droop | at most 150 mV | 67.1 mV | 67.1 mV (tt) | sch |
| pm_light | at least 45 deg | 66.4 deg | 54.7 deg (ff_hot) | sch |
| pm_heavy | at least 45 deg | 86.0 deg | 82.3 deg (ff_hot) | sch |
| reset_rise | 1.92 to 2.08 V | 2.011 V | 2.019 V (ss_cold) | sch |
| reset_fall | 1.62 to 1.78 V | 1.689 V | 1.685 V (ss_cold) | sch |
| reset_rise_mc | 1.92 to 2.08 V | | 1.975 to 2.022 V (tt) | sch |
| reset_fall_mc | 1.62 to 1.78 V | | 1.659 to 1.700 V (tt) | sch |
| reset_hold | at most 0.3 V | 0.26 mV | 0.34 mV (ss_cold) | sch |
| idle_power | at most 20 uW | 7.53 uW | tt only | sch + rect |
| clamp | at most 1.1 V | 1.054 V | 1.060 V (ss_cold) | sch + rect |
| diode_stress | at most 1.32 V | 0.875 V | 0.959 V (ss_cold) | sch + rect |
| storage_max (vrect 1.1 V) | at most 3.3 V | 3.270 V | 3.289 V (ss_cold) | sch |
| ldo_startup | at most 3 % | 0.017 % | 0.019 % (ss_cold) | sch |
| osc_startup (real front end, from 0 V) | at least 5 cycles | 29 | 16 (ss_cold) | sch + rect |
| model_agree | at most 20 % | 13.6 % | 13.6 % (tt); 0.9 % ss_cold, 1.1 % ff_hot | model against sch + rect |
| logic_bench (failures) | 0 | 0 | no corners | logic |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.461, 0.193 ns | no corners | logic |
| flow_violations | 0 | 0 | no corners | logic |
| regulate_m6dbm (stretch) | at most 3 % | 0.09 % | 0.15 % (ss_cold) | sch + rect |
| regulate_m6dbm_storage (stretch) | at least 0 mV | -0.69 mV | -1.20 mV (ss_cold), missed | sch + rect |
| store_past_reset (project, 2.1 V) | at least 5 uA | 9.35 uA | 6.83 uA (ff_hot) | sch + rect |
| pump_iout (project, 1.8 V, real front end) | at least 13.5 uA | 21.6 uA | 19.5 uA (ss_cold) | sch + rect |
| model_release (project, 10 nF) | at most 4160 us | 971 us | 1123 us (ss_cold) | model |
| charge_from_zero (project, VSTORE less VRECT) | at least 0 V | 0.159 V | 0.142 V (ss_cold) | sch + rect |
| charge_hold_follow (project, replaces charge_reset_hold) | at most 0.1 V | 4.5 mV | 9.3 mV (ss_cold) | sch + rect, `signoff sim` of this revision's osc bench at the three corners |
| startup_rail_peak (project) | at most 1.32 V | 1.281 V | 1.281 V (tt) | sch |
| startup_rail_peak_cold_full (project) | at most 1.32 V | | 1.302 V (ss_cold, 3.3 V) | sch |
| reset_rise_late_vref (project) | 1.92 to 2.08 V | 2.011 V | 2.004 to 2.020 V | sch |
| reset_hold_late_vref (project) | at most 0.3 V | 0.25 mV | 0.35 mV | sch |
| ota_pair_vds (project) | at least 0.1 V | 0.216 V | 0.136 V (ss_cold) | sch |
| release_dip (project) | at most 150 mV | 115.3 mV | 115.3 mV (tt) | sch |
| trim_lvs (project) | 0 errors | 0 | no corners | logic |

The planted faults ran in the same CI run, and each was caught. The
rectifier's merged diode wells were caught by LVS, the Miller capacitor
sized at the typical corner by pm_light, the pump's flying capacitors sized
at the typical clock by model_release, and the trim register's reset value
of 0000 by logic_bench.

Some of these figures need a reading beside them.
- The model's pump is now a table over VRECT and VSTORE, and model_agree is
  met at every corner ([Chain model](doc/model.rst), attempt 4 of its
  record). `make model-levels` recorded 2.6% at 1.8 V and 5.9% at 2.4 V at
  tt.
- The store bench and the model's transistor reference average over whole
  burst periods of the ring's enable and print the bursts and the duty. At
  ss_cold the store bench used to land with the rail at 1.073 V and still
  gave a figure. It now starts from a 500 us transient operating point with
  the rail regulated and voids a run whose rail is over 1% from 1.2 V
  (failure note Store testbench at ss_cold with the rail out of regulation).
  Held at 1.8 and 2.4 V it regulates at tt and ff_hot (9.58 and 7.94 uA,
  8.34 and 2.13 uA) and at 1.8 V at ss_cold (8.22 uA). At ss_cold and 2.4 V
  its transient operating point stops on a time step too small, so that
  level has no figure (`signoff sim signoff/labhar.toml store --corner
  tt,ss_cold,ff_hot --at v_hold=1.8,2.4 --out build/store_levels`).
- The osc, pump_load and first power-up runs are on the real front end (RF
  source, L-match and extracted rectifier) ([Front end testbenches](doc/frontend.rst)).
  charge_from_zero and charge_reset_hold replace the charge bench's rows
  charge_from_zero (node past 2.08 V) and charge_release (release within
  100 us on 470 pF), which ran from a Thevenin source. The 10 nF charge-up to
  the release is the model's row model_release.
- The harvest margin is thin. In the chain the pump pulls VRECT well below the
  clamp, and the storage node gains 6.8 to 9.3 uA net at 2.1 V under the MCU's
  10 uA ([Harvest at the reset threshold](doc/attempts/harvest.rst)).
- The stretch rows hold the rail at -6 dBm over the 4 us run, but the storage
  node falls there by 0.7 to 1.2 mV, so the rail would not hold for long.
  Stretch rows gate nothing.
- signoff notes that the loop, por, frontend, startup, store, osc and
  pump_load benches reached an operating point only through ngspice's
  transient operating point. The loop, por, frontend, startup and store
  benches check that they landed on the state they expect and void the run
  otherwise, and osc voids a run that does not start from an empty core.
  pump_load does not check its starting state yet.

## This revision: a reset row that can fail

Every whole-core run simulates 279 MOS, of which 96 are the extracted
rectifier's diode fingers and 68 the LDO's trim tree and its inverters. Both
were redrawn and both are back as they were, so the device count and the
CI time are unchanged.

- The rectifier's diodes drawn as 4 fingers of 15 um took 38 to 48% off the
  chain and store runs, but moved the model's agreement at tt from 13.6% to
  20.15%, past its limit (record Rectifier diodes in fewer fingers).
- A trim that shorts binary groups of the LDO's top divider leg with 4 PMOS
  switches kept every LDO row met at the corners and crossings, but the
  chain bench at ff_hot then failed its operating point (record LDO trim
  with fewer devices).
- charge_reset_hold could not fail, because the rail that feeds NRST is near
  0.1 V in the osc run. charge_hold_follow replaces it and holds the reset
  comparator's hold node within 0.1 V of the storage node over the run's last
  0.25 us. On a copy with the comparator's second stage forced to release
  (XMN2's gate on VSTORE), the osc bench at tt gave 0.782 V, a miss, while
  the old row read 0.05 mV on the same run, a pass (that run had the
  4-finger rectifier).
- `make release` runs the reset release on the real chain outside CI
  ([design review](doc/design_review.rst), R22): the whole core on the RF
  source, the L-match and the extracted rectifier, from 1.97 V on 220 pF,
  with the MCU load stepping from 2 to 10 uA at release, for 3 us. Its one
  recorded run (`build/release`) had the 4-finger rectifier and the trim
  divider, and is not repeated on this revision's 12-finger rectifier.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| release level (1.92 to 2.08 V) | 2.052 V | 2.074 V | 2.034 V |
| tap at VREF (trip without the comparator's delay) | 2.006 V | 2.008 V | 2.002 V |
| comparator delay, its share of the level | 0.97 us, 46 mV | 1.72 us, 66 mV | 0.65 us, 32 mV |
| highest NRST before release (at most 0.3 V) | 1.3 uV | 22.4 mV | 1.7 uV |
| rail at release | 1.218 V | 1.237 V | 1.209 V |
| node rise after release, window | 34.2 mV, 1.33 us | 9.0 mV, 0.39 us | 37.9 mV, 1.72 us |
| net current after release (C dV/dt) | 5.67 uA | 5.06 uA | 4.85 uA |

  The chain lifts 220 pF at 38 to 49 mV/us, about ten times the por
  bench's ramp, so the slow comparator releases 30 to 66 mV above its
  static trip, and ss_cold keeps only 6.5 mV of margin to 2.08 V. At the
  product's few mV/us on 10 nF that share is smaller, which the por rows
  show. While the node ramps this fast the LDO's slow loop lets the rail
  rise with it, to 3.1% over 1.2 V at ss_cold at the release, which also
  takes current from the node. No run at the product's ramp shows the rail
  there yet.

Figures of the trim divider that was tried, at tt / ss_cold / ff_hot, against
the tree. "Tree" is the CI run of revision 3831855 for the whole-core
benches, and `signoff sim` of the tree in a scratch copy for the LDO
benches. "Divider" comes from `signoff sim` with 3 to 8 runs side by side
on 8 cores. The committed LDO is the tree, so only the osc rows below
(hold_gap_v, the new row) are this revision's own, and they ran with the
divider.

| Bench, figure | Tree | Divider | CPU a run, tree and divider |
|---|---|---|---|
| trim, rail_trim_mc (worst of 30) | 0.278 / 0.253 / 0.235 % | 0.263 / 0.251 / 0.276 % | 616 s, 207 s (three corners with samples) |
| loop, pm_light | 66.45 / 74.48 / 54.70 deg | 66.43 / 74.47 / 54.67 deg | 61 s, 18 s (seven corners, decks alone) |
| startup, startup_rail_peak_cold_full | 1.3022 V | 1.3021 V | |
| droop, release_dip | 115.3 / 81.0 / 112.5 mV | 115.5 / 80.6 / 112.9 mV | 17 s, 8 s (seven corners, decks alone) |
| store, i_store_ua | 9.346 / 7.399 / 6.827 uA | 9.344 / 7.398 / 6.828 uA | 774 s, 463 s (tt) |
| model, model_agree | 13.63 % (tt) | 13.39 % (tt) | 690 s, 657 s (tt, pool of 4) |
| osc, cycles | 29 / 16 / 58 | 29 / 16 / 58 | 549 to 652 s, 437 s on average |
| osc, boost_v | 0.159 / 0.142 / 0.185 V | 0.159 / 0.155 / 0.185 V | |
| osc, hold_gap_v (new) | | 4.5 / 10.9 / 2.6 mV | |
| idle, p_uw | 7.535 uW | 7.537 uW | |
| frontend, clamp and diode_stress | 1.0542 V, 0.8753 V (tt) | 1.0542 V, 0.8753 V (tt) | |

With the divider the chain at ss_cold gave 1.605 mV of storage rise, as
the tree, and the chain at ff_hot stopped in its operating point.

The whole `.ci/run` of this revision was not run on a clean clone before it
was submitted, so its wall and CPU time on 8 cores and emulated on 2 cores
are not measured, and the time bars stay open. The figures in the Results
table other than those named above come from the run of 3831855.

## Simulation time

`.ci/run` on the clean clone of revision 3831855, with an empty HOME and
CI=true, took 2788 s (46.5 minutes) of wall time on 8 cores, and
`time bash .ci/run` gave 319.5 minutes of user CPU time. This misses the aim
of 30 minutes and 180 CPU-minutes. On a machine with 2 cores the same work
would take about two hours, close to CI's cut-off of 120 minutes.

CPU time of each run in that CI run, in seconds, sampled every 5 s from the
ngspice and Icarus processes of each run folder (runs under 5 s are given by
their wall time). Eight runs and the model bench's block runs shared the 8
cores, and the same runs took 20 to 40% less CPU time with fewer runs beside
them (for example store at 500 to 605 s in `build/store5`, and chain at 818 s
in the second landing's record).

| Bench | tt | ss_cold | ff_hot | Note |
|---|---|---|---|---|
| chain_m6 | 1211 | 1151 | 1108 | 4 us of the whole core, reltol 1e-4 |
| chain | 1049 | 966 | 1074 | 4 us of the whole core, reltol 1e-4 |
| store | 774 | 782 | 886 | 2.5 us of the whole core, reltol 1e-4 |
| model | 690 | 711 | 927 | block runs side by side, then 2 us of the whole core |
| osc | 549 | 559 | 652 | 2.25 us of the whole core from 0 V |
| pump_load | 363 | 299 | 372 | 1.8 us of rectifier, ring and pump |
| model_charge | 285 | 318 | 273 | block runs side by side and the model |
| frontend | 190 | 187 | 184 | reltol 1e-3 |
| rect (labhar_rect) | 140 | 146 | 145 | reltol 1e-3 |
| idle | 234 | | | tt only, reltol 1e-3 |
| flow, logic | 161, 58 | | | no corners |
| por, trim | 6, 7 | 7, 8 | 6, 1 | and 30 mismatch samples each at tt, 197 s and 158 s in all |
| pump, por_vref, loop, startup, droop | under 35 | | | |
| faults | | | | model_charge at three corners (about 730 s), loop and logic |

The whole run is 319.5 CPU-minutes against 327 on the second landing,
although the osc and pump_load benches now simulate the real front end
(about 45 CPU-minutes together). The changes below were each compared before
and after on the same bench at the three corners.

| Change | Figures before, after (tt / ss_cold / ff_hot) | CPU a run, before and after |
|---|---|---|
| rect at reltol 1e-3 | rect_clamp 1.05455 / 1.06003 / 1.04744 V, 1.0545 / 1.0600 / 1.0474 V; vdiode_max 0.8400 / 0.9072 / 0.7635 V, 0.8402 / 0.9075 / 0.7633 V | 231 s, 125 s (tt, the deck run by hand) |
| frontend at reltol 1e-3 | clamp 1.05427 / 1.05988 / 1.04674 V, 1.05421 / 1.05982 / 1.04667 V; diode_stress 0.8760 / 0.9590 / 0.7704 V, 0.8753 / 0.9587 / 0.7699 V | 358 to 392 s, 169 to 180 s |
| idle at reltol 1e-3 | p_uw 7.554, 7.535 uW (tt) | 617 s, 195 s |
| store: whole-burst window | i_store 9.349 / 7.527 / 6.938 uA, 9.348 / 7.464 / 6.832 uA (3.5 us runs) | unchanged |
| store: 1.5 us settle from a settled rail, 2.5 us run | i_store 9.348 / 7.464 / 6.832 uA, 9.346 / 7.399 / 6.827 uA (ss_cold now with the rail at 1.1998 V instead of 1.073 V) | 863 to 967 s, 500 to 605 s |
| model reference 2 us instead of 3.5 us, whole-burst window | 8.9318 / 7.6753 / 8.0596 uA, 8.9327 / 7.7430 / 8.0576 uA | see Chain model |
| pump split into pump (open output) and pump_load | vstore_max 3.2697 / 3.2888 / 3.2375 V and iout 21.64 uA (tt) unchanged | two RF runs a corner, now one; the open output 7 s |
| both configurations side by side, project rows longest first | no figure | labhar_rect's 3.5 minutes off the wall time |

Tried and dropped, because the figures moved:

| Change | Figures before, after (tt / ss_cold / ff_hot) |
|---|---|
| chain at reltol 1e-3 | store_rise 1.866 / 1.605 / 1.613 mV, 1.670 / 1.394 / 1.657 mV |
| chain with trapezoidal integration | store_rise 1.866 / 1.605 / 1.613 mV, 1.937 / 1.665 / 1.673 mV |
| chain_m6 at reltol 1e-3 | store_rise -0.687 / -1.202 / -0.924 mV, -0.853 / -1.369 / -1.021 mV |
| store at reltol 1e-3 | i_store 9.348 / 7.464 / 6.832 uA, 8.341 / 6.111 / 5.884 uA |
| osc and pump_load at reltol 1e-3 | in [Front end testbenches](doc/frontend.rst), up to 10% on boost_v and 6% on iout |
| model reference at reltol 1e-3 | 8.060, 7.136 uA at ff_hot |

The before figures come from `signoff run` of both configurations on
revision 15627b0 (`--out build/base/labhar` and `build/base/rect`), and the
after figures of the option changes from `signoff sim` in a scratch copy with
the options changed (`--out build/rel3`, `build/rel3_rect`,
`build/rel3_idle` and `build/trap`). The store figures are from
`build/store4` (whole-burst window, 3.5 us) and `build/store5` (the bench as
it is now). The whole-core benches spend most of their time in
device evaluation of the extracted rectifier, whose 8 diodes are simulated
finger by finger as 96 devices, and the chain's storage rise of under 2 mV on
1.8 V is the figure that moves first with a looser tolerance. A scratch run of
the chain's first 0.4 us at tt took 124 s of analysis time with the extracted
rectifier and 72 s with the rectifier's schematic in its place, so the
extracted rectifier carries about 40% of every whole-core run. Fewer, wider
diode fingers in its layout are the largest saving left, and they are a
change to the drawn design, not to a testbench.

signoff starts the bench runs in the order of the rows, the specification's
before the project's, with as many at once as there are cores (read from the
run folders' times in `build/base/labhar`). The specification's rows start
chain first and chain_m6 last, so the stretch rows' three 20-minute runs start
about 18 minutes into the run and end it. The project's own rows now list
their longest benches first.

The open items are in `signoff/pending`, which CI prints before the run: the
ring and the pump, which are not drawn yet. The block notes are
[Rectifier layout](doc/layout.rst), [Crossings](doc/crossings.rst),
[Chain model](doc/model.rst), [Front end testbenches](doc/frontend.rst),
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
| `make rect-thevenin` | fits the extracted rectifier's output at -3 dBm and rewrites `benches/rect_thevenin.inc`, which no signoff bench includes |
| `make layout-png` | draws the rectifier's layout into `doc/img/` |
| `make crossings` | each block's shortest bench at the four crossings ([Crossings](doc/crossings.rst)) |
| `make model`, `make model-charge` | the model's agreement at tt, and its charge-up at the three corners |
| `make release` | the reset release on the real chain at the three corners, outside CI (`release/labhar_release.toml`) |
| `make model-levels` | the model against the transistors at 1.8 and 2.4 V at tt ([Chain model](doc/model.rst)) |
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
