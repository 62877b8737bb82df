Model agreement at ff_hot
=========================

The model row model_agree compares the model's net charging current into
VSTORE held at 2.0 V with that of the transistors (whole core, extracted
rectifier, -3 dBm, 10 uA on the rail, reset released), and allows 20%. It was
met at tt and ss_cold and missed at ff_hot by revisions 1 to 3, and revision 4
meets it at every corner. Every figure below is from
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
4. Pump table, whole-burst windows     13.63 %     0.91 %      1.13 %
=====================================  ==========  ==========  ==========

Revisions 1 to 3 averaged the reference from clock edge to clock edge between
2.5 and 3.5 us, and revision 4 over whole bursts of the enable between 1 and
2 us.

Revision 1 is the model as first built. Its pump runs started from the DC
operating point and averaged from 0.4 to 1.2 us. At ss_cold this needed the
ring's minimum supply at 0.8 V, because the ring did not start from its
balance point at lower levels (failure note Model pump runs started from the
ring's operating point).

Revision 2 ramps VRECT from 0 V in each pump run and averages from 1 to 3 us.
It brought ss_cold from 8.9% to 0.5% and left ff_hot where it was, because at
ff_hot the ring had started in every run already. Revision 2 was kept until
revision 4.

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

Revision 4: the pump over VRECT and VSTORE
------------------------------------------

The cause turned out to be revision 2's pump lines, not the bursts. Each
level was a line in VSTORE through two runs, and at ff_hot the
0.7 V level, run only up to 1.75 V, was used at 2.0 V, close to its no-load
level (failure note Model pump lines used past the pump's ceiling). The loss
in bursts inferred above came from those lines, and revision 4 shows no such
loss.

Revision 4 runs every pump level at six storage voltages from an empty node
to 2.8 VRECT, with the osc's storage port held at 0 V so that the ring runs
steadily, and interpolates bilinearly in VRECT and VSTORE / VRECT, clamped at
the grid's edges. The enable's own divider became a separate draw on VSTORE.
The reference now averages over whole bursts of the enable from 1 to 2 us
(the Chain model, Agreement with the transistors).

=======  ==========  ============  ==========  ==========  ==========
Corner   Model       Transistors   Error       Model duty  Ring duty
=======  ==========  ============  ==========  ==========  ==========
tt       +7.715 uA   +8.933 uA     13.63 %     1.000       0.697
ss_cold  +7.673 uA   +7.743 uA     0.91 %      1.000       1.000
ff_hot   +7.967 uA   +8.058 uA     1.13 %      0.591       0.570
=======  ==========  ============  ==========  ==========  ==========

Each corner is from ``MODEL_JOBS=3 signoff sim signoff/labhar.toml model
--corner CORNER --out build/sim/fm_CORNER`` on revision bf04baf. At ff_hot
the table gives about 41 uA at 0.745 V and 2.0 V, against 46 uA from the
revision 2 lines at 0.72 V. With the transistors' duty and the model's within
0.03 of each other and the currents within 1.2%, the runs show no cost per
ring restart worth a parameter. At tt the model got worse, from 10.94% to
13.63%, because its ring now runs without a break at 0.739 V while the
transistors burst around 0.756 V (the Chain model, Agreement with the
transistors). It is still inside the specification's 20%.

The burst characterisation that revision 3 pointed to (the enable driven in
whole clock cycles, and a charge lost per ring restart) was not run, because
after revision 4 no corner was over 20%.
