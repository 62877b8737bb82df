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

The cell is 238.6 by 164.7 um (39,291 um2). From the bottom up it holds:

- the 20 pF reservoir as three 66.5 um MIM units side by side, with the
  shunt transistor beside the last one and a TopMetal1 VRECT bus along their
  top edge,
- the three hold capacitors, one under each of the first three pump stages,
- the eight diodes in a row, two for each stage, inside one substrate-tap
  ring,
- the four coupling capacitors, one above each stage, with RFIN on a Metal5
  bar along their top edge.

The limiter sits to the right of the pump, above the reservoir. Its NMOS row
lies below a channel of nine Metal3 tracks, and the resistor row and the
PMOS row lie above it. Pads below the channel reach their track on Metal2 and
pads above it on Metal4, so the two sides never short where they overlap in
x. The Miller capacitor sits above the PMOS row and a TopMetal1 spine on the
right joins its top plate, the VRECT track and the shunt drain to the bus.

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
each, in the order dummy, A, B, B, A, dummy. The 14 divider units and the 4
bias units stand side by side in one orientation, with a dummy at each end of
the divider and after the bias string. Every dummy is shorted to its rail
(NMOS and resistors to VSS, PMOS to VRECT), which LVS drops, so the schematic
carries no dummies.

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
tt       1.0546      0.840
ss_cold  1.0601      0.908
ff_hot   1.0474      0.763
=======  ==========  ===============

The planted fault ``tests/faults/merged_diode_wells.patch`` draws both diodes
of each stage in one n-well, which shorts a_k to o_k. LVS fails on it, as
``signoff run signoff/labhar_rect.toml --only faults`` shows.
