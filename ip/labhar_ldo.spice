* labhar_ldo: Miller-compensated LDO with cascoded thin-oxide OTA and 4-bit divider trim

.subckt labhar_ldo VSTORE VREF VRAIL TRIM0 TRIM1 TRIM2 TRIM3 NBIAS VCASC VSS

* OTA tail and input pair
XMTAIL tail NBIAS VSS VSS sg13_hv_nmos w=1u l=5u ng=1
* copy of the bias diode, 90 nA at tt
XMINR drain_ref VREF tail VSS sg13_lv_nmos w=4u l=2u ng=1
* gm/ID near 32 at 45 nA, W L of 8 um2 for matching
XMINF drain_fb fb tail VSS sg13_lv_nmos w=4u l=2u ng=1

* cascodes
* They hold the pair's drains near 0.65 V, so the thin oxide never sees VSTORE.
XMCR gate VCASC drain_ref VSS sg13_hv_nmos w=1u l=1u ng=1
* same current density as the replica in the bias
XMCF mirror VCASC drain_fb VSS sg13_hv_nmos w=1u l=1u ng=1

* PMOS mirror
XMMD mirror mirror VSTORE VSTORE sg13_hv_pmos w=2u l=10u ng=1
* gm/ID near 12, so its mismatch adds little at the input
XMMO gate mirror VSTORE VSTORE sg13_hv_pmos w=2u l=10u ng=1

* pass device and compensation
XMPASS VRAIL gate VSTORE VSTORE sg13_hv_pmos w=40u l=0.4u ng=4
* 1.17 uA/um at VSG 0.85 V at ss_cold, so 47 uA against the 31 uA needed
XCMILL1 gate VRAIL cap_cmim w=72.9u l=45u
* 10 pF in two, sized at ff_hot where the tail current is largest
XCMILL2 gate VRAIL cap_cmim w=72.9u l=45u
* each half within the kit's largest MIM area
XCWG gate VSS cparasitic c=10f
XCWF fb VSS cparasitic c=10f

* slew boost
* The tail current slews the Miller capacitor at about 5 mV/us at ss_cold,
* but the pump on a stiff supply can lift VSTORE at 35 mV/us, and the rail
* would then follow.
* We scale the boost with the storage edge rather than switching it on a
* current ratio. Each sense capacitor passes its charging current through a
* diode only while VSTORE rises, so on a steady node and on a load step the
* boost carries no current.
XCSENSEP sense_p VSS cap_cmim w=40u l=40u
* 2.45 pF, a quarter of the Miller capacitor
XMBD sense_p sense_p VSTORE VSTORE sg13_hv_pmos w=2u l=4u ng=1
* about 86 nA at 35 mV/us
XMBO gate sense_p VSTORE VSTORE sg13_hv_pmos w=6u l=4u ng=3
* Three XMBD units lift the pass gate at three quarters of what the Miller
* capacitor needs to follow VSTORE, and the OTA supplies the rest. Four units
* held the rail flatter during the ramp but left it 90 mV low once the ramp
* ended, because the diode keeps conducting while its capacitor settles.
XCSENSEN VSTORE sense_n cap_cmim w=40u l=40u
* same unit, its charging current into XMFD
XMFD sense_n sense_n VSS VSS sg13_hv_nmos w=1u l=5u ng=1
* unit of XMTAIL
XMFO tail sense_n VSS VSS sg13_hv_nmos w=4u l=5u ng=4
* Four units add about 345 nA to the tail during the ramp. That lets the OTA
* pull the gate down while the rail is still in dropout and trim XMBO within
* its mismatch. A larger tail boost starves the mirror at low VSTORE and
* drives the gate too low before the rail reaches regulation.

* divider, 1.2 Mohm from VRAIL with a 4-bit trim in the top leg
* Each trim bit shorts 2^k units of 6 kohm (one 0.5 % step) next to VRAIL, so
* a higher code gives a higher rail. At code 8 the top leg matches XRBOT and
* fb sits at half the rail. The units are 3 um wide because going from code 7
* to 8 swaps 15 of them, and rhigh matching improves with area.
XRSEG0 VRAIL top1 VSS rhigh w=3u l=12.77u b=0
XRSEG1 top1 top2 VSS rhigh w=3u l=12.77u b=0
XRSEG2 top2 top3 VSS rhigh w=3u l=12.77u b=0
XRSEG3 top3 top4 VSS rhigh w=3u l=12.77u b=0
XRSEG4 top4 top5 VSS rhigh w=3u l=12.77u b=0
XRSEG5 top5 top6 VSS rhigh w=3u l=12.77u b=0
XRSEG6 top6 top7 VSS rhigh w=3u l=12.77u b=0
XRSEG7 top7 top8 VSS rhigh w=3u l=13.84u b=0
XRSEG8 top8 top9 VSS rhigh w=3u l=12.77u b=0
XRSEG9 top9 top10 VSS rhigh w=3u l=12.77u b=0
XRSEG10 top10 top11 VSS rhigh w=3u l=12.77u b=0
XRSEG11 top11 top12 VSS rhigh w=3u l=13.84u b=0
XRSEG12 top12 top13 VSS rhigh w=3u l=12.77u b=0
XRSEG13 top13 top14 VSS rhigh w=3u l=13.84u b=0
XRSEG14 top14 top15 VSS rhigh w=3u l=13.84u b=0
* The last unit of each bit is 0.5 kohm longer, the switch's on-resistance at tt,
* so every bit keeps its binary weight when its switch closes.
XRTOP top15 fb VSS rhigh w=0.5u l=84.54u b=1
* 550 kohm, with the four 0.5 kohm trims making up the 600 kohm of XRBOT
XRBOT fb VSS VSS rhigh w=0.5u l=92.26u b=1

* trim switches, on for a zero bit
* The switches sit at the rail end, so a zero bit gives nearly the full rail of
* gate drive and little body effect, and they need no inverters.
XMT3 top8 TRIM3 VRAIL VRAIL sg13_lv_pmos w=4u l=0.13u ng=1
XMT2 top12 TRIM2 top8 VRAIL sg13_lv_pmos w=4u l=0.13u ng=1
XMT1 top14 TRIM1 top12 VRAIL sg13_lv_pmos w=4u l=0.13u ng=1
XMT0 top15 TRIM0 top14 VRAIL sg13_lv_pmos w=4u l=0.13u ng=1
* 0.59 kohm at ss_cold, a tenth of a unit, and 3.6 nA off at ff_hot, under
* 0.4 % of the divider current

.ends labhar_ldo
