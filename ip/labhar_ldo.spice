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
* but the pump can lift VSTORE at 35 mV/us, and the rail would then follow.
* XMSP copies the feedback branch against 0.7 of the tail current. Once the
* rail is about 60 mV high, slew rises and XMBO lifts the pass gate with 8
* times the tail current. In regulation slew sits near ground and the boost
* carries no current.
XMSP slew mirror VSTORE VSTORE sg13_hv_pmos w=1u l=5u ng=1
* the W/L of XMMD at a quarter of its area, to load the mirror node little
XMSN slew NBIAS VSS VSS sg13_hv_nmos w=0.7u l=5u ng=1
* 0.7 of XMTAIL. At 0.65 the boost fired on a load release and drove the rail
* 150 to 180 mV low, and weaker boosts let the cold start-up overshoot.
XMBS boost_src slew boost_tail VSS sg13_hv_nmos w=1u l=1u ng=1
XMBT boost_tail NBIAS VSS VSS sg13_hv_nmos w=2u l=5u ng=2
* two XMTAIL units
XMBD boost_src boost_src VSTORE VSTORE sg13_hv_pmos w=1u l=2u ng=1
XMBO gate boost_src VSTORE VSTORE sg13_hv_pmos w=4u l=2u ng=4
* four times XMBD, 8 times the tail current, about 40 mV/us at ss_cold
XCWS slew VSS cparasitic c=5f

* divider, 1.2 Mohm from VRAIL with 16 taps 3 kohm apart
* Tap 15 sits lowest, so a higher code gives a higher rail. Code 8 is at the
* ratio 0.5.
XRTOP VRAIL tap0 VSS rhigh w=0.5u l=88.6u b=1
XRSEG0 tap0 tap1 VSS rhigh w=1u l=1.9u b=0
XRSEG1 tap1 tap2 VSS rhigh w=1u l=1.9u b=0
XRSEG2 tap2 tap3 VSS rhigh w=1u l=1.9u b=0
XRSEG3 tap3 tap4 VSS rhigh w=1u l=1.9u b=0
XRSEG4 tap4 tap5 VSS rhigh w=1u l=1.9u b=0
XRSEG5 tap5 tap6 VSS rhigh w=1u l=1.9u b=0
XRSEG6 tap6 tap7 VSS rhigh w=1u l=1.9u b=0
XRSEG7 tap7 tap8 VSS rhigh w=1u l=1.9u b=0
XRSEG8 tap8 tap9 VSS rhigh w=1u l=1.9u b=0
XRSEG9 tap9 tap10 VSS rhigh w=1u l=1.9u b=0
XRSEG10 tap10 tap11 VSS rhigh w=1u l=1.9u b=0
XRSEG11 tap11 tap12 VSS rhigh w=1u l=1.9u b=0
XRSEG12 tap12 tap13 VSS rhigh w=1u l=1.9u b=0
XRSEG13 tap13 tap14 VSS rhigh w=1u l=1.9u b=0
XRSEG14 tap14 tap15 VSS rhigh w=1u l=1.9u b=0
XRBOT tap15 VSS VSS rhigh w=0.5u l=89.1u b=1

* trim bit inverters on VRAIL
* minimum size, they drive only the tree's gates and hold still in use
XMIN0 TRIM0_n TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP0 TRIM0_n TRIM0 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN1 TRIM1_n TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP1 TRIM1_n TRIM1 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN2 TRIM2_n TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP2 TRIM2_n TRIM2 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN3 TRIM3_n TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP3 TRIM3_n TRIM3 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.13u ng=1

* tap tree, one transmission gate level per trim bit
* The tree drives only the OTA gate, so its on-resistance sets no DC error
* and the gates stay at the smallest width that contacts well.
* TRIM0
XMS0_0LN tap0 TRIM0_n sel0_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_0LP tap0 TRIM0 sel0_0 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_0HN tap1 TRIM0 sel0_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_0HP tap1 TRIM0_n sel0_0 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_1LN tap2 TRIM0_n sel0_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_1LP tap2 TRIM0 sel0_1 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_1HN tap3 TRIM0 sel0_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_1HP tap3 TRIM0_n sel0_1 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_2LN tap4 TRIM0_n sel0_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_2LP tap4 TRIM0 sel0_2 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_2HN tap5 TRIM0 sel0_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_2HP tap5 TRIM0_n sel0_2 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_3LN tap6 TRIM0_n sel0_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_3LP tap6 TRIM0 sel0_3 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_3HN tap7 TRIM0 sel0_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_3HP tap7 TRIM0_n sel0_3 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_4LN tap8 TRIM0_n sel0_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_4LP tap8 TRIM0 sel0_4 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_4HN tap9 TRIM0 sel0_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_4HP tap9 TRIM0_n sel0_4 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_5LN tap10 TRIM0_n sel0_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_5LP tap10 TRIM0 sel0_5 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_5HN tap11 TRIM0 sel0_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_5HP tap11 TRIM0_n sel0_5 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_6LN tap12 TRIM0_n sel0_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_6LP tap12 TRIM0 sel0_6 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_6HN tap13 TRIM0 sel0_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_6HP tap13 TRIM0_n sel0_6 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_7LN tap14 TRIM0_n sel0_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_7LP tap14 TRIM0 sel0_7 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0_7HN tap15 TRIM0 sel0_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0_7HP tap15 TRIM0_n sel0_7 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
* TRIM1
XMS1_0LN sel0_0 TRIM1_n sel1_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_0LP sel0_0 TRIM1 sel1_0 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1_0HN sel0_1 TRIM1 sel1_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_0HP sel0_1 TRIM1_n sel1_0 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1_1LN sel0_2 TRIM1_n sel1_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_1LP sel0_2 TRIM1 sel1_1 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1_1HN sel0_3 TRIM1 sel1_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_1HP sel0_3 TRIM1_n sel1_1 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1_2LN sel0_4 TRIM1_n sel1_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_2LP sel0_4 TRIM1 sel1_2 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1_2HN sel0_5 TRIM1 sel1_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_2HP sel0_5 TRIM1_n sel1_2 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1_3LN sel0_6 TRIM1_n sel1_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_3LP sel0_6 TRIM1 sel1_3 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1_3HN sel0_7 TRIM1 sel1_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1_3HP sel0_7 TRIM1_n sel1_3 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
* TRIM2
XMS2_0LN sel1_0 TRIM2_n sel2_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2_0LP sel1_0 TRIM2 sel2_0 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS2_0HN sel1_1 TRIM2 sel2_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2_0HP sel1_1 TRIM2_n sel2_0 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS2_1LN sel1_2 TRIM2_n sel2_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2_1LP sel1_2 TRIM2 sel2_1 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS2_1HN sel1_3 TRIM2 sel2_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2_1HP sel1_3 TRIM2_n sel2_1 VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
* TRIM3
XMS3_0LN sel2_0 TRIM3_n fb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_0LP sel2_0 TRIM3 fb VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS3_0HN sel2_1 TRIM3 fb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3_0HP sel2_1 TRIM3_n fb VRAIL sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends labhar_ldo
