Time step collapse at the reset trip points
===========================================

The comparator, the hysteresis switch and the hold node form a regenerative loop with only femtofarads on its nodes, so each trip is a near-instant snap. In a 30-sample mismatch run of the por testbench at tt, 4 samples stopped with "Timestep too small" at the rising or falling trip (samples 5, 10, 18 and 28). The other 26 samples tripped between 1.986 V and 2.042 V rising and 1.676 V and 1.721 V falling.

Wire loads were added on the comparator output (10 fF), the hysteresis tap (10 fF) and hold (20 fF), and the testbench limits the time step to 0.2 us. Samples 5, 10, 18 and 28 then completed when rerun alone (sample 28 needed both changes). The full 30-sample run has not been repeated since.
