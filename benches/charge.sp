LABHAR charge: first power-up, the pump charges a 470 pF storage node from 0 V with bias, LDO and reset on it

* rectifier at -3 dBm as its Thevenin equivalent at this corner, fitted by
* scripts/rect_thevenin.py from runs of labhar_rect with VRECT held by a source
.include $ROOT/benches/rect_thevenin.inc
VSRC src 0 PWL(0 0 100n {rect_vth})
RRECT src VRECT {rect_rth}
CHOLD VRECT 0 20p

* The limiter as a 100 ohm shunt above its clamp level, so that VRECT cannot
* pass the clamp while the pump is still light.
Bclamp VRECT 0 I=max(v(VRECT) - rect_vclamp, 0)/100

* small storage capacitor from 0 V, so the run reaches the trip point in tens of microseconds
CSTORE VSTORE 0 470p

Vref vref_src 0 0.6
Rref vref_src VREF 10k

* MCU: 2 uA while held in reset, 10 uA once released, fading below 0.1 V
Crail VRAIL 0 300p
Bload VRAIL 0 I=tanh(v(VRAIL)/0.05)*(2u + 8u*0.5*(1 + tanh((v(NRST) - 0.6)/0.05)))

* end-of-run flag, a bench element that nothing loads
Bdone done 0 V=(v(NRST) > 0.9 && v(VSTORE) > 2.1) ? 1 : 0

XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump
XBIAS VSTORE NBIAS PBIAS VCASC 0 labhar_bias
XLDO VSTORE VREF VRAIL 0 0 0 VRAIL NBIAS VCASC 0 labhar_ldo
XPOR VSTORE VREF VRAIL NRST PBIAS 0 labhar_por

.ic v(VSTORE)=0 v(VRAIL)=0 v(NRST)=0 v(VRECT)=0

.control
set num_threads=1
save v(VSTORE) v(NRST) v(VRAIL) v(VRECT) v(done)

* the run ends once the reset has released and the storage node is past 2.1 V
stop when v(done) > 0.5
tran 1n 100u 0 1n
let t_end = time[length(time) - 1]
let vstore_peak = vecmax(v(VSTORE))
let rail_peak = vecmax(v(VRAIL))
let t_release = -1
meas tran t_release when v(NRST)=0.6 rise=1
let t_release_us = t_release*1e6
let t_end_us = t_end*1e6
echo "t_end_us = $&t_end_us"
echo "rail_peak_v = $&rail_peak"
echo "vstore_peak_v = $&vstore_peak"
if t_release > 0
  echo "t_release_us = $&t_release_us"
else
  echo "the reset never released"
end
.endc
.end
