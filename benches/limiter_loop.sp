LABHAR limiter loop: phase margin of the clamp at heavy and light shunt current
.include $ROOT/benches/lmatch.inc
.include $ROOT/benches/rect_thevenin.inc

* The amplifier is a differential pair, so driving VREF is the same as driving
* the tap with the opposite sign. With G = v(tap)/v(VREF) from the closed loop,
* the loop gain opened at the amplifier's input is T = G/(1 - G), and the loop
* keeps the clamping operating point. At tt a second break, 1 GH from the tap
* to the input pair's gates with the test signal through 1 F, gave the same
* margins within 1 degree.

* quiet RF port
Rsrc src 0 50
XMATCH src RFIN lmatch

* loaded rectifier as its Thevenin source at the corner, pump as a DC sink
* The fit holds the rectifier's output resistance near 35 kohm under load,
* which sets the VRECT pole together with the macro's own 20 pF.
VTH thevenin 0 {rect_vth}
RTH thevenin VRECT {rect_rth}
ISINK VRECT 0 0

VREF_SRC vref_src 0 dc 0.6 ac 1
RREF vref_src VREF 10k

XRECT RFIN VRECT VREF 0 labhar_rect

.control
set num_threads=1
* Vectors kept across analyses are made before the first, so they sit in the
* constants plot, and are then reached as const.name.
let thev_r = @rth[resistance]
let thev_v = @vth[dc]
let vclamp = -1
let i_own = -1
let pm_heavy_deg = -1000
let pm_light_deg = -1000
let f_heavy_hz = -1
let f_light_hz = -1
let ishunt_heavy_ua = -1
let ishunt_light_ua = -1
let dc_heavy_db = -1
let dc_light_db = -1

* limiter's own draw with the shunt off
* VRECT is forced to the unloaded clamp and VREF raised, so the amplifier
* turns the shunt off and only the divider, bias and amplifier draw. At
* ff_hot this draw holds the shunt's leakage at the amplifier's 0.37 V floor.
op
let const.vclamp = v(VRECT)
if const.vclamp lt 0.9 or const.vclamp gt 1.2
  echo "limiter_loop: no clamp without load, VRECT $&const.vclamp V"
  quit 1
end
alter rth resistance = 1m
alter vth dc = $&const.vclamp
alter vref_src dc = 0.7
op
let const.i_own = -i(vth)
let gate_off = v(xrect.gate)
echo "own draw $&const.i_own A at $&const.vclamp V, shunt gate $&gate_off V"
if const.i_own lt 0.1u or const.i_own gt 10u or gate_off gt 0.4
  echo "limiter_loop: own draw not measured with the shunt off"
  quit 1
end
alter rth resistance = $&const.thev_r
alter vth dc = $&const.thev_v
alter vref_src dc = 0.6

* case 1 heavy with no pump, case 2 light with the pump taking all but 5 uA of
* the shunt's current
foreach case 1 2
  if $case eq 2
    let sink = (const.thev_v - const.vclamp)/const.thev_r - const.i_own - 5u
    alter isink dc = $&sink
  end

  * operating point, checked for the clamp
  op
  let vrect_op = v(VRECT)
  let tap_error = v(xrect.tap) - v(VREF)
  let ishunt = (v(thevenin) - v(VRECT))/const.thev_r - @isink[dc] - const.i_own
  let ishunt_ua = 1e6*ishunt
  let gate_op = v(xrect.gate)
  if $case eq 1
    let const.ishunt_heavy_ua = ishunt_ua
  else
    let const.ishunt_light_ua = ishunt_ua
  end
  echo "case $case: VRECT $&vrect_op V, tap less VREF $&tap_error V, shunt $&ishunt_ua uA, gate $&gate_op V"
  * The loop's DC gain is near 20 dB, so at light load the tap can sit 10 mV
  * or more from VREF and still regulate.
  if vrect_op lt 0.9 or vrect_op gt 1.2 or abs(tap_error) gt 30m or ishunt lt 1u or gate_op gt vrect_op - 0.1
    echo "limiter_loop: operating point in case $case is not the clamping one"
    quit 1
  end

  * return ratio
  ac dec 40 1 1G
  let closed = v(xrect.tap)/v(VREF)
  let ratio = closed/(1 - closed)
  let ratio_db = db(ratio)
  let ratio_deg = 180/pi*cph(ratio)
  let dc_gain_db = ratio_db[0]
  if dc_gain_db lt 6
    echo "limiter_loop: DC loop gain below 6 dB in case $case"
    quit 1
  end
  let f_unity = -1
  meas ac f_unity when ratio_db=0 fall=1
  if f_unity lt 0
    echo "limiter_loop: no unity crossing in case $case"
    quit 1
  end
  meas ac phase_unity find ratio_deg at=f_unity
  let margin = 180 + phase_unity
  echo "case $case: crossover $&f_unity Hz, DC gain $&dc_gain_db dB, margin $&margin deg"
  if $case eq 1
    let const.pm_heavy_deg = margin
    let const.f_heavy_hz = f_unity
    let const.dc_heavy_db = dc_gain_db
    wrdata limiter_loop_heavy.dat ratio_db ratio_deg
  else
    let const.pm_light_deg = margin
    let const.f_light_hz = f_unity
    let const.dc_light_db = dc_gain_db
    wrdata limiter_loop_light.dat ratio_db ratio_deg
  end
end

if const.pm_heavy_deg lt -900 or const.pm_light_deg lt -900
  echo "limiter_loop: a margin was not measured"
  quit 1
end
echo "pm_heavy_deg = $&const.pm_heavy_deg"
echo "pm_light_deg = $&const.pm_light_deg"
echo "f_heavy_hz = $&const.f_heavy_hz"
echo "f_light_hz = $&const.f_light_hz"
echo "ishunt_heavy_ua = $&const.ishunt_heavy_ua"
echo "ishunt_light_ua = $&const.ishunt_light_ua"
echo "dc_heavy_db = $&const.dc_heavy_db"
echo "dc_light_db = $&const.dc_light_db"
.endc

.end
