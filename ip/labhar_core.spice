* labhar_core: rectifier, oscillator, pump, bias, LDO and reset comparator

.subckt labhar_core RFIN VREF VSTORE VRAIL NRST TRIM0 TRIM1 TRIM2 TRIM3 VSS

* harvesting path
XRECT RFIN VRECT VREF VSS labhar_rect
XOSC VRECT VSTORE CLK CLKB VSS labhar_osc
XPUMP VRECT CLK CLKB VSTORE VSS labhar_pump

* regulation and reset
XBIAS VSTORE NBIAS PBIAS VCASC VSS labhar_bias
XLDO VSTORE VREF VRAIL TRIM0 TRIM1 TRIM2 TRIM3 NBIAS VCASC VSS labhar_ldo
XPOR VSTORE VREF VRAIL NRST PBIAS VSS labhar_por

* estimated routing between blocks, about 0.1 fF/um
XCW1 VRECT VSS cparasitic c=30f
XCW2 CLK VSS cparasitic c=20f
XCW3 CLKB VSS cparasitic c=20f
XCW4 VSTORE VSS cparasitic c=40f
XCW5 VREF VSS cparasitic c=20f
XCW6 NBIAS VSS cparasitic c=10f
XCW7 PBIAS VSS cparasitic c=10f
XCW8 VCASC VSS cparasitic c=10f

.ends labhar_core
