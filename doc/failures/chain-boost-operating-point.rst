Whole-core operating point with the edge-scaled boost
=====================================================

The chain testbench's operating point at ss_cold stopped on a time step too small in the pump's isolation diode (xcore.xpump.xiso1) once the LDO had the edge-scaled slew boost (`signoff sim signoff/labhar.toml chain --corner tt,ss_cold`, schematic LDO with the extracted rectifier). Gmin and source stepping fail at every corner with both boosts, as before, and the whole core has always landed on its state through ngspice's transient fallback. The tt run completed and matched the comparator boost (rail error 0.192 %, ripple 1.449 mV, storage rise 1.862 mV, against 0.191 %, 1.441 mV and 1.852 mV).

The fallback's landing turned on the numerics of the two sense capacitors rather than on the circuit. The table gives the first time point of the chain testbench (a 2 ns run of the same deck) for each plate order. With ideal capacitors in place of the two MIM devices, or with only the PMOS-side sense capacitor ideal, tt and ss_cold both land. Nodesets and initial conditions on the sense nodes (VSTORE and 0 V) changed nothing. The whole 4 us run at ss_cold with the NMOS side swapped landed on the wrong state, with the storage node at 0.02 V and the rail at 0 V (rail error 100 %), so a start that lands is not enough either.

==================================================  =====  =======  ======
Sense capacitor plates                              tt     ss_cold  ff_hot
==================================================  =====  =======  ======
as drawn (top plates on sense_p and VSTORE)         lands  fails    lands
PMOS side swapped                                   lands  fails    lands
NMOS side swapped                                   fails  lands    lands
both swapped                                        lands  fails    lands
==================================================  =====  =======  ======

Cause
-----

In the operating point each sense node is held by nothing but its diode at zero current. XCSENSEP and XCSENSEN are open, XMBO and XMFO draw no gate current, and XMBD and XMFD at a gate-source voltage near zero conduct so little that the node has far less than a picosiemens to hold it (at ss_cold XMBD carries only 1.3 pA with 0.47 V across it). The Jacobian rows of sense_p and sense_n are then close to singular, so the Newton steps on them are large and the outcome hangs on rounding. A node set only seeds the first iteration and is released afterwards, which is why it changed nothing.

Fix
---

The chain testbenches (chain and chain_m6 share their body) and the model's reference tie the two sense nodes to their rest values with 1 Gohm, sense_p to VSTORE and sense_n to ground. One nanosiemens dwarfs the diodes' conductance at rest, and dynamic gmin stepping now converges directly at every corner, without the transient fallback. The sense nodes sit where a steady storage node leaves them in silicon, and the rest of the operating point is the one the plain deck reaches at tt. A conducting diode has about 0.5 V across it, so a tie takes about 0.5 nA from the boost against 86 nA at a 35 mV/us storage ramp, and nothing in these testbenches ramps that fast. The LDO itself is unchanged. With 10 Gohm the ss_cold start again lands on the unpowered state, so the ties must not be made weaker.

===========================  =========  =========  =========
Chain operating point        tt         ss_cold    ff_hot
===========================  =========  =========  =========
VSTORE                       1.800 V    1.800 V    1.800 V
VRAIL                        1.2001 V   1.1997 V   1.2007 V
pass gate                    1.168 V    1.056 V    1.298 V
sense_p                      1.800 V    1.800 V    1.800 V
sense_n                      0 V        0 V        0 V
===========================  =========  =========  =========

The model's reference (storage node held at 2.0 V, reset released by its initial condition) failed the same way without showing it. At ss_cold its fallback ended with the reset asserted and the rail at 1.13 V, where it stayed for the first microsecond. With the ties it starts released with the rail at 1.1997 V, and at tt and ff_hot as well. The store testbench starts from a transient operating point without RF and the oscillator testbench from 0 V, and both landed on their states at ss_cold without ties, so they are unchanged.

A global shunt (``.option rshunt=1e12``) also lands the chain at all three corners, but it pulls sense_p 0.3 to 0.5 V below VSTORE and adds a path at every node of the core, so the two named ties are used instead.

Results
-------

With the ties the chain's figures match the comparator boost's last run, and the model's reference gives the same storage current over its window. At tt, where the reference also lands without ties, they move its current from 9.4190 to 9.4194 uA. The columns are tt, ss_cold and ff_hot.

==============================  ========================  ========================
Figure                          Comparator boost          Edge-scaled boost, tied
==============================  ========================  ========================
chain storage rise (mV)         1.852 / 1.591 / 1.844     1.862 / 1.596 / 1.864
chain rail error (%)            0.191 / 0.126 / 0.224     0.192 / 0.127 / 0.229
chain ripple (mV)               1.441 / 1.270 / 1.320     1.449 / 1.275 / 1.335
reference storage current (uA)  9.370 / 7.625 / 7.953     9.419 / 7.596 / not run
==============================  ========================  ========================
