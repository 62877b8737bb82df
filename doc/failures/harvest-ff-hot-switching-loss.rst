Harvest at the reset threshold lost at ff_hot
=============================================

What failed
-----------
With the storage node held at 2.1 V, the MCU's 10 uA on the rail and the
reset released, the first cut's chain gave -0.86 uA into the storage node at
ff_hot (signoff sim, store, ff_hot, schematic), against +6.22 uA at tt and
+7.53 uA at ss_cold. The reset would therefore never release under load at
ff_hot. The chain bench did not show it, because it starts the storage node at
1.8 V.

Cause
-----
The rectifier is not short of current at ff_hot. Held at 0.7 V it gives
111 uA there, against 93 uA at tt. The pump, driven by a ring at 36 MHz,
pulled VRECT down to the enable threshold (0.741 V at 2.1 V), which left
only about 120 mV of headroom above VSTORE/3 across the two stages. At that
level the pump delivered 12.4 uA from 110 uA, and the rest went into the
ring, the clock drivers and the bottom plates.

Fix
---
The enable comparator's ratio was raised from 0.353 to 0.370 with one more
rhigh unit (XRU, 32 um) at the top of the supply divider. The ring now stops
at 0.777 V with the storage node at 2.1 V, so under load VRECT sits higher
and each clock cycle carries more charge for the same loss. Halving the ring's
bias current helped as much at tt and ff_hot but slowed the ring at ss_cold
below what the pump testbench needs (see the failure note on the slow ring at
ss_cold). The figures of both attempts are in the harvest attempt record.
