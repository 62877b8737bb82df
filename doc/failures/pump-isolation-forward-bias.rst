Pump isolation wells forward-biased at first power-up
=====================================================

The first cut tied the deep n-well of both isolated p-wells to VSTORE.
At first power-up VSTORE starts at 0 V while the p-wells sit at VRECT and
at the stage-1 output, so the p-well to deep n-well junction was forward
biased. The kit's isolbox model is built for reverse bias only, and the
osc testbench at tt (VRECT ramped to 1.0 V in 200 ns, VSTORE on 1 nF from
0 V) stopped at 190 ns with a timestep too small on the stage-1 flying
node. On silicon the same junction would inject into the substrate through
the vertical PNP.

Each deep n-well is now tied to its own p-well, which is the stage input
(VRECT for stage 1, the middle node for stage 2). The well junction then
sits at zero bias in every state, and the deep n-well to substrate junction
is reverse biased by the stage input. The same osc run then gave 29
full-swing cycles in 2 us on the schematic.
