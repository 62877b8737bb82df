Model agreement at ff_hot
=========================

The model row model_agree compares the model's net charging current into
VSTORE held at 2.0 V with that of the transistors (whole core, extracted
rectifier, -3 dBm, 10 uA on the rail, reset released), and allows 20%. It is
met at tt and ss_cold and missed at ff_hot. Every figure below is from
``signoff sim signoff/labhar.toml model --corner CORNER`` with the blocks on
the schematic and the rectifier extracted, unless the row says otherwise.

Attempts
--------

=====================================  ==========  ==========  ==========
Revision                               tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
1. Pump runs from the operating point  11.01 %     8.90 %      40.79 %
2. Pump runs from a VRECT ramp         10.94 %     0.50 %      40.79 %
3. Enable delay, more VRECT capacitor  not run     not run     42.3 to 44.1 %
=====================================  ==========  ==========  ==========

Revision 1 is the model as first built. Its pump runs started from the DC
operating point and averaged from 0.4 to 1.2 us. At ss_cold this needed the
ring's minimum supply at 0.8 V, because the ring did not start from its
balance point at lower levels (failure note Model pump runs started from the
ring's operating point).

Revision 2 ramps VRECT from 0 V in each pump run and averages from 1 to 3 us.
It brought ss_cold from 8.9% to 0.5% and left ff_hot where it was, because at
ff_hot the ring had started in every run already. Revision 2 is the one kept.

Revision 3 was tried on the model alone with the ff_hot parameters of
revision 2, and not run through the bench. The ring followed the enable
comparator after a delay (30 ns to start and 18 ns to stop, then 20 and 10 ns,
then 40 and 25 ns), and 10 pF more sat on VRECT. The model's current rose to
11.37 to 11.52 uA against 11.25 uA without delay, so we reverted it.

What the transistors do at ff_hot
---------------------------------

The reference run writes VRECT, CLK, the enable and the hold current to
``reference.dat`` in its run folder. Between 2.5 and 3.5 us at ff_hot the
enable is high 58% of the time, in bursts every 127 ns. Each burst carries
exactly three clock cycles of 24.2 ns (41 MHz) and then a 78.6 ns gap. VRECT
swings from 0.682 to 0.860 V around a mean of 0.744 V, far beyond the
comparator's own hysteresis (0.724 to 0.760 V at 2.0 V). The hold current
averages 8.1 uA.

The model agrees on the mean VRECT (0.742 V) but switches the ring every few
nanoseconds inside the hysteresis band, with the enable on 46% of the time.
Both deliver about the rectifier's 110 uA into the ring and the pump, so the
difference is in what the pump makes of it. Adding up the currents on VSTORE
(8.1 uA into the source, 11.8 uA into the LDO and the MCU, 1.4 uA into the bias
and the reset comparator, and 2.2 uA flowing back through the stopped pump
for 42% of the time), the pump in the transistors gives about 38 uA for each
unit of time the ring runs. The model's table gives 46 uA at 0.72 V, so about
17% of the output is lost in bursts. We take this to be the cost of restarting the ring
and the flying capacitors three cycles at a time. A table of steady runs
with a stiff VRECT cannot carry it, and revision 3 showed that a wider VRECT
swing alone does not either, because the pump's efficiency changes little
between 0.68 and 0.86 V.

A fourth revision would characterise the pump in bursts, with the enable
driven by a pattern of whole clock cycles, and give the model a charge lost
per restart. That was not done, so the row stays open with its best figure of
40.79% at ff_hot.
