Rectifier over-voltage while VREF is low
========================================

What failed
-----------
The limiter_vref testbench runs the extracted rectifier alone at -3 dBm
through the L-match with no load, and ramps VREF from 0 to 0.6 V through
10 kohm over 10 us. While VREF is low the hold inverter keeps the shunt off,
as intended, so nothing limits VRECT. It climbs to the rectifier's
open-circuit level within about 3 us, and the largest diode voltage passes
the thin-oxide rating of 1.32 V at every corner.

=========  =========  ==========  ==============  ==========  ===========
corner     VRECT max  VRECT min   diode stress    shunt peak  VRECT end
=========  =========  ==========  ==============  ==========  ===========
tt         3.99 V     0.756 V     1.527 V         319 uA      1.054 V
ss_cold    3.80 V     0.869 V     1.549 V         232 uA      1.060 V
ff_hot     4.02 V     0.654 V     1.461 V         425 uA      1.047 V
=========  =========  ==========  ==============  ==========  ===========

The inverter flips at a VREF that depends on VRECT, because it runs from
VRECT: near 0.30 V at ff_hot, between 0.37 and 0.43 V at tt and between 0.43
and 0.49 V at ss_cold. The amplifier then turns the shunt fully on, which
pulls VRECT from above 3.3 V down to VREF/0.571 within a microsecond, with the
peak shunt current of the table. From there VRECT follows VREF up to the
clamp, so the lowest VRECT (once it has first passed 0.9 V) is set by the
VREF at the flip. Before the hold node comes up, in the first 0.2 us, the
shunt draws up to 53 uA at tt and 102 uA at ff_hot.

A 100 us ramp at tt, run with a 100 ps largest step, showed the same
sequence, with the flip between 0.33 and 0.36 V of VREF and VRECT down to
0.71 V after it. That step reads the rectifier's output about 20% low
(3.21 V at most, 1.295 V of diode stress), so its levels are not used here.

Cause
-----
The hold was added so that a low VREF cannot pin VRECT through the shunt. It
leaves the rectifier unclamped instead. With no load the rectifier's
Thevenin source (3.8 to 3.9 V behind about 35 kohm) sets VRECT, and every
thin-oxide device on VRECT (the diodes, the limiter's amplifier and the hold
inverter) sees close to 4 V.

Fix
---
A stack of two diode-connected sg13_lv_nmos (W 28 um, L 10 um) over an
NMOS switch now sits beside the shunt in labhar_rect. A comparator of VREF
against a tap of VRECT keeps the stack on and the shunt's gate held low while
VREF is not valid, and hands the clamp to the shunt once it is. With VREF at
0 V the extracted rectifier alone now settles at 1.09 to 1.19 V on the stack.
The hand-over took more than one attempt (failure note Limiter hand-over as
VREF comes in, record Limiter stack clamp), and the rows and runs are in the
design review's R27.
