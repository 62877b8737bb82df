Model pump lines used past the pump's ceiling
=============================================

What failed
-----------
The model row model_agree gave 40.79% at ff_hot (model +11.25 uA against
+7.99 uA on the transistors at 2.0 V) while tt and ss_cold were within 11%
(signoff sim, model, blocks on the schematic, rectifier extracted).

Cause
-----
Each pump level was a straight line in VSTORE through two runs, at VSTORE =
VRECT and at 0.95 VRECT / k_start. At ff_hot VRECT sits near 0.74 V, so 60%
of the figure came from the 0.7 V level, which was run only up to 1.75 V and
then used at 2.0 V. There the pump is close to its no-load level of about
2.1 V, and its output falls much faster than the line. The line's
open-circuit level at 0.8 V was 2.95 to 3.32 V, above the two-stage pump's
ideal ceiling of 3 VRECT = 2.4 V.

Fix
---
Every level is now run at six storage voltages, as fixed multiples of VRECT
from an empty node to 2.8 VRECT, just past the ratio at which the enable stops
the ring. The model interpolates bilinearly between the runs and clamps at
the grid's edges, so no line is used outside the points it was fitted on. At
ff_hot the model then gave +7.97 uA against +8.06 uA on the transistors, an
error of 1.13% (Chain model, Agreement with the transistors).
