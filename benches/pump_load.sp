LABHAR pump_load: ring and pump on the real front end into a storage node held at 1.8 V
.include $ROOT/benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.csparam t_settle=1u
.csparam t_stop=1.8u

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* rectifier, ring and pump into the storage node held by a source
Vref vref_src 0 0.6
Rref vref_src VREF 10k
XRECT RFIN VRECT VREF 0 labhar_rect
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump
Vstore VSTORE 0 1.8

.control
set num_threads=1

* The no-RF state with VSTORE held is the one that stalls gmin and source
* stepping at cold crossings (as in the frontend testbench), so we go
* straight to a transient operating point.
optran 0 0 0 1n 2u 0

save v(VRECT) v(CLK) v(xosc.en) i(Vstore)
* The step is capped at 30 ps, just under what the RF allows, because a
* larger cap has about a quarter of the steps rejected.
tran 50p $&t_stop 0 30p
if time[length(time) - 1] < t_stop - 1p
  echo "error: the run stopped early"
  quit 1
end
wrdata pump_load.dat v(VRECT) v(CLK) v(xosc.en) i(Vstore)

* enable edges after settling, at half of VRECT
let t = time
let enable = v(xosc.en)
let supply = v(VRECT)
let n = length(t)
let k = 0
let started = 0
let enable_high = 0
let enable_rises = 0
let enable_falls = 0
let first_rise = -1
let last_rise = -1
let enable_at_start = 0
while k < n
  if t[k] >= t_settle
    let enable_now = enable[k] gt 0.5*supply[k]
    if started > 0
      if enable_now > enable_high
        let enable_rises = enable_rises + 1
        if enable_rises = 1
          let first_rise = t[k]
        end
        let last_rise = t[k]
      end
      if enable_now < enable_high
        let enable_falls = enable_falls + 1
      end
    else
      let started = 1
      let enable_at_start = enable_now
    end
    let enable_high = enable_now
  end
  let k = k + 1
end

* Bursts: whole burst periods, from the first rising edge of the enable to
* the last. A ring that never stops: whole clock cycles. A ring stopped
* throughout: the whole window. One edge alone voids the run.
let window_start = -1
let window_stop = -1
let bursts = enable_rises - 1
if enable_rises >= 2
  let window_start = first_rise
  let window_stop = last_rise
else
  if enable_rises = 0 & enable_falls = 0 & enable_at_start > 0
    let bursts = 0
    let vrect_settled = -1
    meas tran vrect_settled avg v(VRECT) from=$&t_settle to=$&t_stop
    let half = 0.5*vrect_settled
    meas tran window_start when v(CLK)=$&half rise=1 from=$&t_settle
    meas tran window_stop when v(CLK)=$&half rise=last
  else
    if enable_rises = 0 & enable_falls = 0
      let bursts = 0
      let window_start = t_settle
      let window_stop = t_stop
    else
      echo "error: the enable switched too few times to average over whole burst periods"
      quit 1
    end
  end
end
if window_start < 0 | window_stop < window_start + 0.3u
  echo "error: the averaging window spans under 0.3 us"
  quit 1
end

* output current, ring duty and VRECT over the window
let enable_state = v(xosc.en) gt 0.5*v(VRECT)
let charge = 1
let duty = -1
let vrect_avg = -1
meas tran charge integ i(Vstore) from=window_start to=window_stop
meas tran duty avg enable_state from=window_start to=window_stop
meas tran vrect_avg avg v(VRECT) from=window_start to=window_stop
if charge > 0.5 | duty < 0 | vrect_avg < 0
  echo "error: a measure over the window did not run"
  quit 1
end
let window = window_stop - window_start
let iout_ua = charge/window*1e6
let window_us = window*1e6
echo "window_us = $&window_us"
echo "bursts = $&bursts"
echo "duty = $&duty"
echo "vrect_v = $&vrect_avg"
echo "iout_ua = $&iout_ua"

.endc

.end
