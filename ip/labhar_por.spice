* labhar_por: storage-node reset comparator with resistor-set hysteresis

.subckt labhar_por VSTORE VREF VRAIL NRST PBIAS VSS

* sense divider, 6 Mohm
* The tap ratio is 0.300 while XMHYS shorts XRP3 (reset asserted) and 0.353
* after release, so the trip points are 2.0 V rising and 1.7 V falling.
XRP1 VSTORE sense VSS rhigh w=0.5u l=99.3u b=11
* 3.88 Mohm
XRP2 sense hyst VSS rhigh w=0.5u l=102.2u b=4
* 1.66 Mohm
XRP3 hyst VSS VSS rhigh w=0.5u l=69.9u b=1
* 0.45 Mohm
XMHYS hyst hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* a few kohm on, against 0.45 Mohm
XCWS sense VSS cparasitic c=5f
XCWY hyst VSS cparasitic c=10f

* comparator, thin-oxide PMOS pair in its own n-well
XMTAIL source PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=10u ng=1
* copy of the bias PMOS, 90 nA at tt
XMPS diode sense source source sg13_lv_pmos w=4u l=2u ng=1
* gm/ID near 30, W L of 8 um2 for matching
XMPR out VREF source source sg13_lv_pmos w=4u l=2u ng=1
XMND diode diode VSS VSS sg13_hv_nmos w=1u l=5u ng=1
* gm/ID near 17 at 45 nA
XMNO out diode VSS VSS sg13_hv_nmos w=1u l=5u ng=1
XCWO out VSS cparasitic c=10f

* second stage
* hold is high in reset. XMHDEF keeps it there while the bias is still off,
* and XMHP takes over once PBIAS is up. The 50 Mohm default sits on the gate
* of XMHDEF, not on hold, because its own capacitance would slow the falling
* trip by several microseconds.
XMN2 hold out vref_ok VSS sg13_hv_nmos w=1u l=1u ng=1
* far stronger than the pull-ups once out rises
XMQ vref_ok VREF VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4
* A low VREF wins the pair and would release the reset, and the tap then
* stays above a late 0.6 V. XMQ stays in subthreshold, so it sinks about 5
* times XMHP at 0.6 V at ss_cold but less than XMHP below about 0.45 V at tt.
XMHP hold PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=10u ng=1
XMHDEF hold bias_off VSTORE VSTORE sg13_hv_pmos w=0.5u l=2u ng=1
XRDEF bias_off VSS VSS rhigh w=0.5u l=100u b=153
* 50 Mohm
XMDU bias_off PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=10u ng=1
XCWH hold VSS cparasitic c=20f

* output stage on VRAIL
* hold swings to VSTORE, so the inverter is thick oxide. XRNRST keeps NRST low
* before VRAIL can drive it.
XMOP NRST hold VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMON NRST hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRNRST NRST VSS VSS rhigh w=0.5u l=100u b=153
* 50 Mohm
XCWN NRST VSS cparasitic c=5f

.ends labhar_por
