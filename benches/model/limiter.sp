LABHAR model: limiter with no RF, VRECT stepped and then ramped by a source
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lmatch.inc

Vrf src 0 0
XMATCH src RFIN lmatch
Vref vref_src 0 0.6
Rref vref_src VREF 10k
* step for the capacitance, plateau at 0.8 V for the leak, then 5 mV/us
* above 1 V because the clamp's amplifier lags a faster ramp by over 10 mV
Vhold VRECT 0 PWL(0 0.6 1u 0.6 1.01u 0.7 1.5u 0.8 3u 0.8 4u 1.0 30u 1.13)
XRECT RFIN VRECT VREF 0 labhar_rect

* A DC sweep fails its operating points at ss_cold, where the diode nodes
* float on leakage alone, so the limiter is swept in a transient.
.control
set num_threads=1
save v(VRECT) i(Vhold)
tran 2n 30u 0 10n
let ishunt = -i(Vhold)*1e6
let charge = 1
let before = -1
let leak = -1
meas tran charge integ ishunt from=0.995u to=1.03u
meas tran before avg ishunt from=0.5u to=0.99u
meas tran leak avg ishunt from=2.5u to=3u
if charge > 0.5 | before < -0.5 | leak < -0.5
  echo "error: the step measures did not run"
  quit 1
end
let crect = (charge - before*35n)/0.1*1e6
echo "crect_pf = $&crect"
echo "leak_ua = $&leak"
wrdata limiter.dat v(VRECT) ishunt
.endc
.end
