Pump fed from the rectifier's fit
.include $ROOT/benches/rect_thevenin.inc
VSRC src 0 {rect_vth}
RRECT src VRECT {rect_rth}
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump
.end
