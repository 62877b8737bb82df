* labhar_osc: current-starved ring oscillator with enable comparator and clock drivers

.subckt labhar_osc VRECT VSTORE CLK CLKB VSS

* bias from VRECT
* The resistor and diode need no start-up path, and nothing here runs from
* VSTORE, so the ring starts with the storage node at 0 V.
XRB VRECT nbias VSS rhigh w=0.5u l=110u b=0
* gm/ID 19 at 2 uA (tt), L 1u for matching to the starve devices
XMNB nbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMNP pbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* gm/ID 15 at 2 uA (tt)
XMPB pbias pbias VRECT VRECT sg13_lv_pmos w=4u l=1u ng=1

* storage divider, 17 units of 356 kohm, tap at 3/17
* The tap stays below 0.6 V at 3.3 V storage, so the thin-oxide gate it drives is safe.
XRS1 VSTORE st1 VSS rhigh w=0.5u l=110u b=0
XRS2 st1 st2 VSS rhigh w=0.5u l=110u b=0
XRS3 st2 st3 VSS rhigh w=0.5u l=110u b=0
XRS4 st3 st4 VSS rhigh w=0.5u l=110u b=0
XRS5 st4 st5 VSS rhigh w=0.5u l=110u b=0
XRS6 st5 st6 VSS rhigh w=0.5u l=110u b=0
XRS7 st6 st7 VSS rhigh w=0.5u l=110u b=0
XRS8 st7 st8 VSS rhigh w=0.5u l=110u b=0
XRS9 st8 st9 VSS rhigh w=0.5u l=110u b=0
XRS10 st9 st10 VSS rhigh w=0.5u l=110u b=0
XRS11 st10 st11 VSS rhigh w=0.5u l=110u b=0
XRS12 st11 st12 VSS rhigh w=0.5u l=110u b=0
XRS13 st12 st13 VSS rhigh w=0.5u l=110u b=0
XRS14 st13 store_tap VSS rhigh w=0.5u l=110u b=0
XRS15 store_tap st15 VSS rhigh w=0.5u l=110u b=0
XRS16 st15 st16 VSS rhigh w=0.5u l=110u b=0
XRS17 st16 VSS VSS rhigh w=0.5u l=110u b=0

* supply divider, tap at 3/6.29
* The taps differ by a factor of 0.370, so the ring runs while VRECT exceeds
* 0.370 VSTORE (VSTORE/3 plus 78 mV at 2.1 V). Under load at ff_hot the ring
* then holds VRECT near 0.78 V instead of 0.74 V, where the pump delivers more
* charge for the same switching loss.
* XRH adds 4% above the tap while the ring is stopped, so the ring starts
* again only once VRECT is about 35 mV (tt) above the level where it stopped.
* 105 kohm, sets the 0.370 ratio
XRU VRECT rt_top VSS rhigh w=0.5u l=32u b=0
* 85 kohm, 4% of the divider
XRH rt_top rt0 VSS rhigh w=0.5u l=26u b=0
* 30 uA/um at 0.8 V gate drive (ss_cold), about 5 kohm on against 85 kohm
XMH rt0 en_b rt_top VRECT sg13_lv_pmos w=1u l=0.13u ng=1
XRR1 rt0 rt1 VSS rhigh w=0.5u l=110u b=0
* The frontend testbench's operating point at ss_cold fails without this wire load.
XCWH rt0 VSS cparasitic c=5f
XRR2 rt1 rt2 VSS rhigh w=0.5u l=110u b=0
XRR3 rt2 rect_tap VSS rhigh w=0.5u l=110u b=0
XRR4 rect_tap rt4 VSS rhigh w=0.5u l=110u b=0
XRR5 rt4 rt5 VSS rhigh w=0.5u l=110u b=0
XRR6 rt5 VSS VSS rhigh w=0.5u l=110u b=0

* enable comparator
* gm/ID 22 at 0.5 uA a side, L 2u for offset
XMC1 cmp_mirror rect_tap cmp_tail VSS sg13_lv_nmos w=2u l=2u ng=1
XMC2 cmp_out store_tap cmp_tail VSS sg13_lv_nmos w=2u l=2u ng=1
* gm/ID 15, L 2u for offset
XMC3 cmp_mirror cmp_mirror VRECT VRECT sg13_lv_pmos w=2u l=2u ng=1
XMC4 cmp_out cmp_mirror VRECT VRECT sg13_lv_pmos w=2u l=2u ng=1
* half the bias current
XMC5 cmp_tail nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* enable buffer, long first stage against crowbar current
XMC6 en_b cmp_out VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMC7 en_b cmp_out VRECT VRECT sg13_lv_pmos w=0.5u l=0.5u ng=1
XMC8 en en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC9 en en_b VRECT VRECT sg13_lv_pmos w=1u l=0.13u ng=1

* ring stage 1, starved NAND with the enable
* Starve devices carry the bias current (1:2 NMOS, 1:2 PMOS), which sets about 15 MHz at tt.
XM1PS p1 pbias VRECT VRECT sg13_lv_pmos w=2u l=1u ng=1
XM1PI ring1 ring5 p1 VRECT sg13_lv_pmos w=1u l=0.13u ng=1
XM1PE ring1 en VRECT VRECT sg13_lv_pmos w=1u l=0.13u ng=1
XM1NI ring1 ring5 e1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1NE e1 en n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1NS n1 nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* ring stages 2 to 5
XM2PS p2 pbias VRECT VRECT sg13_lv_pmos w=2u l=1u ng=1
XM2PI ring2 ring1 p2 VRECT sg13_lv_pmos w=1u l=0.13u ng=1
XM2NI ring2 ring1 n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2NS n2 nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1

XM3PS p3 pbias VRECT VRECT sg13_lv_pmos w=2u l=1u ng=1
XM3PI ring3 ring2 p3 VRECT sg13_lv_pmos w=1u l=0.13u ng=1
XM3NI ring3 ring2 n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3NS n3 nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1

XM4PS p4 pbias VRECT VRECT sg13_lv_pmos w=2u l=1u ng=1
XM4PI ring4 ring3 p4 VRECT sg13_lv_pmos w=1u l=0.13u ng=1
XM4NI ring4 ring3 n4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4NS n4 nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1

XM5PS p5 pbias VRECT VRECT sg13_lv_pmos w=2u l=1u ng=1
XM5PI ring5 ring4 p5 VRECT sg13_lv_pmos w=1u l=0.13u ng=1
XM5NI ring5 ring4 n5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM5NS n5 nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* ring wiring
XCR1 ring1 VSS cparasitic c=3f
XCR2 ring2 VSS cparasitic c=3f
XCR3 ring3 VSS cparasitic c=3f
XCR4 ring4 VSS cparasitic c=3f
XCR5 ring5 VSS cparasitic c=3f

* clock buffers, taper about 4
* first stage minimum size, to load the ring node least
XMB1N buf1 ring3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1P buf1 ring3 VRECT VRECT sg13_lv_pmos w=1u l=0.13u ng=1
XMB2N buf2 buf1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMB2P buf2 buf1 VRECT VRECT sg13_lv_pmos w=5u l=0.13u ng=1

* CLK driver
XMA3N clk_pre buf2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMA3P clk_pre buf2 VRECT VRECT sg13_lv_pmos w=15u l=0.13u ng=3
* 2 mA at 0.8 V drive into 16 pF of flying caps
XMA4N CLK clk_pre VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
XMA4P CLK clk_pre VRECT VRECT sg13_lv_pmos w=60u l=0.13u ng=12

* CLKB driver, one inversion more
XMD3N clkb_pre1 buf2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMD3P clkb_pre1 buf2 VRECT VRECT sg13_lv_pmos w=5u l=0.13u ng=1
XMD4N clkb_pre2 clkb_pre1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMD4P clkb_pre2 clkb_pre1 VRECT VRECT sg13_lv_pmos w=15u l=0.13u ng=3
XMD5N CLKB clkb_pre2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
XMD5P CLKB clkb_pre2 VRECT VRECT sg13_lv_pmos w=60u l=0.13u ng=12

* clock wiring
XCW1 CLK VSS cparasitic c=50f
XCW2 CLKB VSS cparasitic c=50f

.ends labhar_osc
