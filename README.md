# LABHAR

LABHAR is a hard macro on IHP SG13G2 that powers the always-on domain of a
battery-less microcontroller from a 915 MHz field. A four-stage pseudo-Schottky
Dickson rectifier turns the RF input into VRECT (about 1 V), a ring-oscillator
charge pump lifts that onto an off-chip 10 nF storage node (VSTORE, 1.6 to
3.3 V), and a trimmed LDO regulates the 1.2 V rail (VRAIL) for the MCU core. A
reset comparator holds the MCU in reset until the storage node has charge
enough to run it.

```
 RF -->[L-match]--> RFIN --> labhar_rect --> VRECT --+--> labhar_osc --> CLK/CLKB --+
       (bench)              (limiter on VREF)       |       ^ enable (VRECT, VSTORE) |
                                                    +-------+------> labhar_pump <---+
                                                                          |
 VREF (0.6 V, 10 kohm) --+---------------------------------------------> VSTORE (10 nF)
                         +--> labhar_ldo <-- labhar_bias <----------------+
                         |      | TRIM[3:0]                              |
                         |      v                                        |
                         |    VRAIL (300 pF, MCU load)                   |
                         +--> labhar_por --> NRST <---------------------+
```

Every block is one hand-written SPICE subcircuit in `ip/`, and
`ip/labhar_core.spice` wires them. The benches in `benches/` are plain ngspice
decks, except the trim bench, which runs the Python trim routine in
`labhar/trim.py` between two simulations.

## Results

All figures below are from the schematic (no block is drawn yet) and come
from the whole `signoff run signoff/labhar.toml` that `.ci/run` made on a
clean clone of this revision (8 cores). The worst
corner is given, with the typical figure beside it. Mismatch rows ran 30
fixed-seed samples at tt.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| harvest_typ, harvest (storage rise, last 2 us) | at least 0 mV | 1.85 mV | 0.87 mV (ff_hot) |
| rail_typ, rail_hold (rail error) | at most 3 % | 0.16 % | 0.16 % (tt) |
| ripple | at most 15 mV | 1.44 mV | 1.44 mV (tt) |
| rail_trim | at most 3 % | 0.015 % | 0.018 % (ss_cold) |
| rail_trim_mc | at most 3 % | | 0.23 % (tt, sample 19) |
| droop | at most 150 mV | 67.0 mV | 67.0 mV (tt) |
| pm_light | at least 45 deg | 66.5 deg | 54.8 deg (ff_hot) |
| pm_heavy | at least 45 deg | 86.1 deg | 82.4 deg (ff_hot) |
| reset_rise | 1.92 to 2.08 V | 2.011 V | 2.017 V (ss_cold) |
| reset_fall | 1.62 to 1.78 V | 1.689 V | 1.685 V (ss_cold) |
| reset_rise_mc | 1.92 to 2.08 V | | 1.992 to 2.047 V (tt) |
| reset_fall_mc | 1.62 to 1.78 V | | 1.672 to 1.718 V (tt) |
| reset_hold | at most 0.3 V | 0.26 mV | 0.36 mV (ss_cold) |
| idle_power | at most 20 uW | 7.43 uW | tt only |
| clamp | at most 1.1 V | 1.055 V | 1.061 V (ss_cold) |
| diode_stress | at most 1.32 V | 0.920 V | 0.942 V (ss_cold) |
| storage_max (vrect 1.1 V) | at most 3.3 V | 3.270 V | 3.289 V (ss_cold) |
| ldo_startup | at most 3 % | 0.015 % | 0.022 % (ss_cold) |
| osc_startup | at least 5 cycles | 53 | 20 (ss_cold) |
| regulate_m6dbm (stretch) | at most 3 % | 0.12 % | 0.14 % (ss_cold) |
| pump_iout (project) | at least 13.5 uA | 146 uA | 20.5 uA (ss_cold) |
| charge_from_zero (project) | at least 2.08 V | 2.100 V | 2.100 V (ss_cold) |
| charge_release (project) | at most 100 us | 8.8 us | 56.9 us (ss_cold) |
| ota_pair_vds (project) | at least 0.1 V | 0.216 V | 0.136 V (ss_cold) |
| model_agree, logic_bench, flow rows | | not built | pending |

The planted fault (the LDO's Miller capacitor sized at the typical corner)
was caught by pm_light in the same run, at 40.7 deg at ff_hot.

Some of these figures need a reading beside them.
- The harvest margin is thin. In the chain the pump pulls VRECT down to
  0.70 V at tt, 0.78 V at ss_cold and 0.65 V at ff_hot, below the clamp,
  because the rectifier converts only about 21% of the -3 dBm input, and the
  storage node gains about 9 uA net at tt.
- The stretch row holds at -6 dBm only over the 4 us run. The storage node
  falls there (store_rise_mv from -1.05 at tt to -1.33 at ff_hot), so the
  rail would not hold for long.
- The pump and osc benches feed the pump through 100 ohm, the limiter's
  clamped output resistance with margin. The charge bench uses a 470 pF
  storage node and ends at reset release, and the rail overshoots to about
  1.8 V there because the storage node ramps far faster than the 10 nF node
  of the product.
- signoff notes that the por, frontend and charge benches reached their
  operating point only through ngspice's transient fallback. These benches
  start from 0 V or wait for the rectifier to settle, and frontend voids its
  run unless VRECT moves less than 10 mV between its last two windows.
- The chain bench took 10 minutes of CPU at tt on one thread (signoff sim,
  chain, tt), against the 15 minutes estimated in the plan. It sets
  `minutes = 30`.

`.ci/run` on a clean clone of this revision, with an empty HOME, took 1028 s
of wall time on 8 cores (17 minutes). Its signoff run gave
the figures above, idle_power included, and ended SIGNOFF OPEN with only the
pending rows failing.

The open items are in `signoff/pending`, which CI prints before the run.
Each design failure met on the way has a note in `doc/failures/`, and the
limiter's sweep and choice are recorded in `doc/attempts/rect-limiter.rst`.

## Setting up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3.11
with numpy, scipy, matplotlib, pytest and gdstk, and `signoff`, the sign-off
command installed on the design machines. `signoff run` judges every figure
against the specification's limits, and only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list in `signoff/pending`.

```
make         # gm/ID tables, then the chain bench at the typical corner
make test    # pytest, then signoff run signoff/labhar.toml
```

Other targets: `make limiter` sweeps the limiter stacks at the corners, and
`make lmatch` sizes the L-match again and rewrites `benches/lmatch.inc`.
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
| `benches/` | Testbenches, one a signoff bench, and the generated L-match |
| `labhar/` | Trim routine |
| `scripts/` | gm/ID tables, limiter sweep, L-match sizing |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests |
| `doc/` | Design review, attempt records and failure notes |
