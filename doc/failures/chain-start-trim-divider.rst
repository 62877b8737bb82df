Chain start at ff_hot with the trim divider
===========================================

What failed
-----------
With the LDO's tap tree replaced by the switched divider, the chain bench at
ff_hot stopped before its first time point: gmin and source stepping failed,
and the transient operating point ended on "timestep too small" in the
pump's isolation diode (``signoff sim signoff/labhar.toml chain --corner
ff_hot``, schematic with the extracted rectifier). A deck of the chain's
start alone, its first 0.2 ns, gave the same stop.

Cause
-----
The chain's start fixes only the storage node, the reset's hold node and
NRST, and leaves the LDO's and the bias's nodes to the search. With the
divider in place of the tree, the search at ff_hot no longer reached a point
and its transient fallback stopped in the pump's isolation diodes. Why the
tree's start converged and the divider's did not was not traced further.

Fix
---
``benches/chain.inc`` sets node sets on the rail, NBIAS, PBIAS, VCASC and the
LDO's inner nodes at the values that the tree's start reached at ff_hot. The
start deck then landed at ff_hot on the tree's point (rail 1.2007 V against
1.1999 V, pass gate 1.2977 V against 1.2977 V), and at tt and ss_cold on the
same point with and without them. The whole chain run at ff_hot gave a
storage rise of 1.613 mV, as the tree.
