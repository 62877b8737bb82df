LABHAR limiter_stack: stack clamp without VREF and stack current with VREF valid, RF quiet
.include $ROOT/benches/lmatch.inc
.include $ROOT/benches/rect_thevenin.inc

* quiet RF port
Rsrc src 0 50
XMATCH src RFIN lmatch

* unloaded rectifier as its Thevenin source at the corner
VTH thevenin 0 {rect_vth}
RTH thevenin VRECT {rect_rth}

VREF_SRC vref_src 0 PWL(0 0 1 0)
RREF vref_src VREF 10k

XRECT RFIN VRECT VREF 0 labhar_rect

* stack current
* The extracted stack may be renamed device by device, so a copy of its top
* device outside the macro, driven with its drain and source voltages, gives
* the current.
EDRAIN copy_drain 0 VRECT 0 1
ESOURCE copy_source 0 xrect.k1 0 1
XCOPY copy_drain copy_drain copy_source 0 sg13_lv_nmos w=28u l=10u ng=1

.control
set num_threads=1
* Figures kept across analyses are made before the first, so they sit in the
* constants plot, and are then reached as const.name.
let vrect_novref = -1
let stack_novref = -1
let vref_valid = -1
let vrect_valid = -1
let vrect_end = -1
let stack_valid = -1
let stack_en_valid = -1

* VREF held at 0 V for 20 us, then ramped to 0.6 V over 100 us
* With RF quiet the run takes large steps, and the transient settles the
* stack enable's capacitor where an operating point search stalls at ss_cold.
alter @vref_src[pwl] = [ 0 0 20u 0 120u 0.6 150u 0.6 ]
tran 0.1u 150u 0 0.2u
meas tran vrect_at find v(VRECT) at=19.9u
meas tran top_at find v(copy_drain) at=19.9u
let const.vrect_novref = vrect_at
let istack = -1e6*i(EDRAIN)
meas tran stack_at find istack at=19.9u
let const.stack_novref = stack_at
let stack_on = v(xrect.stack_en) gt 0.5*v(VRECT)
let k = 0
let n = length(stack_on)
while k < n
  if time[k] gt 20u
    if stack_on[k] < 1
      let const.vref_valid = v(VREF)[k]
      let const.vrect_valid = v(VRECT)[k]
      break
    end
  end
  let k = k + 1
end
meas tran vrect_last avg v(VRECT) from=140u to=150u
let const.vrect_end = vrect_last

* stack current with VREF valid and VRECT forced to 1.1 V
alter rth resistance = 1m
alter vth dc = 1.1
alter @vref_src[pwl] = [ 0 0.6 50u 0.6 ]
tran 0.1u 50u 0 0.2u
let istack = -1e6*i(EDRAIN)
meas tran stack_last avg istack from=40u to=50u
meas tran enable_last avg v(xrect.stack_en) from=40u to=50u
let const.stack_valid = stack_last
let const.stack_en_valid = enable_last

if const.vrect_novref < 0 | const.stack_novref < 0 | const.vrect_end < 0 | const.stack_en_valid < 0
  echo "limiter_stack: a measure did not run"
  quit 1
end
echo "stack_novref_ua = $&const.stack_novref"
if const.vref_valid < 0
  echo "limiter_stack: the stack stays on up to VREF 0.6 V, so no VREF-valid level is printed"
else
  let valid_ratio = const.vref_valid/const.vrect_valid
  echo "vref_valid_v = $&const.vref_valid"
  echo "vref_valid_ratio = $&valid_ratio"
end
echo "vrect_valid_end_v = $&const.vrect_end"
echo "stack_en_valid_v = $&const.stack_en_valid"
echo "vrect_novref_v = $&const.vrect_novref"
echo "stack_valid_ua = $&const.stack_valid"
.endc
.end
