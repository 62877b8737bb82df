Store testbench operating point with the reference off
======================================================

What failed
-----------
The store testbench holds the storage node at 2.1 V from the start and gives
the rail only a node set. At ff_hot the operating point failed outright
(gmin and source stepping, then the transient operating point). With a node
set on VRECT it converged, but with the rail at 1.376 V. After the enable
divider was changed, the same deck found the rail at 1.360 V and the run was
voided by its own check, because the rail fell by 13.6 mV over the window.

Cause
-----
The self-biased reference has a second state with no current, and the LDO's
pass device is then held only by leakage. The operating point can land there
when nothing starts the reference, which in the product is the storage ramp.
A rail that starts high drains into the 10 uA load at about 33 mV/us, so it
is still far from 1.2 V after 3.5 us.

Fix
---
The testbench sets node sets on NBIAS, PBIAS and VCASC and on the LDO's gate,
feedback, tail, mirror and drain nodes, taken from the typical operating point.
The operating point then finds the rail at 1.1999 V at ff_hot. The check on
the rail's drift over the window (at most 3 mV) stays, so a wrong state still
voids the run rather than giving a figure.
