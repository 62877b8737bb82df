LABHAR model: enable comparator, VRECT ramped down and up with VSTORE held
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param v_store=2.0
* the ramp spans the thresholds at any storage level, 0.9 to 0.65 V at 2.0 V
.param v_high={0.45*v_store}
.param v_low={0.325*v_store}

Vrect VRECT 0 PWL(0 {v_high} 0.3u {v_high} 3.3u {v_low} 3.6u {v_low} 6.6u {v_high})
Vstore VSTORE 0 {v_store}
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc

.control
set num_threads=1
save v(VRECT) v(xosc.en)
tran 0.5n 6.6u 0 2n
let en_mid = v(xosc.en) - 0.5*v(VRECT)
let t_stop = -1
let t_start = -1
meas tran t_stop when en_mid=0 fall=1
meas tran t_start when en_mid=0 rise=1 from=3.3u
if t_stop < 0 | t_start < 0
  echo "error: the enable did not switch both ways"
  quit 1
end
let vrect_stop = -1
let vrect_start = -1
meas tran vrect_stop find v(VRECT) at=t_stop
meas tran vrect_start find v(VRECT) at=t_start
if vrect_stop < 0 | vrect_start < 0
  echo "error: a threshold measure did not run"
  quit 1
end
echo "v_stop = $&vrect_stop"
echo "v_start = $&vrect_start"
.endc
.end
