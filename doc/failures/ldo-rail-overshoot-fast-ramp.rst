Rail overshoot on a fast storage ramp
=====================================

Before the bias is up, the Miller capacitor holds the pass gate near VRAIL, so the pass device is fully on and the rail follows VSTORE. Once the rail reaches 1.2 V the OTA must lift the pass gate as fast as VSTORE rises, and it can do that only at its tail current over the Miller capacitor (about 9 mV/us at tt, 4.5 mV/us at ss_cold). On a 20 us ramp to 2.5 V the rail peaked at 1.87 V at tt (scratch run of the startup testbench with the ramp shortened), above the 1.32 V limit of the thin-oxide devices on VRAIL. The rail settles to 1.2 V afterwards, so the start-up row alone does not catch it.

The storage node rises far slower in the macro (10 nF charged by a few microamps, below 1 mV/us), so the circuit was not changed. The startup testbench ramps in 500 us and the por testbench at 200 us/V, both slower than the OTA slews, and the startup testbench prints the highest rail as rail_peak_v (1.28 V at tt, 1.28 V at ss_cold and 1.30 V at ff_hot on the schematic). A storage source that can rise faster than about 4 mV/us needs a slew boost on the OTA output or a rail clamp.
