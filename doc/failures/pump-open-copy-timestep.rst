Open pump copy stops on its isolation diode at ss_cold
======================================================

With the open-output copy simulated on its own (Pump testbench past its
time-out with two rings in one run), the pump testbench at ss_cold with
vrect at 1.1 V stopped at 0.69 us with a timestep too small in
``xpumpopen.xiso1.xdnwpsub``, the deep n-well to substrate diode of the first
stage's isolation box (``signoff sim signoff/labhar.toml pump --corner
tt,ss_cold,ff_hot --at vrect=1.1 -j 3 --out build/sim/pump_r4``). The open
output had just peaked at 3.275 V and the ring was stopping, because VRECT
fell below 0.37 of VSTORE. The same copy had passed in the old testbench,
where it shared its time grid with two other copies.

Run alone with the same deck, the open copy completed with step limits of
2 ns, 0.5 ns and 0.25 ns and gave 3.2887 V each time, so the stop is a
matter of the time grid and not of the circuit. The pump testbench now
limits the step to 0.5 ns, and it and pump_load check that their run reached
its stop time, so that an aborted run cannot pass on a measure over a
shortened waveform.
