Rectifier limiter
=================

The limiter in labhar_rect is a controlled shunt. An rhigh divider takes
8/14 of VRECT (0.571) and a five-transistor error amplifier compares it with
VREF. When the tap rises above 0.6 V, the amplifier drives the gate of a
thick-oxide NMOS from VRECT to ground, so VRECT is held near 1.05 V. The
amplifier, its bias and the divider run from VRECT alone and draw a few
microamps. We chose the shunt over a plain stack of diode-connected NMOS after
the DC sweep below.

Plain stack sweep
-----------------

The limiter budget in the architecture (section Budgets) expects each
long-channel device to move about 0.15 V between ss_cold and ff_hot at
100 uA. If the moves of two devices add, a stack that gives 1.1 V at ss_cold
gives about 0.80 V at ff_hot, under the 0.9 V floor. We checked this with
``python3 scripts/limiter_sweep.py`` (and ``--stages 2 --width 120``), a DC
sweep of a current source into a stack of diode-connected sg13_lv_nmos with
L = 10 um and the bodies on VSS. VRECT in V, from the schematic:

======  =====  =======  =======  =======  =======
Stack   W um   Corner   50 uA    100 uA   200 uA
======  =====  =======  =======  =======  =======
2       40     ss_cold  0.892    1.087    1.358
2       40     tt       0.839    1.065    1.380
2       40     ff_hot   0.791    1.059    1.432
3       40     ss_cold  1.395    1.699    2.120
3       40     tt       1.314    1.666    2.154
3       40     ff_hot   1.241    1.656    2.234
2       120    ss_cold  0.632    0.753    0.914
2       120    tt       0.548    0.688    0.874
2       120    ff_hot   0.456    0.621    0.843
======  =====  =======  =======  =======  =======

Near 100 uA the devices sit close to their zero-temperature-coefficient point
(about 3 uA/um at L = 10 um), and the stack of two moves only 28 mV between
ss_cold and ff_hot, not 0.30 V. The corner spread is therefore not what rules
the stack out. The slope is. From 50 to 200 uA a stack of two moves by 0.47 to
0.64 V, and the current that the limiter must take is not fixed. With the
storage node at 3.3 V the pump takes almost nothing and the limiter must sink
the whole rectified current, about 100 uA at tt and more at ff_hot. With the
pump running, the rectifier settles near 0.73 V at tt and the limiter should
take nothing. A W = 40 um stack rises past 1.1 V above about 110 uA, while a
W = 120 um stack that clamps below 1.1 V at 200 uA already draws about 100 uA
at 0.7 V at tt, which is the whole output that the pump needs. No single
stack meets both cases, so we built the controlled shunt from the start.

Controlled shunt
----------------

======================  ===========================================  =====================
Part                    Devices                                      Reason
======================  ===========================================  =====================
Sense divider           14 rhigh units of W 0.5 um, L 50 um          about 0.5 uA at 1.05 V
Bias                    4 rhigh units into a W 2 um, L 2 um diode    about 1 uA tail
Input pair              sg13_lv_nmos W 1.5 um, L 2 um                gm/ID near 20
Mirror                  sg13_lv_pmos W 2 um, L 2 um                  headroom at 1.05 V
Shunt                   sg13_hv_nmos W 60 um, L 0.45 um, 6 fingers   500 uA at ss_cold
Compensation            cap_cmim 0.38 pF from VRECT to the gate      pole splitting
======================  ===========================================  =====================

The shunt is a thick-oxide device because the amplifier output cannot fall
below its tail node, about 0.3 V at ff_hot, where a thin-oxide shunt would
already conduct (see the failure note on the shunt leak). The capacitor from
VRECT to the shunt gate splits the poles of the loop and also lifts the gate
at once when VRECT jumps.

DC sweep of labhar_rect with a current forced into VRECT, RFIN on 50 ohm to
ground and VREF 0.6 V through 10 kohm, VRECT in V from the schematic:

=======  =======  =======  =======  =======  =======
Corner   25 uA    50 uA    100 uA   200 uA   500 uA
=======  =======  =======  =======  =======  =======
ss_cold  1.058    1.060    1.062    1.065    1.070
tt       1.051    1.053    1.056    1.059    1.065
ff_hot   1.039    1.043    1.046    1.051    1.058
=======  =======  =======  =======  =======  =======

Below the clamp the limiter draws, with VRECT forced:

=======  ========  ========
Corner   0.8 V     1.0 V
=======  ========  ========
ss_cold  1.2 uA    1.7 uA
tt       1.9 uA    2.6 uA
ff_hot   3.4 uA    6.1 uA
=======  ========  ========

In the frontend testbench (-3 dBm through the L-match, storage node held at
3.3 V, 2.4 us) the schematic gives:

=======  ============  ==================  ========
Corner   VRECT (V)     Largest diode (V)   CPU (s)
=======  ============  ==================  ========
ss_cold  1.061         0.944               180
tt       1.055         0.921               166
ff_hot   1.046         0.844               139
=======  ============  ==================  ========

At tt and ff_hot VRECT overshoots to about 1.13 V for a few hundred
nanoseconds during start-up. At ss_cold the loop is slower and VRECT reaches
about 1.3 V, which starts the ring against the 3.3 V storage node and sets off
a relaxation that ends near 1.4 us (see the failure note on the start-up
relaxation). The clamp and diode figures above are the settled average over the
last 300 ns and the largest voltage over the whole run.
