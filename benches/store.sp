LABHAR store: net charging current into the storage node held at v_hold, -3 dBm at 915 MHz
.include $ROOT/ip/labhar_core.spice
.include $ROOT/benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param v_hold=2.1

* MCU load and reference
* The product's row holds 10 uA on a regulated rail. With vref_v at 0 the
* reference is absent, the LDO holds the rail near 0 V and the row is the
* charge-up before a reference made from the node can start.
.param load_ua=10
.param vref_v=0.6
.csparam vref_v={vref_v}

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* reference, rail and MCU load
Vref vref_src 0 {vref_v}
Rref vref_src VREF 10k
Crail VRAIL 0 300p
Bload VRAIL 0 I={load_ua*1e-6}*tanh(v(VRAIL)/0.05)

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

* At ss_cold the operating point lands with the LDO short of regulation (rail
* near 1.09 V) and the rail takes tens of microseconds to recover, so the
* operating point is a 500 us transient with no RF, from which the rail
* starts regulated at every corner.
optran 0 0 0 0.1u 500u 0

save v(VSTORE) v(VRAIL) v(NRST) v(xcore.VRECT) v(xcore.xosc.en) i(Vhold)
* The step is capped at 30 ps, just under what the RF allows, because a
* larger cap has about a quarter of the steps rejected.
tran 50p 2.5u 0 30p
wrdata store.dat v(xcore.VRECT) v(xcore.xosc.en) i(Vhold) v(VRAIL)

* Where the ring runs in bursts, the window runs from one rising edge of the
* enable to a later one, so it holds whole burst periods. Where the enable
* never falls after settling, the ring runs without a break and the window is
* the whole span after settling.
let t_settle = 1.5u
let t_end = time[length(time) - 1]
let vrect_mid = 0.5*v(xcore.VRECT)[length(time) - 1]
let en_high = v(xcore.xosc.en) gt vrect_mid

* enable edges after settling
let t = time
let n = length(t)
let k = 0
let rises = 0
let falls = 0
let was_high = -1
let t_first = -1
let t_last = -1
while k < n
  if t[k] >= t_settle
    if was_high > -1
      if en_high[k] > was_high
        let rises = rises + 1
        if rises = 1
          let t_first = t[k]
        end
        let t_last = t[k]
      end
      if en_high[k] < was_high
        let falls = falls + 1
      end
    end
    let was_high = en_high[k]
  end
  let k = k + 1
end

let bursts = 0
if falls = 0
  if was_high < 1
    echo "error: the ring is stopped through the whole window"
    quit 1
  end
  let t_first = t_settle
  let t_last = t_end
else
  let bursts = rises - 1
  if bursts < 3
    echo "error: fewer than three whole bursts after settling"
    quit 1
  end
end
if t_last - t_first < 0.5u
  echo "error: the window after settling spans under 0.5 us"
  quit 1
end

* an integral can be negative, so its sentinel is an impossible 1 C
let charge = 1
let duty = -1
let rail_start = -1
let rail_end = -1
let vrect_avg = -1
let nrst_avg = -1
meas tran charge integ i(Vhold) from=t_first to=t_last
meas tran duty avg en_high from=t_first to=t_last
meas tran rail_start find v(VRAIL) at=t_first
meas tran rail_end find v(VRAIL) at=t_last
meas tran vrect_avg avg v(xcore.VRECT) from=t_first to=t_last
meas tran nrst_avg avg v(NRST) from=t_first to=t_last
if charge > 0.5 | duty < 0 | rail_start < 0 | rail_end < 0 | vrect_avg < 0 | nrst_avg < 0
  echo "error: a measure did not run"
  quit 1
end

let window_us = (t_last - t_first)*1e6
let i_store = charge/(t_last - t_first)*1e6
let rail_drift = 1000*(rail_end - rail_start)
echo "window_us = $&window_us"
echo "bursts = $&bursts"
echo "ring_duty = $&duty"
echo "nrst_v = $&nrst_avg"
echo "rail_v = $&rail_end"
echo "rail_drift_mv = $&rail_drift"
echo "vrect_v = $&vrect_avg"
if nrst_avg > 0.2*rail_end and nrst_avg < 0.8*rail_end
  echo "NRST sits between 20% and 80% of the rail: the run is void"
  quit 1
end
if vref_v > 0.3
  if abs(rail_end - 1.2) > 0.012
    echo "error: the rail is more than 1% from 1.2 V, so the LDO is not regulating"
    quit 1
  end
  if abs(rail_drift) > 3
    echo "error: the rail drifts by more than 3 mV over the window, so it is not at its operating point"
    quit 1
  end
else
  if rail_end > 0.3 | nrst_avg > 0.1
    echo "error: the rail or NRST is up with VREF absent"
    quit 1
  end
end
echo "i_store_ua = $&i_store"
.endc
.end
