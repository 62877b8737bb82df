* droop: LDO rail under a 10 to 30 uA load step on 2 ns edges

VSTORE_SRC store_src 0 {vdd}
RSTORE store_src VSTORE 5
CSTORE VSTORE 0 10n

VREF_SRC vref_src 0 0.6
RREF vref_src VREF 10k

* MCU load, stepped at 100 us and back at 200 us
* The sink fades below 0.1 V so the operating point cannot settle on a
* negative rail.
VPROG iprog 0 pwl(0 10u 100u 10u 100.002u 30u 200u 30u 200.002u 10u)
CRAIL VRAIL 0 300p
BLOAD VRAIL 0 I = v(iprog)*tanh(v(VRAIL)/0.05)

XBIAS VSTORE NBIAS PBIAS VCASC 0 labhar_bias
XLDO VSTORE VREF VRAIL 0 0 0 VRAIL NBIAS VCASC 0 labhar_ldo

* At ss_cold gmin and source stepping fail, and the default 10 us transient op
* left the rail at 0.79 V and still rising at the step. We seed the rail and
* the feedback node and run the transient op for 400 us, as the loop bench does.
.nodeset v(VRAIL)=1.2 v(xldo.fb)=0.6

.control
set num_threads=1
save v(VRAIL)
optran 1 1 1 100n 400u 0
tran 0.05u 300u 0 0.2u
wrdata droop.dat v(VRAIL)

* the operating point must be the regulated one
let rail_before = -1
meas tran rail_before find v(VRAIL) at=99u
if rail_before lt 1.1 or rail_before gt 1.3
  echo "droop: rail not regulated before the step"
  quit 1
end

let rail_min = -1
meas tran rail_min min v(VRAIL) from=100u to=200u
if rail_min lt 0
  echo "droop: minimum measure failed"
  quit 1
end
let droop_mv = 1000*(rail_before - rail_min)

* rise on the step back, for the record
let rail_max = -1
meas tran rail_max max v(VRAIL) from=200u to=300u
if rail_max lt 0
  echo "droop: maximum measure failed"
  quit 1
end
let overshoot_mv = 1000*(rail_max - rail_before)

* dip after the load release, against the rail just before it
let rail_loaded = -1
meas tran rail_loaded find v(VRAIL) at=199u
let rail_dip = -1
meas tran rail_dip min v(VRAIL) from=199u to=300u
* the window holds the instant before the release, so no dip reads as zero
if rail_dip gt rail_loaded
  let rail_dip = rail_loaded
end
if rail_loaded lt 1.1 or rail_dip lt 0
  echo "droop: rail not regulated at 30 uA, or the release measure failed"
  quit 1
end
let release_dip_mv = 1000*(rail_loaded - rail_dip)

echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "release_dip_mv = $&release_dip_mv"
.endc

.end
