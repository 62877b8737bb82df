* labhar_rect: four-stage pseudo-Schottky Dickson rectifier with a shunt limiter and a stack clamp

.subckt labhar_rect RFIN VRECT VREF VSS

* Each diode is a PMOS with gate, drain and its own n-well on the cathode, so
* the source-well junction is forward biased in conduction and lowers |Vth|.
* Diodes W 60u at L 0.13u: minimum L gives the most current at 0.3 to 0.5 V,
* and 60u holds the conduction drop near 0.45 V at the pulse currents of 80 uA.
* Six fingers of 10u: each finger is a device of its own in the extracted
* netlist, so every finger adds simulation time to every whole-core run. The
* silicided gate's RC, a few ps for a 10u finger, is small against the 1.09 ns
* carrier period at any count from 4 to 12, so the count is set by the layout
* and the chain: 20u fingers break the 20 um latch-up distance to the n-tap,
* and 4 fingers of 15u lost 1.5 uA into a held 0.6 V and put the model's
* agreement at tt past its limit, where 6 lost 0.4 uA.
* Coupling 1.5 pF and hold 1 pF give N/(f C) near 3 kohm against 12 kohm of load.
* Coupling capacitors have the bottom plate on RFIN, which the source drives,
* so its substrate parasitic stays off the pumping nodes.

* stage 1
XCC1 a1 RFIN cap_cmim w=32u l=32u
XD1 a1 a1 VSS a1 sg13_lv_pmos w=60u l=0.13u ng=6
XD2 o1 o1 a1 o1 sg13_lv_pmos w=60u l=0.13u ng=6
XCH1 o1 VSS cap_cmim w=26u l=26u

* stage 2
XCC2 a2 RFIN cap_cmim w=32u l=32u
XD3 a2 a2 o1 a2 sg13_lv_pmos w=60u l=0.13u ng=6
XD4 o2 o2 a2 o2 sg13_lv_pmos w=60u l=0.13u ng=6
XCH2 o2 VSS cap_cmim w=26u l=26u

* stage 3
XCC3 a3 RFIN cap_cmim w=32u l=32u
XD5 a3 a3 o2 a3 sg13_lv_pmos w=60u l=0.13u ng=6
XD6 o3 o3 a3 o3 sg13_lv_pmos w=60u l=0.13u ng=6
XCH3 o3 VSS cap_cmim w=26u l=26u

* stage 4
XCC4 a4 RFIN cap_cmim w=32u l=32u
XD7 a4 a4 o3 a4 sg13_lv_pmos w=60u l=0.13u ng=6
XD8 VRECT VRECT a4 VRECT sg13_lv_pmos w=60u l=0.13u ng=6
* 20 pF reservoir, so the pump's clock-rate draw moves VRECT by tens of mV
* Three units of 66.5 um, each under the 5,625 um2 that one MIM may have.
XCH4A VRECT VSS cap_cmim w=66.5u l=66.5u
XCH4B VRECT VSS cap_cmim w=66.5u l=66.5u
XCH4C VRECT VSS cap_cmim w=66.5u l=66.5u

* sense divider, tap at 8/14 so that 1.05 V gives VREF
XRT1 VRECT t1 VSS rhigh w=0.5u l=50u b=0
XRT2 t1 t2 VSS rhigh w=0.5u l=50u b=0
XRT3 t2 t3 VSS rhigh w=0.5u l=50u b=0
XRT4 t3 t4 VSS rhigh w=0.5u l=50u b=0
XRT5 t4 t5 VSS rhigh w=0.5u l=50u b=0
XRT6 t5 tap VSS rhigh w=0.5u l=50u b=0
XRB1 tap b1 VSS rhigh w=0.5u l=50u b=0
XRB2 b1 b2 VSS rhigh w=0.5u l=50u b=0
XRB3 b2 b3 VSS rhigh w=0.5u l=50u b=0
XRB4 b3 b4 VSS rhigh w=0.5u l=50u b=0
XRB5 b4 b5 VSS rhigh w=0.5u l=50u b=0
XRB6 b5 b6 VSS rhigh w=0.5u l=50u b=0
XRB7 b6 b7 VSS rhigh w=0.5u l=50u b=0
XRB8 b7 VSS VSS rhigh w=0.5u l=50u b=0

* amplifier bias from VRECT, about 1 uA at the clamp
XRS1 VRECT s1 VSS rhigh w=0.5u l=50u b=0
XRS2 s1 s2 VSS rhigh w=0.5u l=50u b=0
XRS3 s2 s3 VSS rhigh w=0.5u l=50u b=0
XRS4 s3 nbias VSS rhigh w=0.5u l=50u b=0
* L 2u for a stable mirror ratio at 1 uA
XMB nbias nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMT tail nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* error amplifier, tap against VREF
* gm/ID near 20 at 0.5 uA, L 2u for offset
XM1 d1 tap tail VSS sg13_lv_nmos w=1.5u l=2u ng=1
XM2 gate VREF tail VSS sg13_lv_nmos w=1.5u l=2u ng=1
* VSG near 0.5 V at 0.5 uA, leaves the pair 0.2 V at ss_cold
XM3 d1 d1 VRECT VRECT sg13_lv_pmos w=2u l=2u ng=1
XM4 gate d1 VRECT VRECT sg13_lv_pmos w=2u l=2u ng=1

* shunt
* Thick oxide so that the amplifier's 0.3 V output floor at ff_hot keeps it
* off. 60u sinks 500 uA at 0.95 V of gate drive at ss_cold.
XMS VRECT gate VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6
* Miller capacitor, splits the loop poles and lifts the gate on a VRECT jump
* 24u rather than 16u because at 5 uA the shunt's gain is only about 4 and the
* split is weak. The capacitor then holds the crossover below the second pole.
XCM VRECT gate cap_cmim w=24u l=24u

* VREF-valid comparator
* VREF counts as valid above 0.43 VRECT (b2) plus the pair's built-in 40 mV.
* On the stack that is 0.51 to 0.55 V, under the 0.6 V reference, and the
* shunt's target VREF/0.571 is then below VRECT, so the shunt takes the clamp
* as it is released. Under the pump's load the target at the flip is about 88%
* of VRECT, which keeps the ring running.
* a third of XMQ2, for the 40 mV offset
XMQ1 qm VREF qtail VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMQ2 qout b2 qtail VSS sg13_lv_nmos w=1.5u l=2u ng=1
XMQ3 qm qm VRECT VRECT sg13_lv_pmos w=2u l=2u ng=1
XMQ4 qout qm VRECT VRECT sg13_lv_pmos w=2u l=2u ng=1
* an eighth of the bias, 0.15 uA, since microseconds are fast enough
XMQT qtail nbias VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* vref_low, high while VREF is not valid
XMVP vref_low qout VRECT VRECT sg13_lv_pmos w=1u l=0.5u ng=1
XMVN vref_low qout vref_s VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* qout creeps up with VREF before the flip, so a quarter of the bias caps
* the inverter's crowbar current
XMVS vref_s nbias VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
* sinks the mirror's few microamps at a few tens of mV
XMSH gate vref_low VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* stack enable, fast on and slow off
* The stack holds for about 3 us after VREF is valid, while the shunt's gate
* slews up from 0 V, and comes back within tens of ns when VREF drops.
XMEP stack_en qout VRECT VRECT sg13_lv_pmos w=1u l=0.5u ng=1
XMEN stack_en qout stack_s VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* a fortieth of the bias, about 30 nA into XCSE
XMES stack_s nbias VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1
* 0.1 pF, 12 um gave a slower release and a higher peak at ss_cold
XCSE stack_en VSS cap_cmim w=8u l=8u

* stack clamp while VREF is not valid
* Near their zero-temperature-coefficient point two devices of W 28u hold the
* unloaded rectifier (65 to 87 uA) at 1.09 to 1.19 V over the corners. That
* is above the shunt's 1.06 V, so the shunt has current to take over, and
* under 1.22 V, past which the ring's 0.370 enable would let the storage node
* pass 3.3 V. W 40u held 0.98 to 1.04 V, under the shunt's clamp.
XMK1 VRECT VRECT k1 VSS sg13_lv_nmos w=28u l=10u ng=1
XMK2 k1 k1 k2 VSS sg13_lv_nmos w=28u l=10u ng=1
* short channel for its threshold, 30 nA off at ff_hot, a few mV on at 100 uA
XMKS k2 stack_en VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1

.ends labhar_rect
