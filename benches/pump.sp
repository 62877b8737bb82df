pump bench: charge pump driven by the ring oscillator from the rectified supply

* the limiter holds VRECT at its clamp with under 40 ohm of output resistance
* (shunt sweep, ff_hot worst), so 100 ohm stands for the rectifier
.param rout_rect=100
.param t_ramp=100n
.csparam vrect_level={vrect}

* three copies, each fed through the rectifier's output resistance
* copy 1 into 1.8 V, copy 2 into 2.0 V, copy 3 open
VSRC1 src1 0 PWL(0 0 {t_ramp} {vrect})
RRECT1 src1 vrect1 {rout_rect}
CHOLD1 vrect1 0 20p
XOSC1 vrect1 vstore1 clk1 clkb1 0 labhar_osc
XPUMP1 vrect1 clk1 clkb1 vstore1 0 labhar_pump
VSTORE1 vstore1 0 1.8

VSRC2 src2 0 PWL(0 0 {t_ramp} {vrect})
RRECT2 src2 vrect2 {rout_rect}
CHOLD2 vrect2 0 20p
XOSC2 vrect2 vstore2 clk2 clkb2 0 labhar_osc
XPUMP2 vrect2 clk2 clkb2 vstore2 0 labhar_pump
VSTORE2 vstore2 0 2.0

* open output starts at 0 V on a small cap, so it settles within the run
VSRC3 src3 0 PWL(0 0 {t_ramp} {vrect})
RRECT3 src3 vrect3 {rout_rect}
CHOLD3 vrect3 0 20p
XOSC3 vrect3 vstore3 clk3 clkb3 0 labhar_osc
XPUMP3 vrect3 clk3 clkb3 vstore3 0 labhar_pump
CSTORE3 vstore3 0 0.5p

.control
set num_threads=1
save v(vrect1) v(clk1) i(vstore1) i(vsrc1) v(vrect2) v(clk2) i(vstore2) v(vstore3)
tran 0.2n 2.6u 0 1n

* average over eight whole clock cycles after settling
let ok = 1
let start1 = -1
let stop1 = -1
let start2 = -1
let stop2 = -1
meas tran start1 when v(clk1)=0.4*vrect_level rise=1 from=1.2u
meas tran stop1 when v(clk1)=0.4*vrect_level rise=9 from=1.2u
meas tran start2 when v(clk2)=0.4*vrect_level rise=1 from=1.2u
meas tran stop2 when v(clk2)=0.4*vrect_level rise=9 from=1.2u
if start1 < 0 | stop1 < 0 | start2 < 0 | stop2 < 0
  echo "error: the clock did not complete eight cycles after settling"
  let ok = 0
end

if ok > 0
  meas tran charge1 integ i(vstore1) from=start1 to=stop1
  meas tran charge2 integ i(vstore2) from=start2 to=stop2
  meas tran input1 integ i(vsrc1) from=start1 to=stop1
  let iout_ua = charge1 / (stop1 - start1) * 1e6
  let iout2_ua = charge2 / (stop2 - start2) * 1e6
  let irect_ua = -input1 / (stop1 - start1) * 1e6
  let freq_mhz = 8 / (stop1 - start1) / 1e6
  echo "iout_ua = $&iout_ua"
  echo "iout2_ua = $&iout2_ua"
  echo "irect_ua = $&irect_ua"
  echo "freq_mhz = $&freq_mhz"
end

* open-circuit level, largest value of the run and the last 300 ns
meas tran vstore_max_v max v(vstore3) from=0 to=2.6u
meas tran vstore_end_v avg v(vstore3) from=2.3u to=2.6u
.endc

.end
