
* every block, wired as in ip/labhar_core.spice
.subckt small_core RFIN VREF VSTORE VRAIL NRST VSS
XRECT RFIN VRECT VREF VSS labhar_rect
XOSC VRECT VSTORE CLK CLKB VSS labhar_osc
XPUMP VRECT CLK CLKB VSTORE VSS labhar_pump
XBIAS VSTORE NBIAS PBIAS VCASC VSS labhar_bias
XLDO VSTORE VREF VRAIL VSS VSS VSS VRAIL NBIAS VCASC VSS
+ labhar_ldo
XPOR VSTORE VREF VRAIL NRST PBIAS VSS labhar_por
XCW1 VRECT VSS cparasitic c=30f
.ends small_core
