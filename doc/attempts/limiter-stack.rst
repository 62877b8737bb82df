Limiter stack clamp
===================

The shunt limiter needs VREF, and VREF is made from the harvest, so RF
arrives first. The specification's stack of diode-connected sg13_lv_nmos now
clamps VRECT until VREF is valid and then hands the clamp to the shunt. The
row that took more than one attempt is limiter_ramp_vrect, the highest VRECT
of the rectifier alone at -3 dBm with no load while VREF ramps in over 10 us.
Each attempt below is a run of the limiter_vref testbench at the three
corners, figures at tt / ss_cold / ff_hot.

Stack size
----------

The project's stack sweep (``make limiter``, record Rectifier limiter) gives
two devices of W 40 um, L 10 um at 1.06 to 1.09 V for 100 uA. The unloaded
rectifier delivers less than that, so we swept the width against the
rectifier's Thevenin fit at each corner (``benches/rect_thevenin.inc``),
VREF at 0 V, RF quiet, schematic:

======  ========  ========  ========
W um    tt        ss_cold   ff_hot
======  ========  ========  ========
40      0.996 V   0.979 V   1.038 V
32      1.077 V   1.047 V   1.131 V
28      1.127 V   1.090 V   1.191 V
24      1.189 V   1.143 V   1.261 V
======  ========  ========  ========

Shorter devices (L 1 to 6 um at the same level) did not narrow the 80 to
100 mV spread, which comes from the rectifier's current (65 uA at ss_cold,
87 uA at ff_hot) more than from the devices.

Attempts
--------

1. W 40 um, switch gate on the hold inverter's vref_low. VRECT 2.38 /
   2.45 / 1.94 V and diode stress 1.14 / 1.22 / 0.95 V (schematic). The
   switch turned off before XMSH released the shunt's gate (failure note
   Limiter hand-over as VREF comes in).
2. W 40 um, a comparator of VREF against half of VRECT driving the switch
   and the hold. VRECT settled at 1.22 / 1.21 / 1.23 V with the shunt off
   and the stack half on (schematic).
3. W 40 um, the same comparator with a fast release of the hold and a slow
   release of the stack (starved pull-down into an 8 um MIM). VRECT 1.058 /
   1.145 / 1.069 V on the schematic and 1.082 / 1.227 / 1.084 V on the
   extracted layout, diode stress up to 0.940 V. At ss_cold the stack held
   VRECT at 0.98 V, under the shunt's 1.06 V, so the shunt's gate sat at the
   amplifier's output floor when the stack let go and VRECT overshot while
   it slewed up.
4. As 3 with a 12 um MIM, a release twice as slow. VRECT 1.131 / 1.296 /
   1.075 V (extracted). The stack now let go after VREF had reached 0.6 V,
   with the gate again at its floor. Dropped.
5. W 28 um, so that the stack sits above the shunt's clamp at every corner,
   and the comparator on b2 (0.43 of VRECT) with a 1:3 pair, so that it
   still flips below 0.6 V with VRECT at 1.19 V. On the schematic VRECT
   peaks at 1.14 / 1.10 / 1.22 V. On the extracted layout (CI run of
   revision adaa4fa) it peaks at 1.141 / 1.103 / 1.219 V with diode stress
   0.845 / 0.909 / 0.785 V, the ff_hot peak being the stack's own level
   before VREF arrives, and the hand-over comes at VREF 0.537 / 0.529 /
   0.568 V. Kept.

The stack releases about 3 us after the hand-over, which at ff_hot is after
the end of a 10 us ramp, so the testbench now runs 3 us past the ramp
instead of 1.5 us. Its first CI run with 1.5 us voided ff_hot, because
VRECT still moved there.
