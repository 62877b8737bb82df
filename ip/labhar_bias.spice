* labhar_bias: self-biased PTAT reference with start-up and cascode replica

.subckt labhar_bias VSTORE NBIAS PBIAS VCASC VSS

* beta multiplier, about 90 nA a branch at tt
XMN1 NBIAS NBIAS VSS VSS sg13_hv_nmos w=1u l=5u ng=1
* gm/ID near 14 at 90 nA, L 5u against VDS modulation
XMN2 PBIAS NBIAS src8 VSS sg13_hv_nmos w=8u l=5u ng=8
* eight unit fingers of XMN1, the ln(8) of the loop
XRDEG src8 VSS VSS rhigh w=0.5u l=146u b=1
* about 950 kohm, sets 90 nA at tt
XMP1 NBIAS PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=10u ng=1
* gm/ID near 7 at 90 nA, L 10u for matching and output resistance
XMP2 PBIAS PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=10u ng=1
XCPB PBIAS VSTORE cparasitic c=5f
XCNB NBIAS VSS cparasitic c=5f

* start-up
* XRKICK holds kick at VSTORE while the loop carries no current, so XMST pulls
* PBIAS down. Once NBIAS is up, XMNK sinks far more than the 25 nA pull-up and
* the kick stays near 0 V. The resistor lies over an n-well on VSTORE: its own
* capacitance then lifts the kick with a fast storage ramp instead of holding it
* at ground for tens of microseconds.
XRKICK VSTORE kick VSTORE rhigh w=0.5u l=100u b=337
XMNK kick NBIAS VSS VSS sg13_hv_nmos w=2u l=5u ng=2
* twice XMN1, 200 nA sink
XMST PBIAS kick VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XCKICK kick VSS cparasitic c=5f

* cascode replica
* VCASC is the cascode's VGS at its own current density plus a PTAT drop
* over rhigh, which follows the input pair's source as it rises with
* temperature and leaves the pair about 0.15 V of VDS.
XMP3 VCASC PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=10u ng=1
* mirror of XMP1
XMNC VCASC VCASC rep VSS sg13_hv_nmos w=2u l=1u ng=1
* twice an OTA cascode at twice its current
XRREP rep VSS VSS rhigh w=0.5u l=100u b=20
* about 6.9 Mohm, 0.63 V at 90 nA
XCVC VCASC VSS cparasitic c=5f

.ends labhar_bias
