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
       (bench)         (stack, then shunt on VREF)  |       ^ enable (VRECT, VSTORE) |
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
2c24a6d (8 cores, empty HOME, `signoff run` on both configurations), which
ended SIGNOFF PASS on both. Later commits change documents only. The datasheet's
[characteristics table](doc/datasheet.rst) gives every row at every corner
from the same run. The worst corner is given, with the typical figure beside
it, and mismatch rows ran 30 fixed-seed samples at the corner that they name
(tt unless another is given). Source names what was
simulated: "extracted" is the drawn rectifier alone, "fit" the drawn
rectifier fed from its fitted Thevenin source with RF quiet, "sch + rect" the other
blocks' schematics with the rectifier's extracted netlist, "sch" schematics
only, "model" the real-number model with its parameters from block runs of
sch + rect, and "logic" the trim register's RTL, routed netlist and flow.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| rect_clamp (rectifier alone) | at most 1.1 V | 1.054 V | 1.060 V (ss_cold) | extracted |
| harvest_typ, harvest (storage rise, last 2 us) | at least 0 mV | 1.85 mV | 1.58 mV (ff_hot) | sch + rect |
| rail_typ, rail_hold (rail error) | at most 3 % | 0.19 % | 0.21 % (ff_hot) | sch + rect |
| ripple | at most 15 mV | 1.43 mV | 1.43 mV (tt) | sch + rect |
| rail_trim | at most 3 % | 0.14 % | 0.24 % (ss_cold) | sch |
| rail_trim_mc | at most 3 % | | 0.26 % (tt, 30 samples) | sch |
| droop | at most 150 mV | 67.0 mV | 67.0 mV (tt) | sch |
| pm_light | at least 45 deg | 66.3 deg | 54.7 deg (ff_hot) | sch |
| pm_heavy | at least 45 deg | 86.1 deg | 82.4 deg (ff_hot) | sch |
| reset_rise | 1.92 to 2.08 V | 2.012 V | 2.018 V (ss_cold) | sch |
| reset_fall | 1.62 to 1.78 V | 1.689 V | 1.685 V (ss_cold) | sch |
| reset_rise_mc | 1.92 to 2.08 V | | 1.988 to 2.029 V (tt) | sch |
| reset_fall_mc | 1.62 to 1.78 V | | 1.667 to 1.703 V (tt) | sch |
| reset_hold | at most 0.3 V | 0.25 mV | 0.34 mV (ss_cold) | sch |
| idle_power | at most 20 uW | 7.72 uW | tt only | sch + rect |
| clamp | at most 1.1 V | 1.054 V | 1.059 V (ss_cold) | sch + rect |
| diode_stress | at most 1.32 V | 0.854 V | 0.961 V (ss_cold) | sch + rect |
| storage_max (vrect 1.1 V) | at most 3.3 V | 3.270 V | 3.289 V (ss_cold) | sch |
| ldo_startup | at most 3 % | 0.156 % | 0.242 % (ss_cold) | sch |
| osc_startup (real front end, from 0 V) | at least 5 cycles | 29 | 16 (ss_cold) | sch + rect |
| model_agree | at most 20 % | 19.3 % | 19.3 % (tt); 0.3 % ss_cold, 1.8 % ff_hot | model against sch + rect |
| logic_bench (failures) | 0 | 0 | no corners | logic |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.442, 0.187 ns | no corners | logic |
| flow_violations | 0 | 0 | no corners | logic |
| regulate_m6dbm (stretch) | at most 3 % | 0.07 % | 0.15 % (ss_cold) | sch + rect |
| regulate_m6dbm_storage (stretch) | at least 0 mV | -0.70 mV | -1.22 mV (ss_cold), missed | sch + rect |
| store_past_reset (project, 2.1 V) | at least 5 uA | 9.26 uA | 6.64 uA (ff_hot) | sch + rect |
| pump_iout (project, 1.8 V, real front end) | at least 13.5 uA | 21.6 uA | 19.5 uA (ss_cold) | sch + rect |
| model_release (project, 10 nF) | at most 4160 us | 981 us | 1130 us (ss_cold) | model |
| charge_from_zero (project, VSTORE less VRECT) | at least 0 V | 0.177 V | 0.162 V (ss_cold) | sch + rect |
| charge_hold_follow (project, replaces charge_reset_hold) | at most 0.1 V | 4.5 mV | 9.1 mV (ss_cold) | sch + rect |
| startup_rail_peak (project) | at most 1.32 V | 1.239 V | 1.242 V (ff_hot) | sch |
| startup_rail_peak_cold_full (project) | at most 1.32 V | | 1.236 V (ss_cold, 3.3 V) | sch |
| reset_rise_late_vref (project, node held, VREF stepped and ramped over 10 and 100 us) | 1.92 to 2.08 V | 2.012 V | 2.005 to 2.018 V | sch |
| reset_hold_late_vref (project, same points) | at most 0.3 V | 0.25 mV | 0.35 mV | sch |
| ota_pair_vds (project) | at least 0.1 V | 0.216 V | 0.136 V (ss_cold) | sch |
| release_dip (project) | at most 150 mV | 0 mV | 0 mV | sch |
| reset_rise_late_vref_mc (project, 100 us ramp, node held at 1.8 V) | 1.92 to 2.08 V | | 1.983 to 2.029 V (tt and ff_hot, 30 samples each) | sch |
| release_dip_mc (project) | at most 150 mV | | 0 mV (tt, 30 samples) | sch |
| startup_rail_peak_cold_full_mc (project) | at most 1.32 V | | 1.222 to 1.249 V (ss_cold, 3.3 V, 30 samples) | sch |
| limiter_pm_heavy (project) | at least 45 deg | 77.3 deg | 77.1 deg (ff_hot) | fit |
| limiter_pm_light (project) | at least 45 deg | 57.3 deg | 57.3 deg (tt) | fit |
| trim_lvs (project) | 0 errors | 0 | no corners | logic |
| limiter_novref_vrect (project, VREF held at 0 V) | at most 1.32 V | 1.141 V | 1.220 V (ff_hot) | extracted |
| limiter_novref_stress (project, same runs) | at most 1.32 V | 0.845 V | 0.908 V (ss_cold) | extracted |
| limiter_ramp_vrect (project, VREF ramped over 10 us) | at most 1.32 V | 1.141 V | 1.219 V (ff_hot) | extracted |
| limiter_ramp_stress (project, same runs) | at most 1.32 V | 0.845 V | 0.909 V (ss_cold) | extracted |
| limiter_stack_clamp (project, VREF at 0 V) | at most 1.32 V | 1.127 V | 1.191 V (ff_hot) | fit |
| limiter_stack_clamp_mc (project) | at most 1.32 V | | 1.089 to 1.192 V (three corners, 30 samples each) | fit |
| limiter_stack_idle (project, VREF valid, VRECT 1.1 V) | at most 0.1 uA | 0.6 nA | 31 nA (ff_hot) | fit |
| limiter_stack_idle_mc (project) | at most 0.1 uA | | 35 nA (ff_hot, 30 samples) | fit |

The planted faults ran in the same CI run, and each was caught. The
rectifier's merged diode wells were caught by LVS, the Miller capacitor
sized at the typical corner by pm_light, the pump's flying capacitors sized
at the typical clock by model_release, the stack's switch driven from the
wrong phase by limiter_stack_clamp (3.20 to 3.33 V without VREF), and the
trim register's reset value of 0000 by logic_bench.

Some of these figures need a reading beside them.
- The model's pump is now a table over VRECT and VSTORE, and model_agree is
  met at every corner ([Chain model](doc/model.rst), attempt 4 of its
  record). `make model-levels` recorded 2.6% at 1.8 V and 5.9% at 2.4 V at
  tt with the 12-finger rectifier and the tap tree, not repeated since.
- The store bench and the model's transistor reference average over whole
  burst periods of the ring's enable and print the bursts and the duty. At
  ss_cold the store bench used to land with the rail at 1.073 V and still
  gave a figure. It now starts from a 500 us transient operating point with
  the rail regulated and voids a run whose rail is over 1% from 1.2 V
  (failure note Store testbench at ss_cold with the rail out of regulation).
  With the 12-finger rectifier and the tap tree, not repeated since, held
  at 1.8 and 2.4 V it regulated at tt and ff_hot (9.58 and 7.94 uA,
  8.34 and 2.13 uA) and at 1.8 V at ss_cold (8.22 uA). At ss_cold and 2.4 V
  its transient operating point stopped on a time step too small, so that
  level has no figure (`signoff sim signoff/labhar.toml store --corner
  tt,ss_cold,ff_hot --at v_hold=1.8,2.4 --out build/store_levels`).
- The osc, pump_load and first power-up runs are on the real front end (RF
  source, L-match and extracted rectifier) ([Front end testbenches](doc/frontend.rst)).
  charge_from_zero and charge_reset_hold replace the charge bench's rows
  charge_from_zero (node past 2.08 V) and charge_release (release within
  100 us on 470 pF), which ran from a Thevenin source. The 10 nF charge-up to
  the release is the model's row model_release.
- The harvest margin is thin. In the chain the pump pulls VRECT well below the
  clamp, and the storage node gains 6.6 to 9.3 uA net at 2.1 V under the MCU's
  10 uA ([Harvest at the reset threshold](doc/attempts/harvest.rst)).
- The stretch rows hold the rail at -6 dBm over the 4 us run, but the storage
  node falls there by 0.7 to 1.2 mV, so the rail would not hold for long.
  Stretch rows gate nothing.
- signoff notes that the loop, por, frontend, startup, store, osc,
  pump_load, limiter_loop and limiter_stack benches reached an operating point only through ngspice's
  transient operating point. The loop, por, frontend, startup and store
  benches check that they landed on the state they expect and void the run
  otherwise, and osc voids a run that does not start from an empty core.
  limiter_stack holds its start for 20 us before it reads a figure.
  pump_load does not check its starting state yet.

## The revision before: the protections under real conditions

The reset, the LDO's slew boost and the limiter were tried under the
conditions that the product meets (a VREF that ramps in, device mismatch,
the limiter's own loop), and the trim register's inputs were given a level
in reset. The figures are schematic runs with the extracted rectifier where
the bench holds it, from `signoff sim` of one bench at a time while the
changes were made; the CI run of this revision gives every row again in the
Results table.

**Reset and a ramped VREF.** The late-VREF gate released the reset once VREF
passed about 0.45 V, so a VREF ramped in over 100 us released it at 1.55 to
1.65 V. The gate is now a VREF-valid detector followed by a delay from a bias
current into a 2.4 pF MIM capacitor, which holds the release path and the
hysteresis switch (failure note Reset released by a ramped reference, four
MOS added). The late-VREF testbench now runs VREF stepped and ramped over 10
and 100 us with the node held at 1.2, 1.5 and 1.8 V at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| detector threshold (slow ramp) | 0.47 to 0.49 V | 0.56 to 0.58 V | 0.38 to 0.40 V |
| delay after VREF is valid | 80 us | 153 us | 37 us |
| release, all nine VREF points | 2.012 V | 2.018 V | 2.005 V |
| release, 100 us ramp, node held at 1.8 V, 30 samples (CI run) | 1.988 to 2.029 V | | 1.983 to 2.021 V |

The slowest VREF rise that the reset accepts is 120 us from 0 to 0.6 V
(`make vref-slowest`: at ff_hot 30 samples release at 1.978 to 2.016 V over
120 us, and 2 of 30 at 1.80 V over 160 us with the node at 1.8 V; run with
this revision's reset before the LDO's boost changed). The
detector draws its bias copy while VREF is present, and idle power at tt is
7.78 uW in the CI run against 7.54 uW before.

**LDO slew boost under mismatch.** The boost lifted the pass gate once a copy of the
OTA's feedback branch passed 0.7 of its tail current, a ratio of small
unmatched devices. With 30 mismatch samples the rail dipped 0 to 180 mV
after a 30 to 10 uA release at tt (3 over 150 mV) and peaked at 1.284 to
1.402 V during the cold 3.3 V storage ramp (8 over 1.32 V). The boost now
scales with the storage edge: a 2.45 pF capacitor charging through a PMOS
diode while VSTORE rises sets the gate lift, and a second one into an NMOS
diode adds tail current, so there is no threshold left to mismatch and a
load step draws nothing from it (failure note Slew boost threshold under
mismatch). The LDO has 16 MOS instead of 18. In block runs (schematic, 30
samples) the release dip is 0 mV in every sample and the cold 3.3 V peak
1.222 to 1.249 V. The chain testbenches and the model's reference tie
the two sense nodes to their rest levels with 1 Gohm, which takes under
1 nA from the boost, because without them the chain's operating point at
ss_cold ended on the unpowered state or on a time step too small (failure
note Whole-core operating point with the edge-scaled boost). With the
reset's new delay capacitor as well, the chain testbenches and the model's
reference also start that capacitor full (an initial condition, as after a
long valid VREF). Where the reference's search for a DC point still fails
(ff_hot), it falls back to a 500 us transient with no RF instead of
ngspice's default 10 us, which had ended off regulation and made the CI run
of revision f38357f void model_agree at ff_hot. A 500 us transient start at
every corner was tried in the CI run of revision aa9a87f and dropped,
because at ss_cold it left the pump's inner nodes settling into the
averaging window and gave 375.9% (failure note Model reference start with
the reset's delay and the edge-scaled boost).

| LDO block runs (schematic), before / after | tt | ss_cold | ff_hot |
|---|---|---|---|
| droop | 67.1 / 67.0 mV | 66.5 / 66.4 mV | 66.5 / 66.4 mV |
| release_dip | 115.5 / 0 mV | 81.1 / 0 mV | 112.9 / 0 mV |
| startup_rail_peak | 1.282 / 1.239 V | 1.200 / 1.198 V | 1.279 / 1.242 V |
| startup_rail_peak_cold_full (3.3 V) | | 1.302 / 1.236 V | |
| ldo_startup | 0.010 / 0.156 % | 0.025 / 0.242 % | 0.052 / 0.057 % |
| rail_trim | 0.009 / 0.137 % | 0.028 / 0.237 % | 0.051 / 0.036 % |
| pm_light | 66.4 / 66.3 deg | 74.5 / 74.3 deg | 54.7 / 54.7 deg |

The trimmed and started rail reads up to 0.24 % off where it used to read
0.05 %, because the diode keeps a settling current for a while after a
storage ramp and the trim and start-up testbenches measure 200 us after
theirs. Both rows stay under 3 %.


**Limiter loop.** `benches/limiter_loop.sp` feeds the extracted rectifier
from its loaded Thevenin source with RF quiet and opens the loop by the
return ratio at the amplifier's input. With the pump taking all but 5 uA of
the shunt the margin was 37.4 degrees at tt and 38.5 at ss_cold. The Miller
capacitor is now 24 um square (0.86 pF) in place of 16 um, drawn in the
same place, and labhar_rect stays SIGNOFF PASS (record Limiter loop margin).

| Limiter loop (extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| heavy shunt, margin before / after | 60.0 / 77.2 deg | 61.3 / 77.6 deg | 58.9 / 77.0 deg |
| light shunt, margin before / after | 37.4 / 57.5 deg | 38.5 / 60.0 deg | 64.1 / 77.3 deg |
| frontend diode_stress before / after | 0.878 / 0.858 V | 0.961 / 0.940 V | 0.772 / 0.755 V |
| frontend VRECT start-up peak before / after | 1.277 / 1.195 V | 1.317 / 1.207 V | 1.171 / 1.099 V |

The clamp level is unchanged (1.054 / 1.060 / 1.047 V). `make lmatch` and
`make rect-thevenin` were not rerun, because the Miller capacitor sits
between VRECT and the shunt's gate and does not load RFIN.

**The limiter while VREF is low.** `make limiter-vref` runs the rectifier
alone at -3 dBm with VREF ramped in over 10 us. While VREF is low the
limiter holds its shunt off, as R13 asked, and nothing clamps VRECT: it
reaches 3.8 to 4.0 V and the diodes see 1.46 to 1.55 V against their
1.32 V rating at every corner (failure note Rectifier over-voltage while
VREF is low). That run came before the Miller capacitor grew, which does not
bear on VRECT while the shunt is held off. No clamp that holds without VREF is drawn yet, so this is
open in `signoff/pending` and the datasheet asks for VREF before RF power.

**Trim inputs in reset.** TRIM_WE and TRIM_D are gated with NRST in the RTL,
and the logic bench drives them (and CLK) to z and x in reset on the RTL and
the routed netlist (Trim register). The register grew from 10 to 12 cells
and the flow's rows still hold.

**Shorter runs.** Two changes take CPU time out of CI, each compared at the
three corners on the same design (revision 6864493's circuits):

- The whole-core benches (chain, chain_m6, store, osc, pump_load) cap the
  step at 30 ps instead of 50 ps. At 50 ps about a quarter of the steps
  were rejected (chain at tt: 128,374 accepted and 50,207 rejected in
  595 s of CPU), because the RF allows about 31 ps. At 30 ps the same run
  took 138,795 and 13,111 in 514 s, at 25 ps 534 s and at 40 ps 581 s (each
  the whole 4 us run by hand, the machine equally loaded). The model's
  block runs and reference were tried at 30 ps as well, and kept at 50 ps
  because their CPU time did not fall.
- The frontend and rect benches run 1.8 us instead of 2.4 us and average
  their two settling windows from 1.2 us. VRECT is within 0.1 mV of its
  final level from 1.5 us at ss_cold, the slowest corner, and the diode
  stress peaks near 0.4 us.

| Bench, figure | Before (CI of 6864493) | After (tt / ss_cold / ff_hot) |
|---|---|---|
| chain, store_rise | 1.852 / 1.591 / 1.844 mV | 1.865 / 1.607 / 1.601 mV |
| chain, rail_err | 0.191 / 0.126 / 0.224 % | 0.192 / 0.128 / 0.207 % |
| chain, ripple | 1.441 / 1.270 / 1.320 mV | 1.451 / 1.284 / 1.173 mV |
| chain_m6, rail_err | 0.064 / 0.152 / 0.030 % | 0.064 / 0.152 / 0.029 % |
| chain_m6, store_rise | -0.699 / -1.211 / -0.940 mV | -0.698 / -1.207 / -0.929 mV |
| store, i_store | 9.271 / 7.317 / 6.726 uA | 9.342 / 7.399 / 6.787 uA |
| osc, cycles | 29 / 16 / 58 | 29 / 16 / 58 |
| osc, boost | 0.1584 / 0.0884 / 0.1846 V | 0.1588 / 0.0874 / 0.1851 V |
| osc, hold_gap | 4.48 / 9.48 / 2.60 mV | 4.50 / 9.51 / 2.60 mV |
| pump_load, iout | 21.56 / 19.44 / 21.75 uA | 21.62 / 19.52 / 21.88 uA |
| model (block runs and reference at 30 ps, dropped) | model_agree 18.86 / 0.82 / 1.23 % | 15.66 / 3.63 / 2.11 % |
| frontend, clamp | 1.05419 / 1.05981 / 1.04665 V | 1.05420 / 1.05977 / 1.04665 V |
| frontend, diode_stress | 0.8776 / 0.9610 / 0.7724 V | unchanged |
| rect, rect_clamp | 1.05448 / 1.05997 / 1.04735 V | 1.05448 / 1.05996 / 1.04735 V |

Every figure moved by less than 1.2% but the chain's storage rise and
ripple at ff_hot, where the ring runs in bursts and the 2 us window holds a
different share of them. That figure has read from 1.61 to 1.84 mV over the
last revisions. The after figures come from `signoff sim` of each bench at
three corners in a scratch clone of the change (run folders build/t30_*,
build/fe18 and build/rect18).

## Earlier: fewer devices in the whole-core runs

Every whole-core run simulated 279 MOS, of which 96 were the extracted
rectifier's diode fingers and 68 the LDO's trim tree and its inverters. It
now simulates 167.

- The rectifier's 8 diodes are drawn as 6 fingers of 10 um instead of 12 of
  5 um, 48 extracted devices instead of 96. The silicided gate's RC, a few ps
  for a 10 um finger, is small against the 1.09 ns carrier period at any
  count from 4 to 12, so the count comes from the layout and the chain: 20 um
  fingers break the kit's 20 um latch-up distance to the n-tap (rule LU.a),
  and 4 fingers of 15 um put model_agree at tt at 20.15%, past its limit
  (record Rectifier diodes in fewer fingers). labhar_rect stays SIGNOFF PASS
  (DRC, LVS, rect_clamp and its layout fault). `make lmatch` on the new
  extraction gave an input of 187.2 - 260.7j ohm against 192.1 - 265.1j ohm
  for 12 fingers, which the existing match turns into a reflection of 0.015
  (0.001 dB), so `benches/lmatch.inc` was not re-sized.
- The LDO's trim shorts binary groups of 8, 4, 2 and 1 units of its
  divider's top leg with four PMOS switches driven straight by TRIM[3:0], in
  place of the 16-way tap tree and its inverters (68 devices down to 4). The
  chain's start now gives the LDO and bias nodes node sets, without which
  its operating point stopped at ff_hot; with them it lands on the tree's
  point at the three corners (record LDO trim with fewer devices, failure
  note Chain start at ff_hot with the trim divider). The LDO benches at the
  four crossings met every row with the divider in the same record's
  scratch runs, and the CI run below gives the three corners (the switches'
  gate drive is least at ss_cold and their off leakage most at ff_hot) and
  the trim bench's 30 samples.
- In the model bench, the transistor reference runs 1.5 us and averages from
  0.75 us instead of 2 us from 1 us, the held-rectifier runs last 350 ns
  and average from 150 to 350 ns instead of 450 ns from 250 ns, and the
  model's charge run gives up at 4.2 ms instead of 10 ms. 4.2 ms is still
  past model_release's bound of 4160 us, so a run without a lasting release
  fails the row as before. It shortens the planted pump fault's model runs
  at ss_cold and ff_hot, which never release, from about 200 to about 90 s.

The whole-core runs in CI each hold a state of their own: chain and
chain_m6 charge the node from 1.8 V with the reset asserted at -3 and
-6 dBm, osc starts the empty core, idle holds 2.5 V around an RF burst,
and store and the model's reference hold the node with the reset released
at 2.1 V (the store row's level past the trip point) and at 2.0 V (the
specification's level for model_agree). The last two are the nearest pair,
about 400 s of CPU a corner each, and differ by the level that each row
names; pump_load runs the rectifier, ring and pump alone at 1.8 V, without
the LDO and the reset.

The redraw, compared on the CI run of revision 3831855 (12 fingers and the
tap tree) and the whole `.ci/run` on a clean clone of revision 904eaba (6
fingers and the divider, 8 cores), figures at tt / ss_cold / ff_hot, CPU
from the run folders' simulator processes sampled every 5 s:

| Bench, figure | 12 fingers, tree | 6 fingers, divider | CPU a run, before and after |
|---|---|---|---|
| chain, store_rise | 1.866 / 1.605 / 1.613 mV | 1.852 / 1.591 / 1.844 mV | 1049 / 966 / 1074 s, 601 / 558 / 768 s |
| chain, rail_err | 0.167 / 0.131 / 0.146 % | 0.191 / 0.126 / 0.224 % | |
| chain, ripple | 1.453 / 1.282 / 1.180 mV | 1.441 / 1.270 / 1.320 mV | |
| chain_m6, store_rise | -0.687 / -1.202 / -0.924 mV | -0.699 / -1.211 / -0.940 mV | 1211 / 1151 / 1108 s, 597 / 595 / 647 s |
| store, i_store | 9.346 / 7.399 / 6.827 uA | 9.271 / 7.317 / 6.726 uA | 774 / 782 / 886 s, 397 / 375 / 438 s |
| model, model_agree | 13.63 / 0.91 / 1.13 % | 18.86 / 0.03 / 1.23 % | 690 / 711 / 927 s, 486 / 491 / 549 s |
| osc, cycles | 29 / 16 / 58 | 29 / 16 / 58 | 549 / 559 / 652 s, 340 / 339 / 404 s |
| osc, boost_v | 0.159 / 0.142 / 0.185 V | 0.158 / 0.088 / 0.185 V | |
| osc, hold_gap_v (new row) | 4.5 / 9.3 / 2.6 mV, osc bench on revision f45f0aa | 4.5 / 9.5 / 2.6 mV | |
| pump_load, iout | 21.64 / 19.52 / 21.93 uA | 21.56 / 19.44 / 21.75 uA | 363 / 299 / 372 s, 211 / 196 / 234 s |
| model_charge, t_release | 971 / 1123 / 943 us | 977 / 1124 / 950 us | 285 / 318 / 273 s, 201 / 240 / 211 s |
| frontend, clamp | 1.0542 / 1.0598 / 1.0467 V | 1.0542 / 1.0598 / 1.0467 V | 190 / 187 / 184 s, 139 / 133 / 137 s |
| frontend, diode_stress | 0.875 / 0.959 / 0.770 V | 0.878 / 0.961 / 0.772 V | |
| rect, rect_clamp | 1.0545 / 1.0600 / 1.0474 V | 1.0545 / 1.0600 / 1.0474 V | 140 / 146 / 145 s, 73 / 73 / 73 s |
| idle, p_uw | 7.535 uW | 7.539 uW | 234 s, 135 s (tt) |
| trim, rail_trim | 0.017 / 0.023 / 0.010 % | 0.009 / 0.028 / 0.051 % | |
| trim, rail_trim_mc (worst of 30) | 0.278 % | 0.263 % | |
| loop, pm_light | 66.45 / 74.48 / 54.70 deg | 66.43 / 74.47 / 54.67 deg | |
| droop, release_dip | 115.3 / 81.0 / 112.5 mV | 115.5 / 80.6 / 112.9 mV | |
| startup, cold full peak | 1.3022 V | 1.3021 V | |

The model bench's changes, compared on the CI runs of revision 904eaba and
of revision 6864493 (the revision before this one), which differ only in them:

| Change | Figures before, after (tt / ss_cold / ff_hot) | Time before, after |
|---|---|---|
| reference 1.5 us from 0.75 us | reference 9.370 / 7.625 / 7.953 uA, 9.370 / 7.567 / 7.952 uA; model_agree 18.86 / 0.03 / 1.23 %, 18.86 / 0.82 / 1.23 % | model wall 398 / 361 / 407 s, 313 / 285 / 294 s |
| held rectifier 350 ns from 150 ns | 96.17 / 80.21 / 115.01 uA, 96.17 / 80.22 / 115.01 uA at 0.6 V; 87.50 / 72.64 / 104.63 uA, 87.50 / 72.64 / 104.64 uA at 0.9 V | 22% of each run's steps |
| charge limit 4.2 ms | model_release 976.67 / 1123.87 / 950.01 us, 976.65 / 1123.74 / 950.01 us; the planted pump fault 1250.6 / 10000 / 10000 us, 1250.6 / 4200 / 4200 us, both failing the row at ss_cold and ff_hot | fault's part of the run 382 s, 231 s |

At ss_cold the ring never stops and the held current swings between about
6.6 and 8.5 uA in 125 ns blocks, so the whole-span average moves by 0.8%
with its span. Read on the 904eaba waveforms, every window from 0.75 us on
gives tt and ff_hot within 0.003 uA. model_release moved by under 0.2 us with
the held-rectifier fit's last digits. The fault's part of the run took
296 s with a 5 ms limit (revision 6004146).

What moved, and why:
- model_agree at tt went from 13.6% to 18.9%, within its 20%. The
  transistor reference rose from 8.93 to 9.37 uA while the model fell from
  7.72 to 7.60 uA. Read burst by burst, the 12-finger reference varied from
  8.34 to 8.96 uA with its burst period, and the 6-finger one is steady at
  9.37 uA. The model runs the ring without a break where the transistors
  burst, and carries neither figure exactly ([Chain model](doc/model.rst)).
- boost_v at ss_cold fell from 0.142 to 0.088 V, still above 0. In the
  waveform the ring made the same swings and VRECT was within 10 mV, but
  from 1.0 us on the 300 pF rail came up faster (0.062 against 0.057 V over
  the last 100 ns), and 5.5 mV on 300 pF is about 1.6 pC, 80 mV on the
  20 pF node. The node at the end is 57 mV lower. The 4-finger drawing with the same
  divider gave 0.155 V, so the share of the rectifier and of the LDO in this
  is not separated by a run.
- The ff_hot rail error in the chain (0.146 to 0.224%) and rail_trim at
  ff_hot (0.010 to 0.051%) follow the divider's code-8 ratio, which is set
  by resistor units where the tree tapped a string.
- The mismatch rows (rail_trim_mc and the reset rows' samples) draw their
  random values in the netlist's device order, so with 64 devices fewer in
  the LDO every sample's values moved: reset_rise_mc now spans 1.982 to
  2.022 V against 1.975 to 2.022 V.

## The reset on the first power-up and at release

- charge_reset_hold could not fail, because the rail that feeds NRST is near
  0.1 V in the osc run. charge_hold_follow replaces it and holds the reset
  comparator's hold node within 0.1 V of the storage node over the run's last
  0.25 us. On a copy with the comparator's second stage forced to release
  (XMN2's gate on VSTORE), the osc bench at tt gave 0.782 V, a miss, while
  the old row read 0.05 mV on the same run, a pass (that run had the
  4-finger rectifier; [design review](doc/design_review.rst), R21).
- `make release` runs the reset release on the real chain outside CI
  ([design review](doc/design_review.rst), R22): the whole core on the RF
  source, the L-match and the extracted rectifier, from 1.97 V on 220 pF,
  with the MCU load stepping from 2 to 10 uA at release, for 3 us
  (`release/labhar_release.toml`, rows release_level, release_hold and
  release_rise). Its run on revision 6864493, before the reset's VREF-valid
  delay, the edge-scaled LDO boost and the larger limiter Miller capacitor,
  `make release` (`build/release`, schematic with the extracted rectifier),
  met its three rows at every corner, as the table gives. Its deck now
  starts the reset's delay capacitor full and ties the LDO's sense nodes as
  the chain testbench does. Rerun on revision feb29b6 (`make release` in the
  CI's clone), tt and ff_hot met the three rows (release at 2.054 and
  2.036 V, comparator delay 48 and 34 mV, NRST before release 1.3 and 1.7 uV,
  rise after release 33.8 and 38.4 mV, net current after release 5.76 and
  5.10 uA). At ss_cold the search for the start's operating point failed and
  ngspice's transient fallback landed with the rail at 0 V, which the deck's
  check voids, so ss_cold has no figure on this revision. It is listed in
  `signoff/pending` (release_start_ss_cold). The table is revision 6864493's:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| release level (1.92 to 2.08 V) | 2.053 V | 2.075 V | 2.034 V |
| tap at VREF (trip without the comparator's delay) | 2.006 V | 2.008 V | 2.002 V |
| comparator delay, its share of the level | 0.96 us, 47 mV | 1.70 us, 67 mV | 0.64 us, 32 mV |
| node ramp before release | 49 mV/us | 39 mV/us | 50 mV/us |
| highest NRST before release (at most 0.3 V) | 1.3 uV | 22.7 mV | 1.7 uV |
| rail at release | 1.218 V | 1.237 V | 1.209 V |
| node rise after release, window (at least 0 mV) | 34.7 mV, 1.34 us | 8.7 mV, 0.42 us | 38.8 mV, 1.74 us |
| net current after release (C dV/dt) | 5.68 uA | 4.59 uA | 4.92 uA |

  The chain lifts 220 pF at 39 to 50 mV/us, about ten times the por
  bench's ramp, so the slow comparator releases 32 to 67 mV above its
  static trip, and ss_cold keeps only 5 mV of margin to 2.08 V. At the product's few mV/us
  on 10 nF that share is smaller, which the por rows show. While the node
  ramps this fast the LDO's slow loop lets the rail rise with it, to 3.1%
  over 1.2 V at ss_cold at the release, which also takes current from the
  node. The figures differ from the first recorded run (4-finger rectifier,
  same divider) by at most 1 mV in level and 0.5 uA in net current. No run at the product's ramp shows the rail
  there yet.

## Simulation time

`.ci/run` on a clean clone of revision feb29b6, with an empty HOME and
CI=true. Later revisions add the limiter stack and its rows (from revision
53e17a6) and change the rectifier's layout (revision 2c24a6d), so the tables
of this section are not a run of the present circuits. The whole `.ci/run`
on 8 cores, each on a clean clone with an empty HOME:

| Revision | Wall time | User CPU | 2 cores, emulated |
|---|---|---|---|
| adaa4fa | 28.3 minutes | 178.9 CPU-minutes | 92.8 minutes, 174.3 CPU-minutes |
| 05d5aed | 51.6 minutes | 327.8 CPU-minutes | not run |
| 2c24a6d | 88.1 minutes | 561.6 CPU-minutes | not run |

The three run the same benches, and the last two miss the aim of 30
minutes. The CPU time of the same work rose with the host's speed: a plain
Python loop of 30 million additions took 4.3 s on the day of 05d5aed's run
and 8.6 s on the day of 2c24a6d's. No run on a host as fast as adaa4fa's
has been made since. The feb29b6 run:

| Machine | Wall time | User CPU (`time bash .ci/run`) | Aim |
|---|---|---|---|
| 8 cores | 1371.5 s (22.9 minutes) | 164.0 CPU-minutes | 30 minutes and 180 CPU-minutes |
| 2 cores, emulated | not run on this revision | | 100 minutes, within CI's cut-off of 120 |

The run ended SIGNOFF PASS on both configurations. The 2-core emulation
was not run on this revision. The CPU time divided by two gives 82 minutes
of simulation, and the emulation of revision 6864493 took 96.1 minutes for
185.9 CPU-minutes, so about 85 minutes is expected, but no run shows it.

The CPU time of the same work varies with the load on the machine's host.
Two earlier CI runs of this revision's circuits, each with the 2-core
emulation running beside it on the same machine (the 8-core run on cores 2
to 7), took 192.3 CPU-minutes (revision f38357f, 34.9 minutes of wall time
on 6 cores, void at ff_hot as the failure note Model reference start with
the reset's delay and the edge-scaled boost records). The run of revision
aa9a87f failed model_agree at ss_cold and was stopped, with no time taken. Revision 6864493 took 186.5
CPU-minutes on 8 cores and 185.9 emulated on 2. The savings of this
revision (the 30 ps step cap and the shorter frontend and rect runs, below)
account for about 18 CPU-minutes at that machine's speed, and the new rows
(the ramped VREF points, three mismatch rows and the limiter loop) and the
reset's four MOS add about 10.

CPU time of each run on 8 cores, in seconds, sampled every 5 s from the
simulator processes of each run folder, which misses up to 5 s at the end
of each process, so the many short runs of the model's block characterisation
and the mismatch samples are undercounted. Eight runs and the model bench's
block runs share the 8 cores. The column before gives revision 6864493's
run.

| Bench | tt | ss_cold | ff_hot | Revision 6864493 | Note |
|---|---|---|---|---|---|
| chain | 509 | 491 | 549 | 598 / 584 / 750 | 4 us of the whole core, 30 ps step cap |
| chain_m6 | 449 | 463 | 465 | 586 / 570 / 623 | 4 us of the whole core at -6 dBm |
| model | 374 | 397 | 419 | 427 / 432 / 402 | block runs side by side, then 1.5 us of the whole core |
| store | 324 | 333 | 339 | 391 / 374 / 424 | 2.5 us of the whole core |
| osc | 313 | 316 | 315 | 371 / 344 / 403 | 2.25 us of the whole core from 0 V |
| fault pump_caps_at_typical_clock | 168 | 252 | 218 | 190 / 275 / 198 | model_charge with the planted fault |
| model_charge | 164 | 220 | 156 | 188 / 257 / 196 | block runs side by side and the model |
| pump_load | 168 | 161 | 176 | 207 / 194 / 218 | 1.8 us of rectifier, ring and pump |
| frontend | 108 | 112 | 115 | 144 / 147 / 140 | 1.8 us instead of 2.4 us, reltol 1e-3 |
| rect (labhar_rect) | 55 | 58 | 59 | 74 / 78 / 73 | the same |
| idle | 160 | | | 141 | tt only, reltol 1e-3 |
| por (30 samples at tt) | 39 | | | 41 | and 3 corners under 5 s |
| por_vref (30 samples at tt and at ff_hot) | 30 | | | | nine VREF points a corner under 5 s each |
| startup (30 samples at ss_cold, 3.3 V), droop (30 at tt), trim (30 at tt) | 9, 8, 5 | | | 14 (trim) | |
| flow (OpenROAD), DRC of labhar_rect, runs from the project's root (gmid sweeps, logic) | 27, 9, 53 | | | 22, 15, 70 | no corners |
| pump, loop, limiter_loop, por, startup, logic | under 10 each | | | | |

pump_load holds neither the reset nor the LDO, and its runs fell by 19%
against the 14% that the step cap gave the chain at tt in runs by hand on
an equally loaded machine, so part of each fall comes from the host.

Earlier changes, still in effect, each compared on the same bench at the
three corners:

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
| whole-core step cap of 30 ps, frontend and rect runs of 1.8 us | in This revision (Shorter runs) | chain at tt by hand 595 s, 514 s |

signoff starts the bench runs in the order of the rows, the specification's
before the project's, with as many at once as there are cores. The
specification's rows start chain first and chain_m6 last, so the stretch
rows' three runs start about 10 to 12 minutes into the run and end the
specification's part of it. The planted faults run after the rows, and
signoff gives each of the three faults an equal share of the cores, so the
pump fault's three model_charge runs go two at a time on 8 cores and one at
a time on 2.

Tried and dropped, because the figures moved or nothing was gained:

| Change | Figures before, after (tt / ss_cold / ff_hot) |
|---|---|
| chain at reltol 1e-3 | store_rise 1.866 / 1.605 / 1.613 mV, 1.670 / 1.394 / 1.657 mV |
| chain with trapezoidal integration | store_rise 1.866 / 1.605 / 1.613 mV, 1.937 / 1.665 / 1.673 mV |
| chain_m6 at reltol 1e-3 | store_rise -0.687 / -1.202 / -0.924 mV, -0.853 / -1.369 / -1.021 mV |
| store at reltol 1e-3 | i_store 9.348 / 7.464 / 6.832 uA, 8.341 / 6.111 / 5.884 uA |
| osc and pump_load at reltol 1e-3 | in [Front end testbenches](doc/frontend.rst), up to 10% on boost_v and 6% on iout |
| model reference at reltol 1e-3 | 8.060, 7.136 uA at ff_hot |
| model block runs and reference with a 30 ps step cap | model_agree 18.86 / 0.82 / 1.23 %, 15.66 / 3.63 / 2.11 %, with no fall in the bench's CPU time (476.6 / 501.3 / 483.1 s, 480.3 / 528.1 / 487.3 s of the model bench's own count) |
| model reference from a 500 us transient start at every corner | 375.9 % at ss_cold in the CI run of revision aa9a87f (failure note Model reference start with the reset's delay and the edge-scaled boost) |
| chain and chain_m6 with a 100 ps largest step instead of 50 ps (6 fingers, divider) | no figure: the six runs were stopped unfinished after 503 s of CPU each, against 558 to 768 s for whole runs at 50 ps, because a larger cap only adds rejected steps (This revision, Shorter runs) |
| store settled from 0.75 instead of 1.5 us | read on the 904eaba waveforms: 9.243 / 2.338 / 6.723 uA against 9.271 / 7.317 / 6.726 uA, because at ss_cold the ring only runs steadily from about 1 us |

The figures of the older rows come from `signoff run` of both
configurations on revision 15627b0 and `signoff sim` in scratch copies, as
the earlier records of this section gave them.

The open items are in `signoff/pending`, which CI prints before the run: the
ring and the pump, which are not drawn yet, and the rectifier left unclamped
while VREF is low (This revision, The limiter while VREF is low). The block notes are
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
| `release/`, `limiter/` | The release and limiter-with-VREF-ramp configurations, outside CI |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, block notes, attempt records and failure notes |
