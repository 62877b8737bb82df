LABHAR model: osc and pump with the ring running, VRECT and VSTORE held
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param v_level=0.8
.param v_store=2.0
.csparam half_level={v_level/2}

* VRECT rises from 0 V as in the product, because a ring started from its
* operating point can sit on its balance point for the whole run.
Vrect VRECT 0 PWL(0 0 50n {v_level})
Vstore VSTORE 0 {v_store}

* The osc's storage port only feeds the enable's divider. Held at 0 V it keeps
* the ring running at any storage level, and the divider's own draw is a
* separate figure (pump_off.sp).
Vsense sense 0 0
XOSC VRECT sense CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump

.control
set num_threads=1
save v(CLK) i(Vrect) i(Vstore)

* The run goes on in 250 ns pieces until the clock has made 10 cycles to
* settle and 4 more to average, because the clock runs from 2 MHz (0.5 V,
* ss_cold) to over 40 MHz. It gives up after 60 pieces (15 us).
let t_check = 250n
let pieces = 1
stop when time > $&t_check
tran 0.2n 15u 0 1n
let t_last = -1
meas tran t_last when v(CLK)=half_level rise=15
while t_last < 0
  if pieces >= 60
    break
  end
  let t_check = t_check + 250n
  let pieces = pieces + 1
  delete all
  stop when time > $&t_check
  resume
  let t_last = -1
  meas tran t_last when v(CLK)=half_level rise=15
end

* A ring that never starts sets the model's minimum supply rather than
* failing the run.
let t_any = -1
meas tran t_any when v(CLK)=half_level rise=1
if t_any < 0
  echo "ring_runs = 0"
  quit 0
end
if t_last < 0
  echo "error: the clock made fewer than 14 cycles in 15 us"
  quit 1
end
echo "ring_runs = 1"
let t_first = -1
meas tran t_first when v(CLK)=half_level rise=11
if t_first < 0 | t_first >= t_last
  echo "error: the window's first edge was not found"
  quit 1
end

* an integral can be negative, so its sentinel is an impossible 1 C
let span = t_last - t_first
let charge_out = 1
let charge_in = 1
meas tran charge_out integ i(Vstore) from=t_first to=t_last
meas tran charge_in integ i(Vrect) from=t_first to=t_last
if charge_out > 0.5 | charge_in > 0.5
  echo "error: a current integral did not run"
  quit 1
end
let iout = charge_out/span*1e6
let iin = -charge_in/span*1e6
let period = span/4*1e9
echo "iout_ua = $&iout"
echo "iin_ua = $&iin"
echo "period_ns = $&period"
.endc
.end
