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

Fix
---
The testbench now feeds the pump from the rectifier's Thevenin equivalent at
the same corner, as fitted by ``make rect-thevenin`` from runs of labhar_rect
at -3 dBm with VRECT held by a source (4.22 V behind 37.6 kohm at tt). A
100 ohm shunt above the fitted clamp level stands for the limiter. With the
enable ratio at 0.370 the reset released at 68.9 us at tt with the storage
node at 2.100 V (signoff sim, charge, tt, schematic), against the 100 us
bound. The pump and osc testbenches keep the stiff source, because their rows
judge the pump at the clamp level.
