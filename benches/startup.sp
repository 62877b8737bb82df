* startup: bias, LDO and reset comparator from a storage ramp starting at 0 V

* storage ramp at 35 mV/us onto the 10 nF storage capacitor
* A test ramp, about ten times the chain's own charge of 10 nF at -3 dBm,
* where the rectifier limits the pump. The ring and pump on a stiff 1.1 V
* supply deliver 292 uA into 1.8 V and 273 uA into 2.0 V at ff_hot, about
* 350 uA near 1.2 V where the rail comes into regulation, and the ring stops
* near 3.24 V open-circuit. The ramp does not give the highest rail at the
* chain's own, slower rate or on a return after a brown-out.
.param ramp_rate=35k
VSTORE_SRC store_src 0 pwl(0 0 {vdd/ramp_rate} {vdd})
RSTORE store_src VSTORE 5
CSTORE VSTORE 0 10n

* reference through 10 kohm
VREF_SRC vref_src 0 0.6
RREF vref_src VREF 10k

* rail load, trim code 8, trim register reset input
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
save v(VSTORE) v(VRAIL)
tran 0.1u 400u 0 0.2u

* rail error over the last 100 us
let rail_max = -1
let rail_min = -1
meas tran rail_max max v(VRAIL) from=300u to=400u
meas tran rail_min min v(VRAIL) from=300u to=400u
if rail_max lt 0 or rail_min lt 0
  echo "startup: rail measure failed"
  quit 1
end
let err_high = rail_max - 1.2
let err_low = 1.2 - rail_min
let rail_err_pct = 100*err_high/1.2
if err_low gt err_high
  let rail_err_pct = 100*err_low/1.2
end

* highest rail during the ramp, against the thin-oxide rating
let rail_peak_v = -1
meas tran rail_peak_v max v(VRAIL) from=0 to=400u
if rail_peak_v lt 0
  echo "startup: peak measure failed"
  quit 1
end

* lowest rail once the ramp has ended, for the record
let rail_after_v = -1
meas tran rail_after_v min v(VRAIL) from=100u to=300u
if rail_after_v lt 0
  echo "startup: post-ramp measure failed"
  quit 1
end

echo "rail_err_pct = $&rail_err_pct"
echo "rail_peak_v = $&rail_peak_v"
echo "rail_after_v = $&rail_after_v"
.endc

.end
