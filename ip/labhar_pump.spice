* labhar_pump: two cross-coupled stages from VRECT to VSTORE

.subckt labhar_pump VRECT CLK CLKB VSTORE VSS

* stage 1, VRECT to mid
* NMOS in an isolated p-well tied to its source, to avoid body effect at the
* upper stage. Each deep n-well is tied to its own p-well, because VSTORE starts
* at 0 V and would forward-bias the well junction.
* 70 uA at 0.8 V gate drive (ss_cold), five times the 13.5 uA output
XM1NA fly1a fly1b VRECT VRECT sg13_hv_nmos w=40u l=0.45u ng=4
XM1NB fly1b fly1a VRECT VRECT sg13_hv_nmos w=40u l=0.45u ng=4
* 65 uA at 0.8 V gate drive (ss_cold)
XM1PA fly1a fly1b mid mid sg13_hv_pmos w=100u l=0.4u ng=10
XM1PB fly1b fly1a mid mid sg13_hv_pmos w=100u l=0.4u ng=10
XISO1 VRECT VRECT VSS isolbox w=30u l=20u
* 8 pF each, f C of 50 uS at 6 MHz
XC1A fly1a CLK cap_cmim w=73u l=73u
XC1B fly1b CLKB cap_cmim w=73u l=73u

* stage 2, mid to VSTORE
XM2NA fly2a fly2b mid mid sg13_hv_nmos w=40u l=0.45u ng=4
XM2NB fly2b fly2a mid mid sg13_hv_nmos w=40u l=0.45u ng=4
XM2PA fly2a fly2b VSTORE VSTORE sg13_hv_pmos w=100u l=0.4u ng=10
XM2PB fly2b fly2a VSTORE VSTORE sg13_hv_pmos w=100u l=0.4u ng=10
XISO2 mid mid VSS isolbox w=30u l=20u
XC2A fly2a CLK cap_cmim w=73u l=73u
XC2B fly2b CLKB cap_cmim w=73u l=73u

* wiring and bottom plates
XCW1 fly1a VSS cparasitic c=20f
XCW2 fly1b VSS cparasitic c=20f
XCW3 fly2a VSS cparasitic c=20f
XCW4 fly2b VSS cparasitic c=20f
XCW5 mid VSS cparasitic c=20f
XCW6 CLK VSS cparasitic c=120f
XCW7 CLKB VSS cparasitic c=120f

.ends labhar_pump
