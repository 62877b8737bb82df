First rectifier drawing fails DRC
=================================

What failed
-----------
The first GDS from ``layout/labhar_rect.py`` matched in LVS but had 57
errors in the kit's KLayout deck: 52 of M2.c1, 4 of M1.b and 1 of M2.b.

Cause
-----
The Via1 array on each flipped diode's cathode was drawn over the whole
cathode block, past the Metal2 bar that it lands on, so its upper vias had no
Metal2 enclosure (M2.c1). The tap ring's Metal1 was drawn side by side, each
side shrunk by 0.03 um, which left 0.06 um notches at the inner corners
(M1.b). The gate pad of the 0.5 um shunt-hold switch reached only 0.44 um
past its drain, so the two Metal2 stubs ran 0.14 um apart (M2.b).

Fix
---
The Via1 array is limited to the Metal2 bar, the ring's Metal1 is drawn as
four overlapping sides, and that gate bar reaches 1.0 um past the drain.

Run
---
``signoff run signoff/labhar_rect.toml --only drc,lvs`` on the drawn layout,
before and after the fix.
