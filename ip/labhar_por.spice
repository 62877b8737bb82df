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
XMN2 hold out release VSS sg13_hv_nmos w=1u l=1u ng=1
* far stronger than the pull-ups once out rises
XMEN release vref_ok VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1
* L 10u, so its turn-on level moves little over the corners
XMHP hold PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=10u ng=1
XMHDEF hold bias_off VSTORE VSTORE sg13_hv_pmos w=0.5u l=2u ng=1
XRDEF bias_off VSS VSS rhigh w=0.5u l=100u b=153
* 50 Mohm
XMDU bias_off PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=10u ng=1
XCWH hold VSS cparasitic c=20f

* VREF-valid detector and delay
* A low VREF wins the pair, and once hold falls the released tap lies above a
* late 0.6 V. XMEN keeps the release path open until VREF has passed the
* detector and the delay has run, and a VREF that falls back below the
* detector empties the delay capacitor, so the delay starts again.
XMQ vref_low VREF qsrc VSS sg13_hv_nmos w=160u l=1u ng=16
* subthreshold at the 90 nA of XMDP, 160 um2 for matching
XRQ qsrc VSS VSS rhigh w=0.5u l=73u b=1
* about 0.48 Mohm, half the bias resistor
* The PTAT drop across XRQ rises with temperature while the VGS of XMQ falls.
* The threshold then lies at 0.38, 0.48 and 0.56 V at ff_hot, tt and ss_cold,
* against 0.30, 0.41 and 0.51 V without XRQ. Keep the ss_cold end under 0.6 V
* with mismatch, or the reset never releases.
XMDP vref_low PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=10u ng=1
* copy of the bias PMOS
XMDIS vref_ok vref_low VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* gate at VSTORE while VREF is low, far stronger than XMCH
XMCH vref_ok PBIAS VSTORE VSTORE sg13_hv_pmos w=0.5u l=20u ng=1
* quarter of the bias current, 25 nA at tt
XCDLY vref_ok VSS cap_cmim w=40u l=40u
* 2.4 pF, 80 us at tt to the turn-on of XMEN near 0.84 V
* The delay spans 37 us at ff_hot to 153 us at ss_cold with the bias current.
* At ss_cold the release path opens at 1.65 V of a 200 us/V storage ramp, so
* a longer delay would move the rising trip point there.
XCWV vref_low VSS cparasitic c=10f

* output stage on VRAIL
* hold swings to VSTORE, so the inverter is thick oxide. XRNRST keeps NRST low
* before VRAIL can drive it.
XMOP NRST hold VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMON NRST hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRNRST NRST VSS VSS rhigh w=0.5u l=100u b=153
* 50 Mohm
XCWN NRST VSS cparasitic c=5f

.ends labhar_por
