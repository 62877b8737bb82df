Charge bench ramp too fast for the LDO and the reset comparator
================================================================

The first charge bench charged a 100 pF storage node. With the pump fed at
1.0 V through 100 ohm it reached 2.1 V in 4.1 us at tt, a ramp of about
0.5 V/us, and the reset had not released by then. The LDO's pass gate slews at
about 9 mV/us, so the rail followed the storage node up to 1.34 V. With
470 pF the ramp is about 0.2 V/us at tt, the reset releases at 8.8 us, and the
rail still peaks near 1.8 V, above the thin-oxide rating. The real storage
node is 10 nF charged by about 10 uA, a ramp near 1 mV/us that the LDO
follows, but a run that long does not fit a bench. The rail peak is printed
as rail_peak_v and is not a row.

The project row charge_release was written with a 60 us bound for the
100 pF run, which never released the reset, and it became 100 us, the length
of the run, with the 470 pF node.

The same run stopped with 'timestep too small' in the stage-1 isolation
well of the pump at 12.3 us, and two earlier runs stopped in the same diode.
The enable comparator was first suspected, but a scratch copy without the
end-of-run stop failed in the same way with the enable steady high, both
before and after hysteresis was added (see the note on the enable
comparator). The cause is the 2 ns maximum step of the bench: with a 1 ns
maximum step the copy ran the full 40 us at tt. The bench now limits the
step to 1 ns, and it still ends once the reset has released and the storage
node is past 2.1 V, which keeps the run short.
