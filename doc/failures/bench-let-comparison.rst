Comparison in an ngspice let
============================

What failed
-----------
The first whole-burst window in the store testbench marked the enable's high
time with ``let en_high = v(xcore.xosc.en) > vrect_mid``. On a test deck with
a 20 MHz sine and the same loop, the edge count came out as 10,000 rises in
1 us instead of 20, and the duty as -8e-7 instead of 1/3, and a file named
after the right-hand side appeared in the run folder.

Cause
-----
In an ngspice control line ``>`` redirects the output, so the line assigned
the enable itself to ``en_high`` and wrote an empty file. Inside an ``if``
condition the same sign is a comparison, which is why the older loops worked.

Fix
---
The testbench uses ``gt`` (``let en_high = v(xcore.xosc.en) gt vrect_mid``),
which gives 20 rises and a duty of 0.333 on the test deck, the sine's known
answer. The pump_load testbench already used ``gt``.
