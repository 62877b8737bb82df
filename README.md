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

RESULTS_TABLE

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
