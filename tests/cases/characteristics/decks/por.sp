Reset comparator with bias and LDO
XBIAS VSTORE NBIAS PBIAS VCASC 0 labhar_bias
XLDO VSTORE VREF VRAIL 0 0 0 VRAIL NBIAS VCASC 0 labhar_ldo
XPOR VSTORE VREF VRAIL NRST PBIAS 0 labhar_por
.end
