Charge testbench fed from a stiff source
========================================

What failed
-----------
The charge testbench fed the osc and pump from the corner's vrect (1.0 V at
tt) through 100 ohm, the limiter's resistance at its clamp. Loaded by the
pump, the rectifier never sits at its clamp, so the testbench ramped its
470 pF storage node at about 94 uA, several times what the real front end
gives, and released the reset at 8.8 us at tt and even at ff_hot, where the
chain could not pass about 1.9 V under load. charge_from_zero and
charge_release could not fail for the reason they exist.

First fix
---------
The testbench then fed the pump from the rectifier's Thevenin equivalent at
the same corner, as fitted by ``make rect-thevenin`` from runs of labhar_rect
at -3 dBm with VRECT held by a source (4.22 V behind 37.6 kohm at tt). A
100 ohm shunt above the fitted clamp level stood for the limiter. With the
enable ratio at 0.370 the reset released at 68.9 us at tt with the storage
node at 2.100 V (signoff sim, charge, tt, schematic), against the 100 us
bound. The fit is still a source and a behavioural clamp in place of the
rectifier and its limiter, and the pump and osc testbenches kept their
stiff supply at the clamp level.

Fix
---
The charge testbench is gone. The osc testbench now runs the whole core from
0 V on the RF source, the L-match and the rectifier's extracted netlist, and
the first power-up is judged there by charge_from_zero (storage node above
VRECT at the end of the run) and charge_reset_hold (NRST held low). The
10 nF charge-up to the release stays with the model's row model_release. The
pump_load testbench takes pump_iout from the same front end with VSTORE held
at 1.8 V. The figures are in Front end testbenches.
