Slew boost threshold under mismatch
===================================

The LDO's slew boost compared a copy of the OTA's feedback branch current (XMSP against XMMD) with 0.7 of the tail current (XMSN against XMTAIL), and once the copy won it lifted the pass gate with 8 times the tail current. The comparison sits near the top of the input pair's transfer curve, where a few percent of current error moves the rail error at which the boost fires by tens of millivolts, and the four devices were small and of different sizes. With 30 mismatch samples on the schematic, the rail dip after the load steps back from 30 to 10 uA spread from 0 to 180 mV at tt, with 3 samples over the specification's 150 mV droop bound. The rail peak during the 35 mV/us storage ramp to 3.3 V at ss_cold spread from 1.284 to 1.402 V, with 8 samples over 1.32 V. Without mismatch both held (115 mV and 1.302 V).

The boost now scales with the storage edge, so there is no threshold left to mismatch. Two 40 by 40 um MIM capacitors sense the slope of VSTORE. XCSENSEP charges through the PMOS diode XMBD, and XMBO, three units of XMBD, lifts the pass gate with about three quarters of the current that the Miller capacitor needs to follow VSTORE. XCSENSEN discharges through XMFD, a unit of the tail device, and XMFO, four units, adds about 345 nA to the OTA's tail during a 35 mV/us ramp. With that tail the OTA pulls the gate down while the rail is still in dropout, and it supplies the rest of the lift in regulation. On a steady storage node or a load step neither diode carries current, so a load release sees the OTA alone. Mismatch now scales each boost by a few percent, which the OTA takes up. The LDO has 16 MOS instead of 18, and the comparator's standing current of about 45 nA is gone.

Results
-------

The before column is the comparator boost, run with the same testbenches. Spreads are over 30 mismatch samples, and every run is on the schematic.

=============================================  ==================  ==================
Figure                                         Comparator boost    Edge-scaled boost
=============================================  ==================  ==================
release dip, tt, 30 samples                    0 to 180 mV         0 to 0 mV
release dip, tt                                115 mV              0 mV
release dip, ss_cold                           81 mV               0 mV
release dip, ff_hot                            113 mV              0 mV
rail peak, ss_cold at 3.3 V, 30 samples        1.284 to 1.402 V    1.222 to 1.249 V
rail peak, ss_cold at 3.3 V                    1.302 V             1.236 V
rail peak, tt                                  1.282 V             1.239 V
rail peak, ss_cold                             1.200 V             1.198 V
rail peak, ff_hot                              1.279 V             1.242 V
post-ramp low, ss_cold at 3.3 V, 30 samples    1.039 to 1.200 V    1.139 to 1.168 V
droop, worst corner                            67.1 mV (tt)        67.0 mV (tt)
LDO supply current at a 10 uA load, tt         1.140 uA            1.090 uA
idle power, tt                                 7.54 uW             7.42 uW
=============================================  ==================  ==================

The post-ramp low is the lowest rail between 100 and 300 us, which the startup testbench prints as ``rail_after_v`` for the record. With the comparator boost the rail fell to 1.028 V at tt with 3.3 V storage once the ramp ended.

Designs that were tried
-----------------------

A gate lift alone, with a capacitor to ground and four XMBD units (the whole Miller current), held the rail flat at 1.20 V during every ramp. It also lifted the gate from the moment VSTORE passed the diode's threshold, so the rail stayed in dropout through the ramp and at ss_cold it had only reached 1.14 V 300 us later (4.9 % error). A tail boost alone peaked at 1.51 to 1.63 V with eight units and at 1.94 V with 32, where the mirror could not carry the tail at low VSTORE and the OTA output turned the wrong way. A sense capacitor to the rail instead of ground gave no lift in dropout, but the diode then rests far below its threshold and needs about 0.7 V of storage rise before it conducts, so the rail peaked at 2.40 V. Four XMBO units with the tail boost peaked at only 1.21 V, but the diode keeps conducting while its capacitor settles after the ramp, and the rail fell 90 mV low. Three units balance the two (peak 1.242 V, post-ramp low 1.155 V at worst without mismatch).

That settling current decays as one over time. After the trim testbench's 500 us storage ramp the rail still reads 1.7 mV low at tt and 2.5 mV low at ss_cold when it is measured 200 us later, and the trimmed error is 0.14 % and 0.24 % against 0.01 % and 0.03 % before.

The droop testbench's operating point fails at ss_cold, and its default transient fallback now left the rail at 0.79 V and still rising at the load step. The testbench seeds the rail and runs a 400 us transient operating point, as the loop testbench does. Its release window also starts just before the release, so a release without a dip reads exactly zero.

The whole core's operating point at ss_cold needed its sense nodes tied in the testbenches (Whole-core operating point with the edge-scaled boost).
