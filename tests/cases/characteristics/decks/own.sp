Rectifier from its own copy
.subckt labhar_rect RFIN VRECT VREF VSS
D1 VSS RFIN dio
.ends labhar_rect
XRECT RFIN VRECT VREF 0 labhar_rect
.end
