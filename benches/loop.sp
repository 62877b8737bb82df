* loop: LDO phase margin at 1 uA and 30 uA from the return ratio at the OTA input

* The OTA is a differential pair, so driving VREF is the same as driving its
* feedback input with the opposite sign. With G = v(fb)/v(VREF) from the closed
* loop, the loop gain opened at the OTA input is T = G/(1 - G). The loop stays
* closed, so the DC operating point is the regulated one.
VSTORE_SRC store_src 0 {vdd}
RSTORE store_src VSTORE 5
CSTORE VSTORE 0 10n

VREF_SRC vref_src 0 dc 0.6 ac 1
RREF vref_src VREF 10k

* MCU load, set by VPROG in amperes
VPROG iprog 0 30u
CRAIL VRAIL 0 300p
BLOAD VRAIL 0 I = v(iprog)*tanh(v(VRAIL)/0.05)

XBIAS VSTORE NBIAS PBIAS VCASC 0 labhar_bias
XLDO VSTORE VREF VRAIL 0 0 0 VRAIL NBIAS VCASC 0 labhar_ldo

* At ss, -20 C and 30 uA the OTA sits near its output floor, and gmin and
* source stepping fail. The fallback transient op then ends short of
* regulation after its default 10 us, so we run it for 400 us, longer than the
* loop's slow start. We also seed the rail and the feedback node, and the
* check below still rejects any other operating point.
.nodeset v(VRAIL)=1.2 v(xldo.fb)=0.6

.control
set num_threads=1
optran 1 1 1 100n 400u 0
let vds_pair_v = 10
let pm_heavy_deg = -1
let pm_light_deg = -1

foreach load 30u 1u
  alter vprog dc = $load

  * operating point, checked against a silent fallback
  op
  let rail = v(VRAIL)
  let fb = v(xldo.fb)
  if rail lt 1.1 or rail gt 1.3 or fb lt 0.55 or fb gt 0.65
    echo "loop: operating point at $load is not the regulated one"
    quit 1
  end
  let vds_ref = v(xldo.drain_ref) - v(xldo.tail)
  let vds_fb = v(xldo.drain_fb) - v(xldo.tail)
  if vds_ref lt const.vds_pair_v
    let const.vds_pair_v = vds_ref
  end
  if vds_fb lt const.vds_pair_v
    let const.vds_pair_v = vds_fb
  end

  * return ratio
  ac dec 20 1 100Meg
  let closed = v(xldo.fb)/v(VREF)
  let ratio = closed/(1 - closed)
  let ratio_db = db(ratio)
  let ratio_deg = 180/pi*cph(ratio)
  let dc_gain_db = ratio_db[0]
  if dc_gain_db lt 40
    echo "loop: DC loop gain below 40 dB at $load"
    quit 1
  end
  let f_unity = -1
  meas ac f_unity when ratio_db=0 fall=1
  if f_unity lt 0
    echo "loop: no unity crossing at $load"
    quit 1
  end
  meas ac phase_unity find ratio_deg at=f_unity
  let margin = 180 + phase_unity
  echo "load $load: crossover $&f_unity Hz, DC gain $&dc_gain_db dB"
  if $load eq 30u
    let const.pm_heavy_deg = margin
  else
    let const.pm_light_deg = margin
  end
end

if const.pm_heavy_deg lt 0 or const.pm_light_deg lt 0
  echo "loop: a margin was not measured"
  quit 1
end
echo "pm_light_deg = $&const.pm_light_deg"
echo "pm_heavy_deg = $&const.pm_heavy_deg"
echo "vds_pair_v = $&const.vds_pair_v"
.endc

.end
