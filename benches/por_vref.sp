* por_vref: reset release with VREF arriving after the storage node

* storage ramp at 200 us/V, held at vref_at until VREF has settled and the
* reset's VREF delay has run, then on to 2.4 V
.param vref_rise_us=0.1
.param t_hold={200u*vref_at}
.param t_step={t_hold + 50u}
.param vref_rise={vref_rise_us}
.param t_settle={t_step + vref_rise*1u}
.param t_resume={t_settle + 250u}
.param t_end={t_resume + 200u*(2.4 - vref_at)}
.csparam t_stop={t_end}
VSTORE_SRC store_src 0 pwl(0 0 {t_hold} {vref_at} {t_resume} {vref_at} {t_end} 2.4)
RSTORE store_src VSTORE 5
CSTORE VSTORE 0 10n

* reference through 10 kohm, rising linearly to 0.6 V over vref_rise_us
VREF_SRC vref_src 0 pwl(0 0 {t_step} 0 {t_settle} 0.6)
RREF vref_src VREF 10k

* rail load, trim register reset input
* The MCU load is a 10 uA sink that fades below 0.1 V, so the rail cannot be
* driven negative before the storage node rises.
CRAIL VRAIL 0 300p
BLOAD VRAIL 0 I = 10u*tanh(v(VRAIL)/0.05)
CNRST NRST 0 10f

XBIAS VSTORE NBIAS PBIAS VCASC 0 labhar_bias
XLDO VSTORE VREF VRAIL 0 0 0 VRAIL NBIAS VCASC 0 labhar_ldo
XPOR VSTORE VREF VRAIL NRST PBIAS 0 labhar_por

.control
set num_threads=1
save v(VSTORE) v(VRAIL) v(NRST) v(VREF)
tran 0.2u $&t_stop 0 0.2u

* release, NRST through half the rail with the rail above 0.6 V
let nrst_mid = v(NRST) - 0.5*v(VRAIL) - (v(VRAIL) lt 0.6)
let t_rise = -1
meas tran t_rise when nrst_mid=0 rise=1
if t_rise lt 0
  echo "por_vref: NRST never released"
  quit 1
end
let v_rise = -1
meas tran v_rise find v(VSTORE) at=t_rise

* NRST before the release starts, VREF through the hold included
let t_early = t_rise - 1u
let nrst_early_v = -1
meas tran nrst_early_v max v(NRST) from=0 to=t_early
if v_rise lt 0 or nrst_early_v lt 0
  echo "por_vref: a measure failed"
  quit 1
end

echo "v_rise = $&v_rise"
echo "nrst_early_v = $&nrst_early_v"
.endc

.end
