* LABHAR chain body: source, match, loads and measures, shared by the chain benches
* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* reference, storage, rail and MCU load
Vref vref_src 0 0.6
Rref vref_src VREF 10k
Cstore VSTORE 0 10n
Crail VRAIL 0 300p
Bload VRAIL 0 I=10u*tanh(v(VRAIL)/0.05)

* trim held at code 8
XCORE RFIN VREF VSTORE VRAIL NRST 0 0 0 VRAIL 0 labhar_core

* reset state as reached from below (storage node under the 2.0 V trip)
* The reset's delay capacitor starts full, as after a long valid VREF, because
* with it free the search stops the same way at ss_cold.
.ic v(VSTORE)=1.8 v(xcore.xpor.hold)=1.8 v(NRST)=0 v(xcore.xpor.vref_ok)=1.8
* The bias and LDO nodes get nodesets at the operating point that the
* corners reach, because at ff_hot the search otherwise stops on a time step
* too small in the pump's isolation diodes. VRECT gets one at its no-RF level
* as in the store testbench, because at ss_cold the search otherwise fails in
* the limiter's stack and comparator. At tt, ss_cold and ff_hot the
* start lands on the same point with and without them where both converge.
.nodeset v(VRAIL)=1.2 v(xcore.VRECT)=0 v(xcore.NBIAS)=0.61 v(xcore.PBIAS)=0.87 v(xcore.VCASC)=1.53
+ v(xcore.xldo.gate)=1.3 v(xcore.xldo.fb)=0.6 v(xcore.xldo.tail)=0.49 v(xcore.xldo.mirror)=1.09
+ v(xcore.xldo.drain_ref)=0.83 v(xcore.xldo.drain_fb)=0.83

* sense node ties
* The LDO's sense nodes see only a diode at zero current in the operating
* point, and at ss_cold the search then ends on the unpowered state or stops
* on a time step too small. 1 Gohm puts them at rest (sense_p at VSTORE,
* sense_n at ground) and takes under 1 nA from the boost. 10 Gohm no longer
* lands at ss_cold.
Rsense_p xcore.xldo.sense_p VSTORE 1G
Rsense_n xcore.xldo.sense_n 0 1G

.control
set num_threads=1
save v(VSTORE) v(VRAIL) v(NRST) v(xcore.VRECT)
* The step is capped at 30 ps, just under what the RF allows, because a
* larger cap has about a quarter of the steps rejected.
tran 50p 4u 0 30p
meas tran vs_mid find v(VSTORE) at=2u
meas tran vs_end find v(VSTORE) at=4u
meas tran rail_max max v(VRAIL) from=2u to=4u
meas tran rail_min min v(VRAIL) from=2u to=4u
meas tran nrst_avg avg v(NRST) from=2u to=4u
meas tran vrect_avg avg v(xcore.VRECT) from=2u to=4u
let store_rise = 1000*(vs_end - vs_mid)
let rail_err = 100*max(abs(rail_max - 1.2), abs(rail_min - 1.2))/1.2
let ripple = 1000*(rail_max - rail_min)
echo "vrect_v = $&vrect_avg"
echo "nrst_v = $&nrst_avg"
if nrst_avg > 0.24 and nrst_avg < 0.96
  echo "NRST sits between 20% and 80% of the rail: the run is void"
  quit 1
end
echo "store_rise_mv = $&store_rise"
echo "rail_err_pct = $&rail_err"
echo "ripple_mv = $&ripple"
.endc
