Slow falling trip from the hold pull-up resistor
================================================

The hold node of labhar_por is high while the reset is asserted. The first cut pulled it up with a 50 Mohm rhigh resistor so that it is high by default before the bias starts. The resistor's own capacitance slowed hold when the comparator flipped on a falling storage node, and the reset asserted about 10 us late. With a 50 us/V ramp the falling trip read 1.626 V at tt against 1.70 V expected (scratch run of the por testbench).

Hold is now pulled up by XMHP from PBIAS, and the 50 Mohm default sits on the gate of a small PMOS (XMHDEF) that holds hold high only while PBIAS is down. The same run then gave 1.693 V at tt, 1.690 V at ss_cold and 1.695 V at ff_hot.
