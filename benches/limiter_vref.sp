LABHAR limiter while VREF ramps in: unloaded rectifier at -3 dBm through the L-match
* reltol 1e-3 as in the rect testbench, where it moved the clamp by 0.06 mV
.options reltol=1e-3
.include $ROOT/benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}

* VREF rise time, run length and largest step
.param vref_rise=10u
.param run_time={vref_rise + 5u}
.param max_step=40p
.csparam rise={vref_rise}
.csparam run_time={run_time}
.csparam max_step={max_step}

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* reference ramped in from 0 at the RF's arrival
Vref vref_src 0 PWL(0 0 {vref_rise} 0.6)
Rref vref_src VREF 10k

XRECT RFIN VRECT VREF 0 labhar_rect

* shunt current
* The extracted shunt is six fingers that the netlist renumbers, so a copy of
* the shunt outside the macro, driven with its gate and drain voltages, gives
* the current.
EGATE copy_gate 0 xrect.gate 0 1
EDRAIN copy_drain 0 VRECT 0 1
XCOPY copy_drain copy_gate 0 0 sg13_hv_nmos w=60u l=0.45u ng=6

.control
set num_threads=1

save v(VRECT) v(VREF) v(xrect.gate) v(xrect.a1) v(xrect.o1) v(xrect.a2) v(xrect.o2) v(xrect.a3) v(xrect.o3) v(xrect.a4) i(EDRAIN)
tran 20p $&run_time 0 $&max_step
let ishunt = -1e6*i(EDRAIN)

* windows: VREF below the hold's flip near 0.3 V, then rising, then settled
let t_half = 0.5*rise
let t_end = run_time
let t_last = t_end - 1u

* highest VRECT, and the lowest once it is first up
let vrect_max_v = vecmax(v(VRECT))
let t_up = -1
meas tran t_up when v(VRECT)=0.9 rise=1
if t_up lt 0
  echo "limiter_vref: VRECT never reaches 0.9 V"
  quit 1
end
let vrect_min_v = -1
meas tran vrect_min_v min v(VRECT) from=$&t_up to=$&t_end
let vrect_end_v = -1
meas tran vrect_end_v avg v(VRECT) from=$&t_last to=$&t_end

* shunt current in each window
let ishunt_low_ua = -1
let ishunt_ramp_ua = -1
let ishunt_end_ua = -1
meas tran ishunt_low_ua max ishunt from=0 to=$&t_half
meas tran ishunt_ramp_ua max ishunt from=$&t_half to=$&rise
meas tran ishunt_end_ua avg ishunt from=$&t_last to=$&t_end
let vref_shunt_on_v = -1
let t_on = -1
meas tran t_on when ishunt=1 rise=1
if t_on gt 0
  meas tran vref_shunt_on_v find v(VREF) at=$&t_on
end
if vrect_min_v lt 0 or vrect_end_v lt 0 or ishunt_low_ua lt -1 or ishunt_ramp_ua lt -1 or ishunt_end_ua lt -1
  echo "limiter_vref: a measure failed"
  quit 1
end

* largest voltage across any diode, anode to cathode in chain order
let vdiode_max = vecmax(abs(v(xrect.a1)))
let stress = vecmax(abs(v(xrect.o1) - v(xrect.a1)))
if stress gt vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.a2) - v(xrect.o1)))
if stress gt vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.o2) - v(xrect.a2)))
if stress gt vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.a3) - v(xrect.o2)))
if stress gt vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.o3) - v(xrect.a3)))
if stress gt vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(xrect.a4) - v(xrect.o3)))
if stress gt vdiode_max
  let vdiode_max = stress
end
let stress = vecmax(abs(v(VRECT) - v(xrect.a4)))
if stress gt vdiode_max
  let vdiode_max = stress
end

* trace, VRECT, VREF, gate and shunt averaged over 200 ns every 1 us
let t_mark = 0.2u
while t_mark le t_end
  let t_from = t_mark - 0.2u
  meas tran trace_vrect avg v(VRECT) from=$&t_from to=$&t_mark
  meas tran trace_vref avg v(VREF) from=$&t_from to=$&t_mark
  meas tran trace_gate avg v(xrect.gate) from=$&t_from to=$&t_mark
  meas tran trace_shunt avg ishunt from=$&t_from to=$&t_mark
  echo "trace $&t_mark s: VRECT $&trace_vrect V, VREF $&trace_vref V, gate $&trace_gate V, shunt $&trace_shunt uA"
  let t_mark = t_mark + 1u
end

echo "vrect_max_v = $&vrect_max_v"
echo "vrect_min_v = $&vrect_min_v"
echo "vrect_end_v = $&vrect_end_v"
echo "vdiode_max_v = $&vdiode_max"
echo "ishunt_low_ua = $&ishunt_low_ua"
echo "ishunt_ramp_ua = $&ishunt_ramp_ua"
echo "ishunt_end_ua = $&ishunt_end_ua"
echo "vref_shunt_on_v = $&vref_shunt_on_v"
.endc
.end
