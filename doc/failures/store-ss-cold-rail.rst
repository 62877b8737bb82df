Store testbench at ss_cold with the rail out of regulation
==========================================================

What failed
-----------
The store testbench holds the storage node at 2.1 V and averages the net
charging current. At ss_cold its run on the revision before the whole-burst
windows gave 7.53 uA with the rail at 1.073 V, 11% under 1.2 V, and the run
was not voided, because the testbench checked only the rail's drift over the
window (0.24 mV). The figure was printed in the README's results table as
met. With the rail regulating, the same corner gives a lower current (see
the README's store comparison).

Cause
-----
The DC operating point failed, and ngspice's transient fallback stopped with
the LDO still short of regulation. The node sets on the bias and LDO nodes
come from the typical corner. A separate operating point of the same deck at
ss_cold with the node held at 1.9, 2.05, 2.1 and 2.2 V put the rail at 1.124,
1.100, 1.092 and 1.083 V, and only at 2.0 V at 1.1997 V. From that state,
with the RF off, a transient brings the rail to 1.1976 V after 100 us, so it
is a start-up state of the testbench and not a second state of the LDO. The
model's slow storage ramp finds the rail at 1.188 V when it passes 2.1 V at
ss_cold.

Fix
---
The testbench's operating point is now a 500 us transient with no RF
(``optran 0 0 0 0.1u 500u 0``), which puts the rail at 1.19973 V at ss_cold in
8 s of CPU time, and the run is void when the rail at the end of the window
is more than 1% from 1.2 V.
