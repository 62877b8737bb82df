Loop testbench operating point at ss_cold
=========================================

At ss_cold with 1.6 V storage and a 30 uA load, the OTA sits close to its output floor (pass gate near 0.78 V). After the slew boost was added, gmin and source stepping failed there, and ngspice fell back to a transient operating point that ended with the rail at 0.92 V. The testbench rejected it and the run failed (`signoff sim signoff/labhar.toml loop --corner ss_cold`, schematic). The droop testbench regulates at the same load in a transient, so the circuit has the regulated state.

The loop testbench now seeds the rail at 1.2 V and the feedback node at 0.6 V with a nodeset. Its check of the regulated operating point is unchanged.
