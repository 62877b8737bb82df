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

No fix is in place. The sense nodes carry no current at the operating point, so a start that does not depend on their numerics (for example a transient operating point held long enough for the storage source to settle, as in the loop testbench) is the next step. It has to be checked on every whole-core testbench.
