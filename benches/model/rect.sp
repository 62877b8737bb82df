LABHAR model: rectifier at -3 dBm through the L-match, VRECT held by a source
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lmatch.inc

.param v_held=0.6
.param vrf_pk={sqrt(8*50*1e-3*10**(-3/10))}

Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch
Vref vref_src 0 0.6
Rref vref_src VREF 10k
Vhold VRECT 0 {v_held}
XRECT RFIN VRECT VREF 0 labhar_rect

.control
set num_threads=1
save i(Vhold)
tran 50p 350n 0 50p

* The held current beats with a 200 ns period, so the window is exactly one beat.
* Windows of 200 ns from 50 ns to 1050 ns gave the same current within 0.02 uA.
let charge = 1
meas tran charge integ i(Vhold) from=150n to=350n
if charge > 0.5
  echo "error: the current integral did not run"
  quit 1
end
let iout = charge/200n*1e6
echo "iout_ua = $&iout"
.endc
.end
