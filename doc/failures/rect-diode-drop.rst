Rectifier diodes too narrow
===========================

What failed
-----------
With pseudo-Schottky diodes of W 20 um and L 0.13 um, the rectifier at tt needed
about 460 uW of RF input to hold VRECT near 1.0 V with the 80 uA pump load,
an efficiency near 17%. The L-match then leaves almost nothing of the 500 uW
available at -3 dBm for the limiter or for a heavier pump.

Cause
-----
Every one of the eight diodes carries the full load current in short pulses,
so the chain loses about 8 x I x Vd against I x VRECT delivered. With a
thin-oxide PMOS threshold near 0.45 V the conduction drop Vd was about 0.5 V
at the pulse currents, which bounds the efficiency near 1 / (1 + 8 x 0.5).

Fix
---
The diodes are now W 60 um (12 fingers). At 1.0 V and 80 uA the input power
falls to 380 uW (20.6%). Doubling again to W 120 um gained only about one
point at 0.9 V and halved the input resistance, so the match would need a
higher Q. Longer channels do not help because the current at a given drop
falls with L in this range (0.13 to 2 um swept at tt). The efficiency stays
below the 30% that the power budget assumed, which is reported with the
frontend figures.

Run
---
Schematic transient runs at tt of labhar_rect driven by an ideal 915 MHz sine
at RFIN with 12.5 kohm on VRECT, the same deck that scripts/lmatch.py writes,
at W 20, 30, 60 and 120 um.
