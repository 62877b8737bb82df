Idle operating point failed with a forced rail
==============================================

The first idle run at tt held the storage node at 2.5 V with a source and set
the rail to 1.2 V with an initial condition. The operating point failed
(gmin and source stepping, then the transient operating point), and the run
gave no figure. Without the rail's initial condition the operating point
converges with the rail at 1.1999 V and VRECT at 0.47 V.

The same bench first lost its after-RF figures, because ngspice's ``reset``
starts a new plot for the second run. The deck now reads them from plot
tran1. The fixed run at tt gave 7.4 uW after RF and 7.3 uW with no RF ever.
