LABHAR charge: first power-up, the pump charges a small storage capacitor from 0 V with bias, LDO and reset on it

* rectified supply through the rectifier's output resistance
.param rout_rect=3k
VSRC src 0 PWL(0 0 100n {vrect})
RRECT src VRECT {rout_rect}
CHOLD VRECT 0 20p

* small storage capacitor from 0 V, so the run reaches the trip point in tens of microseconds
CSTORE VSTORE 0 100p

Vref vref_src 0 0.6
Rref vref_src VREF 10k

* MCU: 2 uA while held in reset, 10 uA once released, fading below 0.1 V
Crail VRAIL 0 300p
Bload VRAIL 0 I=tanh(v(VRAIL)/0.05)*(2u + 8u*0.5*(1 + tanh((v(NRST) - 0.6)/0.05)))

XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump
XBIAS VSTORE NBIAS PBIAS VCASC 0 labhar_bias
XLDO VSTORE VREF VRAIL 0 0 0 VRAIL NBIAS VCASC 0 labhar_ldo
XPOR VSTORE VREF VRAIL NRST PBIAS 0 labhar_por

.ic v(VSTORE)=0 v(VRAIL)=0 v(NRST)=0

.control
set num_threads=1
save v(VSTORE) v(NRST) v(VRAIL) v(VRECT)
tran 1n 60u 0 2n
let t_release = -1
meas tran t_release when v(NRST)=0.6 rise=1
meas tran vstore_end avg v(VSTORE) from=58u to=60u
meas tran vstore_peak max v(VSTORE) from=0 to=60u
if t_release < 0
  echo "the reset never released"
end
let t_release_us = t_release*1e6
echo "vstore_end_v = $&vstore_end"
echo "vstore_peak_v = $&vstore_peak"
if t_release > 0
  echo "t_release_us = $&t_release_us"
end
.endc
.end
