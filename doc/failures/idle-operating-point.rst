Idle operating point failed with the storage node held at 2.5 V
===============================================================

The first idle bench held the storage node at 2.5 V with a source from the
start and set the rail to 1.2 V with an initial condition. The operating
point failed (gmin and source stepping, then the transient operating point),
and the run gave no figure. Without the rail's initial condition it converged,
with the rail at 1.1999 V and VRECT at 0.47 V, until hysteresis was added to
the ring's enable comparator. Then it failed again in the whole signoff run
(idle, tt). Scratch operating points with gmin, iteration limits or node sets
either failed or found a wrong state (the rail at 1.79 V).

The bench no longer asks for that operating point. The storage source ramps
from 0 V to 2.5 V in 500 us, slower than the LDO slews, as in the startup
bench, and then holds it. The state with no RF ever is read just before the RF
burst at 800 us, and the state after RF 3 us after the burst ends, both in one
run. At tt (signoff sim, idle, schematic) the no-RF state has VRECT at 1.8 mV
over 690 to 700 us and 0.9 mV over 790 to 800 us and draws 6.18 uW. After RF,
VRECT sits at 0.495 V and the macro draws 7.43 uW, the figure of the row. The
direct operating point had found VRECT at 0.47 V with no RF, a state that the
ramp never reaches.

The first version of the bench also lost its after-RF figures, because
ngspice's ``reset`` starts a new plot for a second run. The one-run bench has
no such step.
