LABHAR model: osc and pump with VRECT below the ring's stop level, VSTORE held
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param v_level=0.6
.param v_store=2.0
.csparam half_level={v_level/2}
.csparam store_level={v_store}

Vrect VRECT 0 {v_level}
Vstore VSTORE 0 {v_store}
* the enable's storage divider on its own sense source
Vdivider VSTORE sense 0
XOSC VRECT sense CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump

.control
set num_threads=1
save v(CLK) i(Vrect) i(Vstore) i(Vdivider)
tran 0.2n 800n 0 1n

let clock_swing = -1
let iout = 1
let iin = 1
let idivider = -1
meas tran clock_swing pp v(CLK) from=400n to=800n
meas tran iout avg i(Vstore) from=400n to=800n
meas tran iin avg i(Vrect) from=400n to=800n
meas tran idivider avg i(Vdivider) from=400n to=800n
if clock_swing < 0 | iout > 0.5 | iin > 0.5 | idivider < 0
  echo "error: a measure did not run"
  quit 1
end
if clock_swing > half_level
  echo "error: the ring runs with VRECT below its stop level"
  quit 1
end

* Vstore carries the pump's leak and the divider's draw, Vdivider the draw alone.
let iout = (iout + idivider)*1e6
let iin = -iin*1e6
let gdivider = idivider/store_level*1e6
echo "iout_ua = $&iout"
echo "iin_ua = $&iin"
echo "divider_us = $&gdivider"
.endc
.end
