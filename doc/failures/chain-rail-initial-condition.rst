Chain rail sagged from a forced initial condition
=================================================

The first chain run at tt set the rail to 1.2 V with an initial condition
beside the 1.8 V storage node. The operating point then found the rail held
by that condition, with the load current coming from it and the pass gate
near off (VSG of 0.41 V). Once the run started, the OTA had to pull the pass
gate down by about 0.3 V at its slew rate of about 9 mV/us, and the 300 pF
rail sagged by the 10 uA load in the meantime. That run (signoff sim, chain,
tt, schematic) gave rail_err_pct = 11.1 and ripple_mv = 61.9.

The chain benches now set only the storage node and the reset comparator's
hold node, so the operating point regulates the rail against its load. The
next run at tt gave rail_err_pct = 0.16 and ripple_mv = 1.4.
