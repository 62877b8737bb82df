Pump testbench past its time-out with two rings in one run
==========================================================

The first pump testbench on the real front end ran the RF copy (rectifier,
ring and pump into 1.8 V) and the open-output copy fed at vrect in one
transient of 2.4 us at 50 ps steps. At tt, ss_cold and ff_hot ngspice had
not finished after the bench's 10 minutes and was stopped, with no figure
(``signoff sim signoff/labhar.toml pump --corner CORNER``, schematic with
the extracted rectifier). The two rings are not synchronous, so every clock
edge of either one sets the time step of both, and the open copy's 26 MHz
ring at the stiff supply roughly doubles the number of steps of the RF run.

The testbench now simulates the copies one after the other in the same deck.
The open copy runs first with the RF source off, at 0.5 ns steps (Open pump
copy stops on its isolation diode at ss_cold). Then its supply is set to 0 V
with ``alter``, the RF source is switched on and the front end runs for
1.8 us. The second run checks that the open copy stayed unpowered. A run
took 5.5 to 7.0 minutes of CPU (Front end testbenches).

Because storage_max runs at vrect 1.1 V and pump_iout at the corner's own
vrect, signoff ran that deck twice a corner, RF part and all. The two copies
are now two testbenches: pump holds the open output alone (about 7 s of CPU
a corner) and pump_load the front end into 1.8 V.
