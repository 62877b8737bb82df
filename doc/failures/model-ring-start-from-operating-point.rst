Model pump runs started from the ring's operating point
=======================================================

What failed
-----------
The model bench characterises the osc and pump with VRECT and VSTORE held by
sources. At ss_cold the first version found no clock after 400 ns with VRECT
at 0.5 and 0.7 V, and a clock at 0.6 V only with the storage node at 0.6 V,
not at 1.46 V. The fit then refused the pump table and the bench failed
(signoff sim, model, ss_cold, schematic blocks).

Cause
-----
The deck started from the DC operating point, in which a ring oscillator sits
on its balance point with CLK and CLKB frozen. Nothing in a noiseless
transient pushes it off, so whether and when it starts depends on the
solver's step, not on the circuit. The product never starts there, because
VRECT rises from 0 V when RF arrives.

Fix
---
The pump runs ramp VRECT from 0 V to its level in 50 ns, so the enable
comparator and the ring start as they do on the chip. The ring then ran at
every level from 0.5 V at ss_cold. The window for the averages was also moved
to 1 to 3 us, because at ss_cold the output at 0.8 V and 1.94 V still moved by
0.6 uA between windows starting at 0.4 us. A level where the ring does not
start is still accepted, and gives the model the ring's minimum supply.
