LABHAR rectifier alone at -3 dBm through the L-match, no load
.include $ROOT/benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* reference
Vref vref_src 0 0.6
Rref vref_src VREF 10k

XRECT RFIN VRECT VREF 0 labhar_rect

.control
set num_threads=1
save v(VRECT) v(xrect.a1) v(xrect.o1) v(xrect.a2) v(xrect.o2) v(xrect.a3) v(xrect.o3) v(xrect.a4)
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
