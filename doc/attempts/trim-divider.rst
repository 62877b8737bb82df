LDO trim with fewer devices
===========================

The LDO's 4-bit tap tree and its inverters are 68 of the 279 MOS in every
whole-core run, and they are static there. We tried a trim that shorts groups
of 8, 4, 2 and 1 units of 6 kohm (3 um wide) in the divider's top leg with
four sg13_lv_pmos switches (w 4u, l 0.13u) at the rail end, gated straight by
TRIM[3:0]. The last unit of each group was 0.5 kohm longer, the switch's
on-resistance at tt.

``signoff sim`` of the LDO benches at tt, ss_cold, ff_hot and the four
crossings kept every row met (worst trimmed sample of 30 at 0.283%, pm_light
54.67 deg at ff_hot, cold start-up peak 1.3021 V, release dip 115.5 mV), and
those benches ran 52 to 71% faster. With the whole core, osc at three
corners, store at three corners, model at tt (13.39%), idle and frontend at
tt gave the same figures as the tree. The chain bench at ff_hot then stopped
in its operating point (transient operating point, time step too small), so
the harvest, rail and ripple rows had no figure there.

Second attempt: the same divider, with the chain's start given node sets on
the rail, the bias lines and the LDO's inner nodes (``benches/chain.inc``),
at the values that the tree's chain start reaches at ff_hot. A deck of the
chain's start alone (its first 0.2 ns, printing the nodes at t = 0) with the
12-finger rectifier reproduced the stop with the divider and no node sets at
ff_hot, and with node sets it landed on the tree's point: rail 1.2007 V
against 1.1999 V, pass gate 1.2977 V against 1.2977 V. At tt and ss_cold
the divider landed on the same point with and without node sets. ``signoff
sim`` of the chain at ff_hot with the divider then ran whole and gave a
storage rise of 1.613 mV, as the tree, and a rail error of 0.21%. The
divider is now in ``ip/labhar_ldo.spice``, and the README (This revision)
gives the whole CI run with it.
