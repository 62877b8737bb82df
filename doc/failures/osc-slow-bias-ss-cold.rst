Ring bias halved, pump testbench short of cycles at ss_cold
===========================================================

What failed
-----------
To cut the switching loss at ff_hot we doubled the ring's bias resistor XRB
(110 um to 220 um of rhigh), which roughly halves the clock at every corner.
The store testbench improved to +10.81 uA at tt and +7.86 uA at ff_hot, but
the pump testbench at ss_cold stopped with "the clock did not complete eight
cycles after settling" (signoff sim, pump, ss_cold, schematic). The ring ran
below about 5.7 MHz from its stiff 0.8 V supply, and pump_iout, which needs
13.5 uA into 1.8 V, had been 20.5 uA at 9.8 MHz.

Cause
-----
The ring's frequency spread across corners is 4.5x, and ss_cold is already the
slowest. A bias change that is the same at every corner takes ss_cold below
the frequency at which the pump can carry its current.

Fix
---
XRB stays at 110 um. The harvest was closed through the enable ratio instead
(see the failure note on the harvest lost at ff_hot).
