LABHAR ceiling: storage node charged by the front end at -3 dBm until the ring's enable stops it
.include $ROOT/benches/lmatch.inc
* A reltol of 1e-3, as in the frontend testbench, halves these long runs.
.options reltol=1e-3

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}

* storage node and reference
* 2 nF from 2.6 V rises at 5 to 15 mV/us, a rate at which the enable's
* divider and comparator follow the node, and reaches the enable's stop with
* VREF absent (VRECT on the stack) and present (VRECT on the shunt) within
* the run.
.param c_store=2n
.param v_start=2.6
.param vref_v=0.6
.param t_stop=40u
.csparam t_stop={t_stop}
.csparam v_start={v_start}

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

Vref vref_src 0 {vref_v}
Rref vref_src VREF 10k

XRECT RFIN VRECT VREF 0 labhar_rect
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump
Cstore VSTORE 0 {c_store}
.ic v(VSTORE)={v_start}

.control
set num_threads=1

* As in the frontend testbench, the cold corner's search ends in the pump's
* isolation diodes, and a 2 us transient from the start finds the no-RF state.
optran 0 0 0 1n 2u 0

save v(VRECT) v(VSTORE) v(xosc.en)
* The step is capped at 30 ps, just under what the RF allows.
tran 50p $&t_stop 0 30p
if time[length(time) - 1] < t_stop - 1p
  echo "error: the run stopped early"
  quit 1
end

* the ring must have stopped for good before the end
let enable_high = v(xosc.en) gt 0.5*v(VRECT)
let k = 0
let n = length(time)
let t_last_on = -1
let bursts = 0
let was_high = 0
while k < n
  if enable_high[k] > 0
    let t_last_on = time[k]
  end
  if enable_high[k] > was_high
    let bursts = bursts + 1
  end
  let was_high = enable_high[k]
  let k = k + 1
end
let t_quiet = t_stop - 5u
if t_last_on > t_quiet
  echo "error: the ring still ran within 5 us of the end, so the node had not reached its ceiling"
  quit 1
end

let vstore_max = -1
let vstore_end = -1
let vrect_end = -1
let vstore_early = -1
let t_late = t_stop - 1u
let t_rate = 2u
meas tran vstore_max max v(VSTORE)
meas tran vstore_end avg v(VSTORE) from=$&t_late to=$&t_stop
meas tran vrect_end avg v(VRECT) from=$&t_late to=$&t_stop
meas tran vstore_early find v(VSTORE) at=$&t_rate
if vstore_max < 0 | vstore_end < 0 | vrect_end < 0 | vstore_early < 0
  echo "error: a level measure did not run"
  quit 1
end
let rate = 1000*(vstore_early - v_start)/(t_rate*1e6)
let t_stopped_us = t_last_on*1e6
let ratio = vrect_end/vstore_end
echo "rate_start_mv_per_us = $&rate"
echo "bursts = $&bursts"
echo "t_stopped_us = $&t_stopped_us"
echo "vrect_end_v = $&vrect_end"
echo "vstore_end_v = $&vstore_end"
echo "stop_ratio = $&ratio"
echo "vstore_max_v = $&vstore_max"
.endc
.end
