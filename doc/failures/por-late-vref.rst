Reset released by a late reference
==================================

The reset comparator's PMOS pair compares the storage tap with VREF, and the lower input wins. While VREF is still at 0 V the comparator reads the storage node as high, the hysteresis switch opens and the tap moves to its released ratio of 0.353. When VREF then arrives at 0.6 V with the storage node at 1.8 V, the tap sits at 0.635 V and the reset stays released. The late-VREF testbench showed the release at 1.809 V and NRST at 0.55 V before it (`signoff sim signoff/labhar.toml por_vref --corner tt --at vref_at=1.8`, schematic), outside the 1.92 to 2.08 V rising window.

A thick-oxide NMOS (XMQ) with its gate on VREF is now placed in series with the hold pull-down. It works in subthreshold, so it sinks about 5 times the hold pull-up at 0.6 V at ss_cold but less than the pull-up below about 0.45 V at tt. Until VREF is valid, hold stays high, NRST stays low and the hysteresis switch keeps the reset ratio. The results below are from `signoff sim signoff/labhar.toml por_vref --corner C` on the schematic, with VREF stepped in at 1.2, 1.5 and 1.8 V of storage.

=========  =================  ====================
Corner     Release            Highest NRST before
=========  =================  ====================
tt         2.011 V            0.25 mV
ss_cold    2.019 to 2.020 V   0.35 mV
ff_hot     2.004 V            0.13 mV
=========  =================  ====================

Note that the rail comes up slowly after a late VREF at ss_cold (about 130 us from 0.3 V to 1.19 V with the storage node at 1.8 V, scratch run of the late-VREF testbench, schematic), because the OTA pulls the pass gate down only at its tail current.

The gate on VREF was later replaced by a VREF-valid detector and a delay (see Reset released by a ramped reference).
