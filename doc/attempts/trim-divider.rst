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
the harvest, rail and ripple rows had no figure there. There was no time left
to give the chain's start the node sets that the store bench uses, and the
tree stays in ``ip/labhar_ldo.spice`` until that run passes.
