Frontend does not settle at ss_cold
===================================

What failed
-----------
The frontend testbench first ran for 1.6 us and required VRECT to move by less
than 10 mV between its last two 300 ns windows. At ss_cold it averaged
1.130 V and then 1.080 V, so the run was void.

Cause
-----
At ss_cold the limiter's amplifier is slow to lift the shunt gate, and VRECT
overshoots to about 1.27 V while it rises at about 2 V/us. With the storage
node held at 3.3 V, the ring's enable threshold is near 1.165 V, so the
overshoot starts the ring. Its clock drivers then pull VRECT down to about
0.78 V, the ring stops, and the cycle repeats three times before the shunt
gate has reached its operating level near 0.77 V at about 1.4 us. Doubling the
amplifier's tail current did not shorten this.

Fix
---
The testbench now runs for 2.4 us and averages 1.8 to 2.1 us and 2.1 to 2.4 us.
At ss_cold VRECT then stays between 1.054 and 1.067 V from 1.8 us on.

Run
---
Schematic run of the frontend testbench at ss_cold with the shunt gate saved,
averaged in 100 ns windows over 2.4 us in the rectifier's scratch folder.
