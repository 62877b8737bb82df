Rectifier shunt leaks at ff_hot
===============================

What failed
-----------
The first limiter used a thin-oxide shunt (sg13_lv_nmos, W 8 um, L 0.5 um)
driven straight from the error amplifier. In a DC sweep of the limiter with a
current forced into VRECT, VRECT sat at 0.91 V with 50 uA at ff_hot, well below
the clamp, while tt and ss_cold held 1.03 to 1.06 V from 50 to 500 uA.

Cause
-----
The five-transistor amplifier cannot pull its output below its own tail node,
which sits at VREF minus one gate-source voltage, about 0.3 V at ff_hot. The
thin-oxide shunt already conducts about 6 uA/um at that gate voltage, so it
drew about 50 uA with the amplifier fully off.

Fix
---
The shunt is now a thick-oxide sg13_hv_nmos (W 60 um, L 0.45 um). Its threshold
near 0.7 V keeps it off at 0.3 V, and the amplifier still reaches about 0.95 V
of gate drive at the clamp, which gives about 9 uA/um at ss_cold. The same
sweep then gives 1.04 to 1.07 V from 50 to 500 uA at every corner, and the
limiter draws 6 uA at 1.0 V at ff_hot.

Run
---
Schematic DC sweep of labhar_rect with RFIN on 50 ohm to ground, VREF 0.6 V
through 10 kohm and a current source from 0 to 500 uA into VRECT, at ss_cold,
tt and ff_hot, in the rectifier's scratch folder (shunt_<corner>.sp).
