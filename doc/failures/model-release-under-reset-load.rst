Model release row blind to a weak pump
======================================

What failed
-----------
The planted fault that sizes the pump's flying capacitors at 1.9 pF instead
of 8 pF did not fail model_release. The model still released the reset after
1307 us at tt, 1878 us at ss_cold and 1350 us at ff_hot, all inside the
4160 us bound (signoff run, faults, model_charge at each corner, schematic
blocks). In the same runs the model's net charging current into 2.0 V with
the MCU running was +2.9, -2.1 and -1.8 uA.

Cause
-----
While the reset is asserted the MCU draws only 2 uA, so even a weak pump
lifts the node to the rising threshold. Once NRST rises the MCU draws its
full 10 uA, and at ss_cold and ff_hot the node then sags instead of rising.
At ff_hot the model held 1.878 V for the remaining 8.6 ms of the run, so the
MCU would run at the edge of the falling threshold. The charge record ended
at the release and could not see this.

Fix
---
The charge run now continues after the release with the MCU at 10 uA, and
the release counts only if the storage node then passes 2.1 V, the store
row's level, within 1 ms. That is five times what the store row's 5 uA needs
to lift 10 nF from 2.0 to 2.1 V. The transistor charge testbench already ends
only once the node is past 2.1 V with the reset released. A node that falls
back or stalls fails the row with the level it reached.
