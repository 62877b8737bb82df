Chain and frontend operating points on the current rectifier
============================================================

What failed
-----------
On the revision whose rectifier splits the reservoir, puts the coupling
capacitors' bottom plate on RFIN and holds the shunt off until VREF is up,
the operating point of the chain and chain_m6 testbenches fails at ff_hot and
that of the frontend testbench fails at ss_cold (gmin and source stepping,
then the transient operating point). It fails the same way with the first-cut
osc put back in the same decks, so the enable divider is not the cause.

A chain testbench that held the storage node at 1.8 V through a switch opening
at 1 ns, with node sets on the bias and LDO, converged only through the
transient operating point, with the rail at 1.26 V. Its run gave
store_rise_mv 2.167, ripple_mv 12.26 and rail_err_pct 3.95 at ff_hot (signoff
sim, chain, ff_hot, schematic), because the rail was still falling towards
1.2 V. That testbench was not kept.

Fix
---
The decks were left as they were. Once every testbench that holds the
rectifier took its extracted netlist in place of the schematic, the operating
points of chain and chain_m6 at ff_hot and of frontend at ss_cold converged
through ngspice's own steps, and the rows met there in the whole signoff run
that the README names. The extracted netlist lacks the schematic's estimated
wire loads, which are lumped capacitors on the diode nodes, so we take it
that these were what stalled gmin stepping. That cause was not isolated by a
run of its own.

The frontend testbench failed again at the crossing ss_cold_lowres, which is
described in Frontend operating point at a cold crossing.
