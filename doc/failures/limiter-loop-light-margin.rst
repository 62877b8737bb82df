Limiter loop margin at light shunt current
==========================================

What failed
-----------
The limiter loop testbench feeds the extracted rectifier from its loaded
Thevenin source at each corner with RF quiet and breaks the loop by the
return ratio at the amplifier's input. With no pump load the whole Thevenin
current flows in the shunt and the margin is 59 to 61 degrees. With a DC
sink taking all but 5 uA of the shunt's current, the margin is 37.4 degrees
at tt and 38.5 degrees at ss_cold, against 45 degrees. At ff_hot it is 64
degrees, because the hot shunt leaks and the loop's DC gain falls to 11 dB.

=========  ==============  ==============  ==============  ==============
corner     heavy margin    heavy crossing  light margin    light crossing
=========  ==============  ==============  ==============  ==============
tt         60.0 deg        2.04 MHz        37.4 deg        1.25 MHz
ss_cold    61.3 deg        1.55 MHz        38.5 deg        1.07 MHz
ff_hot     58.9 deg        2.71 MHz        64.1 deg        1.35 MHz
=========  ==============  ==============  ==============  ==============

A second break at tt, with a 1 GH inductor between the tap and the input
pair's gates and the test signal through 1 F, gave 59.1 and 37.5 degrees at
2.17 and 1.22 MHz, so the figures are not an artefact of driving VREF.

Cause
-----
The loop has its first pole near 90 kHz and a second one near 1 MHz. The
Miller capacitor splits the gate and VRECT poles in proportion to the shunt's
gain, which is gm of the shunt times the 35 kohm source resistance. At 5 uA
the shunt is near its threshold and that gain is about 4, so the capacitor
does little and the second pole sits below the crossover. Without the
capacitor the margins are -39 and -10 degrees at tt.

Fix
---
The Miller capacitor is now 24 by 24 um instead of 16 by 16 um (576 um2, one
MIM unit). The crossover then falls below the second pole at light current,
and the extracted margins are:

=========  ==============  ==============  ==============  ==============
corner     heavy margin    heavy crossing  light margin    light crossing
=========  ==============  ==============  ==============  ==============
tt         77.2 deg        1.02 MHz        57.5 deg        0.74 MHz
ss_cold    77.6 deg        0.77 MHz        60.0 deg        0.61 MHz
ff_hot     77.0 deg        1.37 MHz        77.3 deg        0.81 MHz
=========  ==============  ==============  ==============  ==============

The attempts and the clamp figures are in the attempt record "Limiter loop
compensation".
