LABHAR store: net charging current into the storage node held at 2.1 V, -3 dBm at 915 MHz, 10 uA load, reset released
.include $ROOT/ip/labhar_core.spice
.include $ROOT/benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param v_hold=2.1
.param t_settle=2.5u
.param t_stop=3.5u

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* reference, rail and MCU load
Vref vref_src 0 0.6
Rref vref_src VREF 10k
Crail VRAIL 0 300p
Bload VRAIL 0 I=10u*tanh(v(VRAIL)/0.05)

* storage node held by a source, the product's capacitor beside it
Vhold hold 0 {v_hold}
Rhold VSTORE hold 1
Cstore VSTORE 0 10n

* trim held at code 8
XCORE RFIN VREF VSTORE VRAIL NRST 0 0 0 VRAIL 0 labhar_core

* Reset starts released (hold low). The rail gets only a nodeset, because a
* rail forced by .ic feeds the load from its 300 pF for tens of microseconds.
* The bias and LDO nodes get one too, because at ff_hot the operating point
* otherwise finds the reference off or the rail at 1.36 to 1.38 V.
.ic v(xcore.xpor.hold)=0
.nodeset v(VRAIL)=1.2 v(xcore.VRECT)=0 v(xcore.NBIAS)=0.65 v(xcore.PBIAS)=1.2 v(xcore.VCASC)=1.35
+ v(xcore.xldo.gate)=1.47 v(xcore.xldo.fb)=0.6 v(xcore.xldo.tail)=0.42 v(xcore.xldo.mirror)=1.345
+ v(xcore.xldo.drain_ref)=0.63 v(xcore.xldo.drain_fb)=0.63

.control
set num_threads=1
save v(VSTORE) v(VRAIL) v(NRST) v(xcore.VRECT) v(xcore.CLK) i(Vhold)
tran 50p 3.5u 0 50p

* whole clock cycles from the first rising edge after settling to the last one
let ok = 1
let t_first = -1
let t_last = -1
let vrect_mid = 0.5*v(xcore.VRECT)[length(time) - 1]
meas tran t_first when v(xcore.CLK)=vrect_mid rise=1 from=2.5u
meas tran t_last when v(xcore.CLK)=vrect_mid rise=last
if t_first < 0 | t_last < 0
  echo "error: no clock edge after settling"
  quit 1
end
if t_last - t_first < 0.5u
  echo "error: the clock edges after settling span under 0.5 us"
  quit 1
end

* edges in the window
let t = time
let clock = v(xcore.CLK)
let n = length(t)
let k = 0
let high = 1
let cycles = 0
while k < n
  if t[k] >= t_first
    if t[k] <= t_last
      if clock[k] < vrect_mid
        let high = 0
      end
      if high < 1
        if clock[k] > vrect_mid
          let high = 1
          let cycles = cycles + 1
        end
      end
    end
  end
  let k = k + 1
end

* an integral can be negative, so its sentinel is an impossible 1 C
let charge = 1
let rail_start = -1
let rail_end = -1
let vrect_avg = -1
let nrst_avg = -1
meas tran charge integ i(Vhold) from=t_first to=t_last
meas tran rail_start find v(VRAIL) at=t_first
meas tran rail_end find v(VRAIL) at=t_last
meas tran vrect_avg avg v(xcore.VRECT) from=t_first to=t_last
meas tran nrst_avg avg v(NRST) from=t_first to=t_last
if charge > 0.5 | rail_start < 0 | rail_end < 0 | vrect_avg < 0 | nrst_avg < 0
  echo "error: a measure did not run"
  quit 1
end

let window_us = (t_last - t_first)*1e6
let i_store = charge/(t_last - t_first)*1e6
let rail_drift = 1000*(rail_end - rail_start)
echo "window_us = $&window_us"
echo "cycles = $&cycles"
echo "nrst_v = $&nrst_avg"
echo "rail_v = $&rail_end"
echo "rail_drift_mv = $&rail_drift"
echo "vrect_v = $&vrect_avg"
if nrst_avg > 0.2*rail_end and nrst_avg < 0.8*rail_end
  echo "NRST sits between 20% and 80% of the rail: the run is void"
  quit 1
end
if abs(rail_drift) > 3
  echo "error: the rail drifts by more than 3 mV over the window, so it is not at its operating point"
  quit 1
end
echo "i_store_ua = $&i_store"
.endc
.end
