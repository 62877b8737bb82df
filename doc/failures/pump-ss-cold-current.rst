Pump current at ss_cold through the rectifier's output resistance
=================================================================

At ss_cold with the rectified supply at 0.8 V behind 3 kohm, the pump
delivers about 5 uA into 1.8 V, against 13.5 uA needed. The scratch runs
that showed it (schematic, osc and pump, VSTORE held at 1.8 V) read a ring
frequency of 7.6 to 8 MHz and VRECT sagging to 0.70 V under a 30 uA input
current.

The switches are not the limit. Doubling the thick-oxide widths (NMOS 80 um,
PMOS 240 um) gave 4.8 uA and halving them gave 5.2 uA, because each stage
already adds close to its full clock swing. The loss is the supply. The pump
draws three times its output current, so the 3 kohm source looks like
27 kohm at the output, on top of the pump's own 16 kohm. With VRECT at
0.70 V the open-circuit output is only about 2.1 V, which leaves 0.3 V
across roughly 43 kohm.

The rectifier's own figures settled it. Its limiter holds VRECT at the
clamp with under 40 ohm of output resistance (shunt sweep, ff_hot worst),
and at -3 dBm it can supply about 70 uA at the clamp at ss_cold (Thevenin
fit, 3.90 V behind 40.8 kohm). The pump and osc benches now feed the pump
through 100 ohm, and the pump bench at ss_cold then gave iout_ua = 20.5
against the 13.5 uA row (signoff sim, pump, ss_cold, schematic).
