LABHAR release: reset release while the chain charges the storage node, -3 dBm at 915 MHz on the real front end
.include $ROOT/ip/labhar_core.spice
.include $ROOT/benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param prf_dbm=-3
.param vrf_pk={sqrt(8*50*1e-3*10**(prf_dbm/10))}

* start level and storage capacitor
* The node starts 5 mV under the lowest rising trip of 30 mismatch samples at
* tt, so little of the run is spent below the trip point. With 220 pF the
* chain lifts it through the trip at 40 to 50 mV/us, about ten times the por
* bench's ramp, and the slow comparator releases 0.6 to 1.7 us after the tap
* passes VREF, 30 to 65 mV higher. The deck prints that share as delay_mv.
* A larger capacitor takes the release at ss_cold past the 3 us run, and a
* smaller one adds to the share.
.param v_start=1.97
.param c_store=220p
.csparam c_store={c_store}
.csparam t_stop=3u

* source and match
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

* reference
Vref vref_src 0 0.6
Rref vref_src VREF 10k

* storage node
Cstore VSTORE 0 {c_store}

* MCU held in reset: 2 uA, then 10 uA once released, fading below 0.1 V
Crail VRAIL 0 300p
Bload VRAIL 0 I=tanh(v(VRAIL)/0.05)*(2u + 8u*0.5*(1 + tanh((v(NRST) - 0.6)/0.05)))

* trim held at code 8
XCORE RFIN VREF VSTORE VRAIL NRST 0 0 0 VRAIL 0 labhar_core

* Reset asserted as reached from below (hold at VSTORE). The rail gets only a
* nodeset, because a rail forced by .ic feeds the load from its 300 pF for
* tens of microseconds. Bias and LDO nodes get one as in the store bench.
* The operating point is a direct one, because a transient operating point
* (optran) does not hold the storage node at its .ic and lets it run down.
* The reset's delay capacitor starts full, as after a long valid VREF, and the
* LDO's sense nodes are tied at rest as in the chain testbench.
.ic v(VSTORE)={v_start} v(xcore.xpor.hold)={v_start} v(NRST)=0 v(xcore.xpor.vref_ok)={v_start}
Rsense_p xcore.xldo.sense_p VSTORE 1G
Rsense_n xcore.xldo.sense_n 0 1G
.nodeset v(VRAIL)=1.2 v(xcore.VRECT)=0 v(xcore.NBIAS)=0.65 v(xcore.PBIAS)=1.2 v(xcore.VCASC)=1.35
+ v(xcore.xldo.gate)=1.47 v(xcore.xldo.fb)=0.6 v(xcore.xldo.tail)=0.42 v(xcore.xldo.mirror)=1.345
+ v(xcore.xldo.drain_ref)=0.63 v(xcore.xldo.drain_fb)=0.63

.control
set num_threads=1

save v(VSTORE) v(VRAIL) v(NRST) v(VREF) v(xcore.VRECT) v(xcore.xosc.en) v(xcore.xpor.hold) v(xcore.xpor.sense) v(xcore.xpor.out)
tran 50p $&t_stop 0 50p
wrdata release.dat v(VSTORE) v(VRAIL) v(NRST) v(xcore.VRECT) v(xcore.xpor.hold) v(xcore.xpor.sense) v(xcore.xpor.out) v(VREF) v(xcore.xosc.en)

* Start state. The rail is judged over the first 0.2 us, before the node
* climbs, because it then rises by 10 to 50 mV: the LDO's slow loop lets the
* pass device follow the fast node ramp. It is printed at the release but
* not held to 1% there.
let rail_low = -1
let rail_high = -1
let hold_start = -1
let nrst_start = -9
let store_start = -1
meas tran rail_low min v(VRAIL) from=0 to=0.2u
meas tran rail_high max v(VRAIL) from=0 to=0.2u
meas tran hold_start find v(xcore.xpor.hold) at=0
meas tran nrst_start find v(NRST) at=0
meas tran store_start find v(VSTORE) at=0
if rail_low < 0 | rail_high < 0 | hold_start < 0 | nrst_start < -1 | store_start < 0
  echo "error: a start measure did not run"
  quit 1
end
if abs(rail_low - 1.2) > 0.012 | abs(rail_high - 1.2) > 0.012
  echo "error: the rail is more than 1% from 1.2 V at the start, so the LDO is not regulating"
  quit 1
end
if hold_start < 0.9*store_start | nrst_start > 0.1
  echo "error: the reset is not asserted at the start"
  quit 1
end

* release: NRST through half the rail, counted only with the rail above 0.6 V
let nrst_mid = v(NRST) - 0.5*v(VRAIL) - (v(VRAIL) lt 0.6)
let t_release = -1
meas tran t_release when nrst_mid=0 rise=1
if t_release < 0
  echo "error: the reset never releases"
  quit 1
end

* Static trip: the tap through VREF, both averaged over a centred 0.2 us
* window. The ring and the RF put 17 to 26 mV peak to peak on their
* difference, and a raw crossing lands up to 10 mV of VSTORE late.
set tran_plot = $curplot
linearize v(VSTORE) v(xcore.xpor.sense) v(VREF)
let tap_over = v(xcore.xpor.sense) - v(VREF)
let n = length(tap_over)
let span = floor(0.2u/(time[1] - time[0]) + 0.5)
let m = n - span
let running = avg(tap_over)*(vector(n) + 1)
let tap_mean = (running[span, n - 1] - running[0, m - 1])/span
let above = tap_mean gt 0
let rises = (above[1, m - 1] - above[0, m - 2]) gt 0.5
let last_rise = vecmax(rises*vector(m - 1))
if last_rise < 1
  echo "error: the divider tap never reaches VREF"
  quit 1
end
let k_trip = last_rise + 1 + floor(span/2)
let trip_time = time[k_trip]
let trip_level = v(VSTORE)[k_trip]
set trip_time = $&trip_time
set trip_level = $&trip_level
setplot $tran_plot
let t_trip = $trip_time
let v_trip = $trip_level

* levels at release
let v_release = -1
let rail_release = -1
let nrst_early = -1
let t_early = t_release - 0.1u
meas tran v_release find v(VSTORE) at=t_release
meas tran rail_release find v(VRAIL) at=t_release
meas tran nrst_early max v(NRST) from=0 to=t_early
if v_release < 0 | rail_release < 0 | nrst_early < -0.1
  echo "error: a release measure did not run"
  quit 1
end

* node after release, from 0.1 us on, when the LDO has taken up the load
let t_from = t_release + 0.1u
let t_to = t_stop
if t_to - t_from < 0.3u
  echo "error: the run leaves under 0.3 us after the release"
  quit 1
end
let store_from = -1
let store_to = -1
let rail_min_after = -1
meas tran store_from find v(VSTORE) at=t_from
meas tran store_to find v(VSTORE) at=t_to
meas tran rail_min_after min v(VRAIL) from=t_release to=t_to
if store_from < 0 | store_to < 0 | rail_min_after < 0
  echo "error: a measure after the release did not run"
  quit 1
end

let t_release_us = t_release*1e6
let delay_us = (t_release - t_trip)*1e6
let delay_mv = 1000*(v_release - v_trip)
let ramp = delay_mv/delay_us
let window_us = (t_to - t_from)*1e6
let rise_after = 1000*(store_to - store_from)
let i_net = c_store*(store_to - store_from)/(t_to - t_from)*1e6
echo "t_release_us = $&t_release_us"
echo "v_release_v = $&v_release"
echo "v_trip_v = $&v_trip"
echo "delay_us = $&delay_us"
echo "delay_mv = $&delay_mv"
echo "ramp_mv_per_us = $&ramp"
echo "nrst_early_v = $&nrst_early"
echo "rail_at_release_v = $&rail_release"
echo "rail_min_after_v = $&rail_min_after"
echo "window_us = $&window_us"
echo "rise_after_mv = $&rise_after"
echo "i_net_after_ua = $&i_net"
.endc
.end
