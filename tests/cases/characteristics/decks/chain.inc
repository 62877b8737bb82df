* chain body
Vrf RFIN 0 SIN(0 0.5 915e6)
XCORE RFIN VREF VSTORE VRAIL NRST 0 small_core ; trim held at code 0
