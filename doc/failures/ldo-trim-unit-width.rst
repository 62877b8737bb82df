Trim divider units of 1 um width
================================

What failed
-----------
The LDO's trim now shorts groups of 8, 4, 2 and 1 units in the divider's top
leg. With units 1 um wide, the worst of 30 mismatch samples of the trim
testbench rose to 0.316% at tt, and the step between codes spread from 0.39
to 0.63% (schematic, ``signoff sim`` of the trim bench with 30 samples).

Cause
-----
Going from code 7 to code 8 swaps 15 units at once, so the step there carries
the mismatch of 15 small resistors.

Fix
---
Units 3 um wide bring the step spread back to that of the old tap tree (0.46
to 0.56%), and the worst trimmed sample to 0.263% at tt. Without the half-unit
added to the last unit of each group, the switches' on-resistance also made the
steps uneven (0.44 to 0.59%), so each group carries it.
