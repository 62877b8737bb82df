* por: reset thresholds on a slow storage ramp, 0 to 2.4 V and back

* storage ramp at 200 us/V onto the 10 nF storage capacitor
* Slower than the OTA can slew the pass gate, so the rail does not overshoot.
VSTORE_SRC store_src 0 pwl(0 0 480u 2.4 500u 2.4 980u 0)
RSTORE store_src VSTORE 5
CSTORE VSTORE 0 10n

* reference through 10 kohm
VREF_SRC vref_src 0 0.6
RREF vref_src VREF 10k

* rail load, trim register reset input
* The MCU load is a 10 uA sink that fades below 0.1 V, so the rail cannot be
* driven negative before the storage node rises.
CRAIL VRAIL 0 300p
BLOAD VRAIL 0 I = 10u*tanh(v(VRAIL)/0.05)
CNRST NRST 0 10f

XBIAS VSTORE NBIAS PBIAS VCASC 0 labhar_bias
XLDO VSTORE VREF VRAIL 0 0 0 VRAIL NBIAS VCASC 0 labhar_ldo
XPOR VSTORE VREF VRAIL NRST PBIAS 0 labhar_por

.control
set num_threads=1
save v(VSTORE) v(VRAIL) v(NRST)
tran 0.2u 980u 0 0.2u

* crossings of NRST through half the rail, counted only with the rail above 0.6 V
let nrst_mid = v(NRST) - 0.5*v(VRAIL) - (v(VRAIL) lt 0.6)
let t_rise = -1
let t_fall = -1
meas tran t_rise when nrst_mid=0 rise=1
meas tran t_fall when nrst_mid=0 fall=1
if t_rise lt 0 or t_fall lt 0
  echo "por: NRST did not cross half the rail both ways"
  quit 1
end
let v_rise = -1
let v_fall = -1
meas tran v_rise find v(VSTORE) at=t_rise
meas tran v_fall find v(VSTORE) at=t_fall

* NRST before the release starts
let t_early = t_rise - 1u
let nrst_early_v = -1
meas tran nrst_early_v max v(NRST) from=0 to=t_early
if v_rise lt 0 or v_fall lt 0 or nrst_early_v lt 0
  echo "por: a measure failed"
  quit 1
end

echo "v_rise = $&v_rise"
echo "v_fall = $&v_fall"
echo "nrst_early_v = $&nrst_early_v"
.endc

.end
