LABHAR frontend: rectifier, oscillator and pump at -3 dBm with the storage node held at 3.3 V
* reltol 1e-3 moves the clamp by at most 0.07 mV and the diode stress by
* 0.8 mV against the configuration's 1e-4 at the three corners, and halves the run
.options reltol=1e-3

.include $ROOT/benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* reference and storage
Vref vref_src 0 0.6
Rref vref_src VREF 10k
Vstore VSTORE 0 3.3

XRECT RFIN VRECT VREF 0 labhar_rect
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump

.control
set num_threads=1

* At ss, -20 C with low-resistance passives, gmin and source stepping end in
* the pump's isolation diodes and the default transient op then fails. A
* 2 us transient op from the start, in 1 ns steps, finds the same no-RF state.
optran 0 0 0 1n 2u 0

save v(VRECT) v(xrect.a1) v(xrect.o1) v(xrect.a2) v(xrect.o2) v(xrect.a3) v(xrect.o3) v(xrect.a4)
* At ss_cold VRECT overshoots to about 1.3 V near 0.4 us and settles within
* 0.1 mV of its final level by 1.5 us.
tran 20p 1.8u 0 40p

* settled level, two windows of 300 ns
let vrect_avg = -1
let vrect_early = -1
meas tran vrect_early avg v(VRECT) from=1.2u to=1.5u
meas tran vrect_avg avg v(VRECT) from=1.5u to=1.8u
if vrect_avg < 0 | vrect_early < 0
  echo "error: the VRECT average did not run"
  quit 1
end
let vrect_drift = 1000*(vrect_avg - vrect_early)
if abs(vrect_drift) > 10
  echo "error: VRECT still moves by more than 10 mV over 300 ns"
  quit 1
end

* largest voltage across any diode, anode to cathode in chain order
let vdiode_max = 0
let stress = vecmax(abs(v(xrect.a1)))
if stress > vdiode_max
  let vdiode_max = stress
end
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

echo "vrect_v = $&vrect_avg"
echo "vrect_drift_mv = $&vrect_drift"
echo "vdiode_max_v = $&vdiode_max"
.endc
.end
