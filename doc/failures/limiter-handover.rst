Limiter hand-over as VREF comes in
==================================

What failed
-----------
The first stack clamp (two diode-connected sg13_lv_nmos of W 40 um, L 10 um
over a switch) took its switch's gate from the hold inverter's vref_low, the
same node that releases the shunt's gate through XMSH. On the limiter_vref
testbench (rectifier alone, -3 dBm, no load, VREF ramped over 10 us,
schematic) VRECT rose to 2.38 V at tt, 2.45 V at ss_cold and 1.94 V at
ff_hot during the hand-over, with up to 1.22 V across a diode.

A VREF-valid comparator of VREF against half of VRECT, driving both the
switch and the hold, came next. It settled with VRECT at 1.21 to 1.23 V at
every corner, the shunt off and the stack half on, so the clamp with VREF was
lost for good.

Cause
-----
With the stack holding VRECT near 1 V, the hold inverter's weak PMOS flips it
at only 0.13 to 0.28 V of VREF, and slowly. As vref_low falls, the switch,
which must pass 100 uA, turns off well before XMSH lets go of the gate, which
it holds against only the amplifier's microamp. For a few microseconds
neither clamp works, and the rectifier charges the 20 pF reservoir towards
its open-circuit level.

The comparator removed the gap but made a balance point. Turning the stack
off lets VRECT rise faster than the shunt's gate slews up from 0 V over the
Miller capacitor, so half of VRECT passes VREF again, the comparator calls
VREF invalid, and the stack comes back. The loop rests where half of VRECT
equals VREF, 1.2 V.

Fix
---
The comparator now releases the shunt's gate at once but lets the stack go
slowly. Its output drives two inverters. The fast one (vref_low) releases
XMSH. The slow one has its pull-down starved to about 30 nA and a 0.1 pF
MIM capacitor on its output (stack_en), so the stack stays on for about 3 us
while the shunt's gate slews up. The comparator compares VREF with 0.43 of
VRECT plus a 40 mV offset from a 1:3 pair, and the stack devices are W 28 um,
so the stack holds the unloaded rectifier above the shunt's clamp. The shunt
then always has current to take when it is released, and the comparator's
flip point lies 50 to 90 mV under the reference. The record Limiter stack
clamp gives each attempt with its figures.
