Loop testbench operating point at ss_cold
=========================================

At ss_cold with 1.6 V storage and a 30 uA load, the OTA sits close to its output floor (pass gate near 0.78 V). After the slew boost was added, gmin and source stepping failed there, and ngspice fell back to a transient operating point that ended with the rail at 0.92 V. The testbench rejected it and the run failed (`signoff sim signoff/labhar.toml loop --corner ss_cold`, schematic). The droop testbench regulates at the same load in a transient, so the circuit has the regulated state.

The loop testbench seeded the rail at 1.2 V and the feedback node at 0.6 V with a nodeset. That was enough at ss_cold, but at ss, -20 C with low-resistance passives (the crossing ss_cold_lowres) gmin and source stepping still failed, and the transient operating point again ended short of regulation after its default 10 us (`signoff sim crossings/labhar_crossings.toml loop --corner ss_cold_lowres`, schematic). The loop starts slowly there because the OTA pulls the pass gate down only at its tail current.

The testbench now runs the transient operating point for 400 us (``optran 1 1 1 100n 400u 0``) and keeps the nodeset. Its check of the regulated operating point is unchanged. With it the loop testbench met pm_light, pm_heavy and ota_pair_vds at ss_cold, tt, ff_hot and the four crossings (signoff sim, loop, each corner, schematic). pm_light was 63.4 deg and ota_pair_vds 0.244 V at ss_cold_lowres.
