LABHAR handover: VREF arriving while the stack clamps and the ring charges the storage node at v_hold
.include $ROOT/benches/lmatch.inc
* A reltol of 1e-3, as in the frontend testbench, halves these long runs.
.options reltol=1e-3

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}

* VREF held at 0 V while the front end settles, then stepped (0.1 us) or ramped
.param v_hold=1.2
.param vref_rise=10u
.param t_vref=2u
.param t_stop={t_vref + vref_rise + 3u}
.csparam t_vref={t_vref}
.csparam t_stop={t_stop}

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

Vref vref_src 0 PWL(0 0 {t_vref} 0 {t_vref + vref_rise} 0.6)
Rref vref_src VREF 10k

* front end into the node held at the charge-up level
XRECT RFIN VRECT VREF 0 labhar_rect
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump
Vhold hold 0 {v_hold}
Rhold VSTORE hold 1
Cstore VSTORE 0 10n

.control
set num_threads=1

* As in the frontend testbench, the cold corner's search ends in the pump's
* isolation diodes, and a 2 us transient from the start finds the no-RF state.
optran 0 0 0 1n 2u 0

save v(VRECT) v(VREF) v(CLK) v(xrect.vref_low) i(Vhold)
* The step is capped at 30 ps, just under what the RF allows.
tran 50p $&t_stop 0 30p
if time[length(time) - 1] < t_stop - 1p
  echo "error: the run stopped early"
  quit 1
end

* hand-over, where vref_low falls through half of VRECT
let low_state = v(xrect.vref_low) gt 0.5*v(VRECT)
let k = 0
let n = length(time)
let t_flip = -1
while k < n
  if time[k] > t_vref
    if low_state[k] < 1
      let t_flip = time[k]
      let vref_flip = v(VREF)[k]
      break
    end
  end
  let k = k + 1
end
if t_flip < 0
  echo "error: vref_low never falls"
  quit 1
end

* ring activity in 200 ns windows from 1 us on
* A window whose clock swings less than half of VRECT holds a stopped ring.
let t_mark = 1.2u
let stopped = 0
let windows = 0
while t_mark le t_stop
  let t_from = t_mark - 0.2u
  meas tran clock_top max v(CLK) from=$&t_from to=$&t_mark
  meas tran clock_bottom min v(CLK) from=$&t_from to=$&t_mark
  meas tran supply avg v(VRECT) from=$&t_from to=$&t_mark
  if clock_top - clock_bottom < 0.5*supply
    let stopped = stopped + 1
  end
  let windows = windows + 1
  let t_mark = t_mark + 0.2u
end

let vrect_max = -1
let vrect_min = -1
let vrect_before = -1
let vrect_after = -1
let charge_before = 1
let charge_after = 1
let t_before = t_vref - 1u
let t_late = t_stop - 1u
meas tran vrect_max max v(VRECT) from=1u to=$&t_stop
meas tran vrect_min min v(VRECT) from=1u to=$&t_stop
meas tran vrect_before avg v(VRECT) from=$&t_before to=$&t_vref
meas tran vrect_after avg v(VRECT) from=$&t_late to=$&t_stop
meas tran charge_before integ i(Vhold) from=$&t_before to=$&t_vref
meas tran charge_after integ i(Vhold) from=$&t_late to=$&t_stop
if vrect_max < 0 | vrect_min < 0 | vrect_before < 0 | vrect_after < 0 | charge_before > 0.5 | charge_after > 0.5
  echo "error: a measure did not run"
  quit 1
end
let i_before = charge_before*1e12
let i_after = charge_after*1e12
let t_flip_us = t_flip*1e6
echo "t_flip_us = $&t_flip_us"
echo "vref_flip_v = $&vref_flip"
echo "vrect_before_v = $&vrect_before"
echo "vrect_after_v = $&vrect_after"
echo "i_store_before_ua = $&i_before"
echo "i_store_after_ua = $&i_after"
echo "windows = $&windows"
echo "vrect_min_v = $&vrect_min"
echo "ring_stopped_windows = $&stopped"
echo "vrect_max_v = $&vrect_max"
.endc
.end
