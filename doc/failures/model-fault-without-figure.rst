Model fault gave no figure
==========================

In the whole CI run on a clean clone of revision 38a272a, the planted fault
with the pump's flying capacitors sized at the typical clock was not caught.
The model_charge bench did find the fault (the reset released at 1877.7 us
at ss_cold, and the node then sagged to 1.853 V with the MCU running), but
it exited with an error and printed no t_release_us. signoff then had no
figure at ss_cold and ff_hot and counted the row as not measured rather than
failed, so the fault check failed and the run ended SIGNOFF FAIL.

The model testbench now keeps looking for a lasting release until its 10 ms
limit, since a release that falls back cycles the reset. A run without one
prints the level reached and the run's length as t_release_us, a lower bound
of the release time that lies beyond the row's 4160 us. With the fault
applied to a copy, ``signoff sim signoff/labhar.toml model_charge --corner
ss_cold,tt`` gave 10000 us at ss_cold (node at 1.698 V at the end) and
1306.7 us at tt, so model_release is missed. Without the fault the same bench
gave 978.97 us at tt, as before.
