LABHAR limiter while VREF is absent or ramps in: unloaded rectifier at -3 dBm through the L-match
* reltol 1e-3 as in the rect testbench, where it moved the clamp by 0.06 mV
.options reltol=1e-3
.include $ROOT/benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}

* VREF delay, rise time and final level, run length and largest step
* With vref_top at 0 the reference stays absent, and 1.8 us settles VRECT on
* the stack as the rect testbench does on the shunt. The stack lets go about
* 3 us after VREF is valid, which is after the end of a 10 us ramp at ff_hot,
* so a ramp runs 3 us past its end and a step 4 us.
.param vref_rise=10u
.param vref_top=0.6
.param vref_delay=0
.param vref_settle=3u
.param run_time={vref_top > 0 ? vref_delay + vref_rise + vref_settle : 1.8u}
.param max_step=40p
.csparam run_time={run_time}
.csparam settle={vref_settle}
.csparam vref_top={vref_top}
.csparam max_step={max_step}

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* reference ramped in from 0 at the RF's arrival, or after a delay
Vref vref_src 0 PWL(0 0 {vref_delay + 1p} 0 {vref_delay + 1p + vref_rise} {vref_top})
Rref vref_src VREF 10k

XRECT RFIN VRECT VREF 0 labhar_rect

* shunt and stack currents
* The extracted shunt is six fingers that the netlist renumbers, so a copy of
* the shunt outside the macro, driven with its gate and drain voltages, gives
* the current. The stack's top device is copied the same way.
EGATE copy_gate 0 xrect.gate 0 1
EDRAIN copy_drain 0 VRECT 0 1
XCOPY copy_drain copy_gate 0 0 sg13_hv_nmos w=60u l=0.45u ng=6
ESTACK stack_drain 0 VRECT 0 1
EK1 stack_source 0 xrect.k1 0 1
XSTACK stack_drain stack_drain stack_source 0 sg13_lv_nmos w=28u l=10u ng=1

.control
set num_threads=1

save v(VRECT) v(VREF) v(xrect.gate) v(xrect.vref_low) v(xrect.a1) v(xrect.o1) v(xrect.a2) v(xrect.o2) v(xrect.a3) v(xrect.o3) v(xrect.a4) i(EDRAIN) i(ESTACK)
tran 20p $&run_time 0 $&max_step
let ishunt = -1e6*i(EDRAIN)
let istack = -1e6*i(ESTACK)

* settled level, two windows of 300 ns
let t_end = run_time
let t_late = t_end - 0.3u
let t_early = t_end - 0.6u
let vrect_end = -1
let vrect_early = -1
let ishunt_end = -1000
let istack_end = -1000
meas tran vrect_early avg v(VRECT) from=$&t_early to=$&t_late
meas tran vrect_end avg v(VRECT) from=$&t_late to=$&t_end
meas tran ishunt_end avg ishunt from=$&t_late to=$&t_end
meas tran istack_end avg istack from=$&t_late to=$&t_end
if vrect_end < 0 | vrect_early < 0 | ishunt_end < -999 | istack_end < -999
  echo "limiter_vref: a settling measure did not run"
  quit 1
end
let vrect_drift = 1000*(vrect_end - vrect_early)
if abs(vrect_drift) > 10
  echo "limiter_vref: VRECT still moves by more than 10 mV over 300 ns"
  quit 1
end

* highest VRECT, and the lowest once it is first up
let vrect_max = vecmax(v(VRECT))
let istack_max = vecmax(istack)
let t_up = -1
meas tran t_up when v(VRECT)=0.9 rise=1
if t_up < 0
  echo "limiter_vref: VRECT never reaches 0.9 V"
  quit 1
end
let vrect_min = -1
meas tran vrect_min min v(VRECT) from=$&t_up to=$&t_end
if vrect_min < 0
  echo "limiter_vref: the VRECT minimum did not run"
  quit 1
end

* hand-over, where vref_low falls through half of VRECT
let low_state = v(xrect.vref_low) gt 0.5*v(VRECT)
let k = 0
let n = length(time)
let t_flip = -1
while k < n
  if time[k] > t_up
    if low_state[k] < 1
      let t_flip = time[k]
      let vref_flip = v(VREF)[k]
      let vrect_flip = v(VRECT)[k]
      break
    end
  end
  let k = k + 1
end
if vref_top > 0
  if t_flip < 0
    echo "limiter_vref: vref_low never falls"
    quit 1
  end
  let vrect_after = -1
  meas tran vrect_after max v(VRECT) from=$&t_flip to=$&t_end
  let t_flip_us = t_flip*1e6
  echo "t_flip_us = $&t_flip_us"
  echo "vref_flip_v = $&vref_flip"
  echo "vrect_flip_v = $&vrect_flip"
  echo "vrect_after_flip_max_v = $&vrect_after"
else
  if t_flip > 0
    echo "limiter_vref: vref_low falls with VREF absent"
    quit 1
  end
end

* largest voltage across any diode, anode to cathode in chain order
let vdiode_max = vecmax(abs(v(xrect.a1)))
let stress = vecmax(abs(v(xrect.o1) - v(xrect.a1)))
if stress > vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.a2) - v(xrect.o1)))
if stress > vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.o2) - v(xrect.a2)))
if stress > vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.a3) - v(xrect.o2)))
if stress > vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.o3) - v(xrect.a3)))
if stress > vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.a4) - v(xrect.o3)))
if stress > vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(VRECT) - v(xrect.a4)))
if stress > vdiode_max
  let vdiode_max = stress
end

* trace, averaged over 200 ns every 1 us
let t_mark = 0.2u
while t_mark le t_end
  let t_from = t_mark - 0.2u
  meas tran trace_vrect avg v(VRECT) from=$&t_from to=$&t_mark
  meas tran trace_vref avg v(VREF) from=$&t_from to=$&t_mark
  meas tran trace_shunt avg ishunt from=$&t_from to=$&t_mark
  meas tran trace_stack avg istack from=$&t_from to=$&t_mark
  echo "trace $&t_mark s: VRECT $&trace_vrect V, VREF $&trace_vref V, shunt $&trace_shunt uA, stack $&trace_stack uA"
  let t_mark = t_mark + 1u
end

echo "vrect_v = $&vrect_end"
echo "vrect_drift_mv = $&vrect_drift"
echo "vrect_min_v = $&vrect_min"
echo "ishunt_end_ua = $&ishunt_end"
echo "istack_end_ua = $&istack_end"
echo "istack_max_ua = $&istack_max"
echo "vrect_max_v = $&vrect_max"
echo "vdiode_max_v = $&vdiode_max"
.endc
.end
