LABHAR pump: ring and pump fed at vrect, open output
* Fed through the limiter's clamped output resistance (under 40 ohm in the
* shunt sweep, ff_hot worst). The output starts at 0 V on a small cap, so it
* settles within the run.
Vsupply supply 0 PWL(0 0 100n {vrect})
Rsupply supply VRECT 100
Chold VRECT 0 20p
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump
Cstore VSTORE 0 0.5p

.control
set num_threads=1

* At ss_cold with vrect at 1.1 V a 1 ns step limit ends in a timestep too
* small in the isolation diode when the ring stops, so the limit is 0.5 ns.
save v(VSTORE)
tran 0.2n 2.6u 0 0.5n
if time[length(time) - 1] < 2.6u - 1p
  echo "error: the run stopped early"
  quit 1
end

* open-output level, largest value of the run and the last 300 ns
let vstore_max_v = -1
let vstore_end_v = -1
meas tran vstore_max_v max v(VSTORE) from=0 to=2.6u
meas tran vstore_end_v avg v(VSTORE) from=2.3u to=2.6u
if vstore_max_v < 0 | vstore_end_v < 0
  echo "error: an open-output measure did not run"
  quit 1
end
echo "vstore_max_v = $&vstore_max_v"
echo "vstore_end_v = $&vstore_end_v"
.endc

.end
