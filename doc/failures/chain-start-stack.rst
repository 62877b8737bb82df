Chain start at ss_cold with the limiter's stack
===============================================

What failed
-----------
The first CI run with the stack clamp and its VREF-valid comparator (revision
53e17a6) gave no figure for chain and chain_m6 at ss_cold. Gmin stepping,
source stepping and ngspice's transient fallback all failed on the operating
point, the transient fallback with a time step too small, so the rows harvest,
rail_hold and ripple had no value there. The same run voided limiter_vref at
ff_hot, as the record Limiter stack clamp describes.

Cause
-----
Without RF the operating point has VRECT near 0 V, where the new comparator,
the two inverters and the stack's switch all sit near their thresholds with
almost no current. The chain testbench gave the bias and LDO nodes node sets
but left VRECT free, and at ss_cold the search no longer found its way
through the limiter.

Fix
---
chain.inc gives VRECT a node set at 0 V, its no-RF level, as the store
testbench already did. In a scratch deck of the chain's start, the node set
on VRECT alone let dynamic gmin stepping converge with the rail at
1.1997 V, while node sets on the comparator's nodes as well, or initial
conditions on them, still failed. With it chain and chain_m6 ran at ss_cold
(store rise 1.602 mV, rail error 0.119 %, stretch storage rise -1.216 mV,
schematic with the extracted rectifier), against 1.603 mV, 0.122 % and
-1.212 mV in the CI run of revision feb29b6.
