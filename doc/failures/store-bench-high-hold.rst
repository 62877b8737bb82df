Store testbench above 2.4 V
===========================

The datasheet's sweep of the net charging current ran the store testbench at
tt with the storage node held at 1.6 to 3.2 V (``signoff sim
signoff/labhar.toml store --corner tt --at v_hold=...``, extracted rectifier).
From 2.6 V up the run was void. At 2.6 and 2.8 V the operating point put the
rail near 1.24 V, above regulation, and the 10 uA load was still pulling it
down through the averaging window, so the testbench's 3 mV drift check
stopped the run. At 3.2 V the ring never ran after settling, because the
enable comparator needs VRECT above about 0.37 of VSTORE, which is above the
clamp there.

The second case is the circuit's intended behaviour. The first is a limit
of the testbench's 2.5 us settling time from its operating point, and it is
not fixed. The store row holds the node at 2.1 V, where the testbench settles
at every corner, and the datasheet's sweep stops at 2.4 V and says so.

The store testbench now starts from a 500 us transient operating point with
the RF off (Store testbench at ss_cold with the rail out of regulation). With
it the runs at 2.6 and 2.8 V regulate at tt (rail 1.1999 V, 6.31 and
4.55 uA, ``signoff sim signoff/labhar.toml store --corner tt --at
v_hold=2.0,2.2,2.6,2.8 --out build/store_sweep``), and the datasheet's sweep
goes to 2.8 V. At 1.8 and 2.4 V the testbench regulates at tt and ff_hot and
at 1.8 V at ss_cold (``--corner tt,ss_cold,ff_hot --at v_hold=1.8,2.4 --out
build/store_levels``). At ss_cold and 2.4 V the transient operating point
itself stopped on a time step too small, so that point has no figure and is
not fixed.
