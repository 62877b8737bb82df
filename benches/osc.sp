LABHAR osc: ring start-up and first power-up from 0 V at -3 dBm on the real front end
.include $ROOT/ip/labhar_core.spice
.include $ROOT/benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}

* The model's block runs find the ring running from 0.5 V at every corner, so
* the count starts when VRECT first reaches that level.
.csparam v_ring=0.5
.csparam t_count=2u
.csparam t_stop=2.25u

* A reltol of 1e-3 halves the run but moved boost_v by up to 10% and the
* ss_cold count by one cycle, so the deck keeps the project's 1e-4.

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* reference, present from the start or absent (vref_v at 0)
.param vref_v=0.6
Vref vref_src 0 {vref_v}
Rref vref_src VREF 10k

* small storage node from 0 V, so that the pump lifts it past VRECT within the run
Cstore VSTORE 0 20p

* MCU held in reset: 2 uA, then 10 uA once released, fading below 0.1 V
Crail VRAIL 0 300p
Bload VRAIL 0 I=tanh(v(VRAIL)/0.05)*(2u + 8u*0.5*(1 + tanh((v(NRST) - 0.6)/0.05)))

* trim held at code 8
XCORE RFIN VREF VSTORE VRAIL NRST 0 0 0 VRAIL 0 labhar_core

* first power-up, every supply empty
.ic v(VSTORE)=0 v(VRAIL)=0 v(NRST)=0 v(xcore.VRECT)=0

.control
set num_threads=1
save v(xcore.VRECT) v(xcore.CLK) v(xcore.xosc.en) v(VSTORE) v(VRAIL) v(NRST) v(xcore.xpor.hold)
* The step is capped at 30 ps, just under what the RF allows, because a
* larger cap has about a quarter of the steps rejected.
tran 50p $&t_stop 0 30p
wrdata osc.dat v(xcore.VRECT) v(xcore.CLK) v(xcore.xosc.en) v(VSTORE) v(VRAIL) v(NRST) v(xcore.xpor.hold)

* The operating point comes from ngspice's transient fallback, so the run is
* void unless it starts empty.
let start_vrect = abs(v(xcore.VRECT)[0])
let start_vstore = abs(v(VSTORE)[0])
let start_vrail = abs(v(VRAIL)[0])
let start_nrst = abs(v(NRST)[0])
let start_hold = abs(v(xcore.xpor.hold)[0])
if start_vrect > 0.01 | start_vstore > 0.01 | start_vrail > 0.01 | start_nrst > 0.01 | start_hold > 0.01
  echo "error: the run does not start from an empty core"
  quit 1
end

* supply arrival
let t_supply = -1
meas tran t_supply when v(xcore.VRECT)=$&v_ring rise=1
if t_supply < 0
  echo "error: VRECT never reached the ring's level"
  quit 1
end
let t_end = t_supply + t_count
if t_end > time[length(time) - 1]
  echo "error: VRECT reached the ring's level too late for a whole count"
  quit 1
end

* full swings, from below 0.2 to above 0.8 of VRECT
let t = time
let clock = v(xcore.CLK)
let supply = v(xcore.VRECT)
let n = length(t)
let k = 0
let low_seen = 0
let count = 0
while k < n
  if t[k] >= t_supply
    if t[k] <= t_end
      if clock[k] < 0.2 * supply[k]
        let low_seen = 1
      end
      if low_seen > 0
        if clock[k] > 0.8 * supply[k]
          let low_seen = 0
          let count = count + 1
        end
      end
    end
  end
  let k = k + 1
end

* levels over the last 100 ns
let vstore_end = -1
let vrect_end = -1
let vrail_end = -1
let nrst_max = -1
let t_last = t_stop - 100n
meas tran vstore_end avg v(VSTORE) from=$&t_last to=$&t_stop
meas tran vrect_end avg v(xcore.VRECT) from=$&t_last to=$&t_stop
meas tran vrail_end avg v(VRAIL) from=$&t_last to=$&t_stop
meas tran nrst_max max v(NRST) from=0 to=$&t_stop
if vstore_end < 0 | vrect_end < 0 | vrail_end < 0 | nrst_max < -0.1
  echo "error: a level measure did not run"
  quit 1
end

* reset hold node over the last 0.25 us
* NRST cannot rise while the rail is this low, so the reset is judged on the
* comparator's hold node, which must follow the storage node.
let hold_gap = abs(v(VSTORE) - v(xcore.xpor.hold))
let hold_gap_max = -10
let t_hold = t_stop - 0.25u
meas tran hold_gap_max max hold_gap from=$&t_hold to=$&t_stop
if hold_gap_max < -9
  echo "error: the hold measure did not run"
  quit 1
end

let t_supply_us = t_supply*1e6
let boost = vstore_end - vrect_end
echo "t_supply_us = $&t_supply_us"
echo "cycles = $&count"
echo "vrect_end_v = $&vrect_end"
echo "vstore_end_v = $&vstore_end"
echo "vrail_end_v = $&vrail_end"
echo "boost_v = $&boost"
echo "nrst_max_v = $&nrst_max"
echo "hold_gap_v = $&hold_gap_max"
.endc
.end
