LABHAR idle: storage node held at 2.5 V, RF at -3 dBm for 2 us then removed, no load
.include $ROOT/ip/labhar_core.spice
.include $ROOT/benches/lmatch.inc

.param vrf_pk={sqrt(8*50*1e-3*10**(-3/10))}
.param rf_on=1

* RF burst, cut on a 20 ns envelope
Venv env 0 PWL(0 1 2u 1 2.02u 0)
Brf src_open 0 V={rf_on*vrf_pk}*v(env)*sin(2*3.14159265358979*915e6*time)
Rsrc src_open src 50
XMATCH src RFIN lmatch

Vref vref_src 0 0.6
Rref vref_src VREF 10k
Vstore VSTORE 0 2.5
Crail VRAIL 0 300p

* trim held at code 8
XCORE RFIN VREF VSTORE VRAIL NRST 0 0 0 VRAIL 0 labhar_core


.control
set num_threads=1
save i(Vstore) v(NRST) v(xcore.VRECT)
tran 1n 6u
meas tran i_after avg i(Vstore) from=5u to=6u
meas tran nrst_after avg v(NRST) from=5u to=6u
meas tran vrect_after avg v(xcore.VRECT) from=5u to=6u
let p_after = -2.5*i_after*1e6

* the second run keeps the first run's figures in plot tran1
alterparam rf_on=0
reset
tran 1n 6u
meas tran i_never avg i(Vstore) from=5u to=6u
meas tran nrst_never avg v(NRST) from=5u to=6u
let p_never = -2.5*i_never*1e6
let p_worst = max(tran1.p_after, p_never)
echo "vrect_after_v = $&tran1.vrect_after"
echo "p_after_uw = $&tran1.p_after"
echo "p_never_uw = $&p_never"
echo "nrst_v = $&tran1.nrst_after"
if tran1.nrst_after > 0.24 and tran1.nrst_after < 0.96
  echo "NRST sits between 20% and 80% of the rail: the run is void"
  quit 1
end
if nrst_never > 0.24 and nrst_never < 0.96
  echo "NRST sits between 20% and 80% of the rail: the run is void"
  quit 1
end
echo "p_uw = $&p_worst"
.endc
.end
