Frontend operating point at a cold crossing
===========================================

At ss, -20 C with low-resistance passives (the crossing ss_cold_lowres) the
frontend testbench failed its operating point. gmin stepping and source
stepping both ended at the pump's isolation diodes, and the transient
operating point that followed failed too (``make crossings``, frontend,
ss_cold_lowres, extracted rectifier). The same testbench converged at ss_cold
and at the three other crossings.

The testbench starts with no RF, so its operating point is a dead chain with
VSTORE held at 3.3 V, and nothing in that state needs the DC steps. The
testbench now goes straight to a 2 us transient operating point in 1 ns steps
(``optran 0 0 0 1n 2u 0``), which finds the same dead state, and the RF
transient then runs as before. The figures after the fix are in Crossings.
