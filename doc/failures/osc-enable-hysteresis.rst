Enable comparator without hysteresis
====================================

What failed
-----------
The ring's enable comparator had a single threshold (VRECT = 0.353 VSTORE),
so near that level any ripple on VRECT or VSTORE could switch the ring on
and off at a high rate. The frontend testbench also saw the enable toggle
during the start-up overshoot of VRECT at ss_cold.

Fix
---
XRH (85 kohm, 4% of the supply divider) now sits between VRECT and the top of
the supply divider, and the thin-oxide PMOS XMH shorts it while the ring runs
(gate on en_b). The turn-off threshold is unchanged within 0.3%. Once the ring
has stopped, the tap is 4% lower, so the ring starts again only when VRECT is
about 30 to 35 mV higher. A 5 fF wire load on the new node (XCWH) was needed
because without it the operating point of the frontend testbench at ss_cold
failed in the pump's isolation well (xpump.xiso1).

Schematic DC sweeps of the storage node up and down at a fixed VRECT give:

=======  =====  ===================  ====================
Corner   VRECT  Ring stops (VSTORE)  Ring starts (VSTORE)
=======  =====  ===================  ====================
tt       1.0 V  2.865 V              2.767 V
tt       0.8 V  2.276 V              2.199 V
ss_cold  1.0 V  2.849 V              2.748 V
ss_cold  0.8 V  2.262 V              2.184 V
ff_hot   1.1 V  3.195 V              3.121 V
=======  =====  ===================  ====================

In a scratch copy of the pump testbench's open-circuit copy at tt (VRECT from
1.0 V through 100 ohm, 0.5 pF storage node), the ring stopped at VSTORE
2.878 V, started again at 2.749 V and stopped at 2.893 V, with no chatter at
either edge.

Charge testbench timestep failures
----------------------------------
The 'timestep too small' stops of the charge testbench in
xpump.xiso1.xdnwpsub (douter) are not caused by the enable. A scratch copy of
the charge testbench at tt without its end-of-run stop failed at 12.3 us with
the old comparator and at 11.8 us with the new one. In both runs the enable
was steady high and the storage node was at 2.48 to 2.52 V, well below the
turn-off level near 2.85 V. With `.options rshunt=1e12` the run went on to
19.1 us and failed in the same diode at 2.79 V, still with no enable edge.

With a 1 ns maximum step (`tran 1n 40u 0 1n`) the same copy ran the full
40 us without a failure (602 s of CPU). The ring stopped at 24.2 us with
VSTORE at 2.833 V and VRECT at 0.980 V (200 ns average under the pump's
load), started again at 28.5 us at 2.760 V and 0.999 V, and then repeated
the same cycle (33.5 us and 37.9 us). There was no chatter at any edge.
