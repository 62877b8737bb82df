Rail overshoot on a fast storage ramp
=====================================

Before the rail reaches 1.2 V the OTA holds the pass gate low, and the Miller capacitor then makes the gate follow the rail up. Once the rail is in regulation, the gate has to rise as fast as VSTORE, and the OTA can lift it only at its tail current over the 10 pF Miller capacitor (about 9 mV/us at tt and 5 mV/us at ss_cold). The ring and pump on a stiff supply can charge the 10 nF storage node at about 30 mV/us (292 uA into 1.8 V at ff_hot, `signoff sim signoff/labhar.toml pump --corner ff_hot`, schematic), and on such a ramp the rail followed VSTORE. At -3 dBm the rectifier limits the pump and the chain charges 10 nF about ten times slower, so the 35 mV/us ramp is a test ramp. With the startup testbench ramping at 35 mV/us, the rail peaked at 1.84 V at tt, 2.03 V at ff_hot and 2.39 V at ss_cold with 3.3 V storage (`signoff sim signoff/labhar.toml startup`, schematic), against the 1.32 V rating of the thin-oxide MCU core. The old 500 us ramp stayed below the slew rate and hid it.

The LDO now has a slew boost. A copy of the OTA's feedback branch current is compared with 0.65 of the tail current. When the rail is about 60 mV high, the comparison flips and a PMOS mirror lifts the pass gate with 8 times the tail current, and in regulation the boost carries no current. A first try with the comparison at 0.75 and 12 times the tail current peaked at 1.30 V at ss_cold with 3.3 V storage and chattered between 1.18 and 1.29 V during the ramp (scratch run of the startup testbench, schematic).

The startup testbench ramps at 35 mV/us and prints the peak as rail_peak_v. The results below are from `signoff sim signoff/labhar.toml startup --corner C` on the schematic.

========================  ========  ==============
Corner                    Peak      Settled error
========================  ========  ==============
tt (2.5 V)                1.269 V   0.017 %
ss_cold (1.6 V)           1.200 V   0.019 %
ss_cold at 3.3 V          1.296 V   0.025 %
ff_hot (3.3 V)            1.264 V   0.011 %
========================  ========  ==============

The boost's comparator adds about 45 nA at tt to the quiescent current.

The comparator was later replaced by a boost that scales with the storage edge, because its threshold moved with device mismatch (Slew boost threshold under mismatch).
