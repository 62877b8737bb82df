Bias start-up kick held low by its own resistor
===============================================

The first start-up path of labhar_bias pulled the kick node up to VSTORE through a 100 Mohm rhigh resistor with its body on VSS. The resistor is about 34 mm long, and its own capacitance to the substrate gave the kick node a time constant of tens of microseconds. On a 20 us storage ramp the kick stayed near 0.37 V, XMST never turned on, and the reference stayed off at tt and ss_cold (NBIAS at 59 mV and 39 mV after 39 us in a scratch transient of the bias alone). It started only at ff_hot.

The resistor now lies over an n-well on VSTORE (body terminal on VSTORE), so its capacitance lifts the kick with the ramp. The same scratch run then started the reference at all three corners, and the startup testbench shows it from a 0 V storage node.
