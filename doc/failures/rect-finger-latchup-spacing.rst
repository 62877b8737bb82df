Rectifier diodes of three 20 um fingers
=======================================

What failed
-----------
To cut the extracted rectifier's device count, the diodes were first drawn as
3 fingers of 20 um instead of 12 fingers of 5 um. The kit's DRC then reported
8 errors of rule LU.a (P+ active in an n-well at most 20 um from an n-tap),
one for each diode.

Cause
-----
Each diode has its n-tap above the active only, so the far end of a 20 um
finger sits more than 20 um from it.

Fix
---
Four fingers of 15 um keep every part of the active within reach of the tap.
DRC and LVS are clean, and the rect testbench gives rect_clamp 1.0544,
1.0599 and 1.0473 V (tt, ss_cold, ff_hot) against 1.0545, 1.0600 and
1.0474 V before (extracted layout, ``signoff run signoff/labhar_rect.toml``).

The committed drawing is back at 12 fingers, because the 4-finger rectifier
moved the chain model's agreement past its limit (record Rectifier diodes in
fewer fingers).
