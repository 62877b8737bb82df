Rectifier layout
================

``layout/labhar_rect.py`` draws labhar_rect with gdstk and writes
``build/gds/labhar_rect.gds`` (``make layout``, also part of ``make build``).
The devices are the kit's PCells from the SG13_dev library, which KLayout
writes one at a time into ``build/gds/pcells/``. The script then places them,
adds gate bars, taps and wells, and wires them. The size of every device is a
named constant at the top of the script, so a later change in the harvest
study only needs new values there and in ``ip/labhar_rect.spice``.

.. image:: img/labhar_rect_layout.png

The plot is made by ``make layout-png`` (``layout/plot_rect.py``) from the
built GDS.

Floorplan
---------

The cell is 274.7 by 164.7 um (45,243 um2), as the script prints it. From
the bottom up it holds:

- the 20 pF reservoir as three 66.5 um MIM units side by side, with the
  shunt transistor and the stack clamp beside the last one and a TopMetal1
  VRECT bus along their top edge,
- the three hold capacitors, one under each of the first three pump stages,
- the eight diodes in a row, two for each stage, inside one substrate-tap
  ring,
- the four coupling capacitors, one above each stage, with RFIN on a Metal5
  bar along their top edge.

The limiter sits to the right of the pump, above the reservoir. Its NMOS row
lies below a channel of 14 Metal3 tracks, and the resistor row and the PMOS
row lie above it. Pads below the channel reach their track on Metal2 and
pads above it on Metal4, so the two sides never short where they overlap in
x. The Miller capacitor sits above the PMOS row and a TopMetal1 spine on the
right joins its top plate and the VRECT track to the bus.

Limiter
-------

The NMOS row holds, from the left, the amplifier pair, the comparator pair
(XMQ1, XMQ2), XMB with the two tails XMT and XMQT, the vref_low inverter's
XMVS and XMVN with the hold-off switch XMSH, and the stack enable's XMES and
XMEN. The PMOS row holds the amplifier load, the comparator mirror (XMQ3,
XMQ4), XMVP and XMEP. XMQ2 takes its gate from b2, the divider node two
units below the tap, which reaches the channel on a track of its own. Each
current limiter (XMVS, XMES) meets its inverter's source on a Metal1 bar, so
vref_s and stack_s have no track.

The stack clamp sits below the bus to the right of the shunt, with XMKS,
XMK2 and XMK1 from the left on one substrate-tap strip. XMK1 and XMK2 are
28 um tall and 10.7 um wide, so tap fingers rise from the strip on both sides
of each, and no part of their active is more than 6.4 um from a tap (rule
LU.b allows 20 um). The three carry Metal2 straps over their source and
drain strips, and k1 and k2 run on Metal2 from strap to strap. For the stack's current of
up to 150 uA, VRECT comes down from the bus on a 2.4 um TopMetal1 strap to a
via stack on XMK1's gate and drain, and the strip returns to the reservoir's
bottom plate through a via stack and a Metal5 bar.

XMKS sits under a gap of the NMOS row, so its gate wire runs straight up to
the stack_en track, and the shunt's gate wire passes the row the same way.
The 8 um enable capacitor XCSE sits left of XMKS. Its top plate lands on the
gate wire through a via stack, and its bottom plate lies on the Metal5 bar.

Wells and plates
----------------

Each diode is a 6-finger PMOS (10 um fingers) in its own n-well, and its own n-tap above the
gate bar joins the well to the gate and the drain on one Metal1 block. The
second diode of each stage is mirrored, so that both diodes meet the stage
node a_k at the top and the hold node o_k at the bottom. The first stage's
well sits below the substrate on each negative half-cycle, as the
architecture expects, and is no larger than the others. Six fingers keep
every part of the active within the kit's 20 um of its n-tap (rule LU.a), and
keep the extracted netlist at 48 diode devices, because every finger is a
device of its own in the benches.

Coupling capacitors have their bottom plate (Metal5) on RFIN. Hold and
reservoir bottom plates are on VSS, and Metal5 straps between the hold
capacitors join them to the reservoir's plates and, through via stacks, to
the tap ring.

Matching
--------

The amplifier pair and the mirror load are drawn as two half-width units
each, in the order dummy, A, B, B, A, dummy. The comparator mirror (XMQ3,
XMQ4) follows the load in the PMOS row in the same pattern and shares its
right dummy.

The comparator pair is ratioed on purpose. XMQ1 has a third of XMQ2's width,
which gives the comparator its offset of about 40 mV, and we want that offset
to hold across process gradients. Both devices are therefore built from eight
equal units of W 0.25 um and L 2 um, placed with a common centroid in the
order B, B, B, A, A, B, B, B (A for XMQ1, B for XMQ2) between two dummies of
the same size. LVS merges the parallel units back into XMQ1 and XMQ2.

The 14 divider units and the 4 bias units stand side by side in one
orientation, with a dummy at each end of the divider and after the bias
string. XMK1 and XMK2 also stand side by side in one orientation, with a tap
finger on each side. Every dummy is shorted to its rail (NMOS and resistors
to VSS, PMOS to VRECT), which LVS drops, so the schematic carries no
dummies.

Ports
-----

=======  ==========  ===========================================
Port     Layer       Where
=======  ==========  ===========================================
RFIN     Metal5      bar along the top of the coupling capacitors
VRECT    TopMetal1   bus along the top of the reservoir
VREF     Metal3      left end of its channel track
VSS      Metal1      left side of the diode tap ring
=======  ==========  ===========================================

Verification
------------

``signoff run signoff/labhar_rect.toml`` gives zero errors in the kit's
KLayout deck (density and antenna rules are not run on this cell) and an LVS
match with ``ip/labhar_rect.spice``, from which the estimated wire loads were
removed. The rect testbench (-3 dBm through the L-match, VREF 0.6 V through
10 kohm, no load) on the extracted layout gives these VRECT levels for the
row rect_clamp (at most 1.1 V), and the largest voltage across any diode:

=======  ==========  ===============
Corner   VRECT (V)   Diode max (V)
=======  ==========  ===============
tt       1.0545      0.825
ss_cold  1.0600      0.900
ff_hot   1.0473      0.744
=======  ==========  ===============

The planted fault ``tests/faults/merged_diode_wells.patch`` draws both diodes
of each stage in one n-well, which shorts a_k to o_k. LVS fails on it, as
``signoff run signoff/labhar_rect.toml --only faults`` shows.
