osc bench: ring oscillator start-up with the charge pump as its load

* the limiter holds VRECT at its clamp with under 40 ohm of output resistance
* (shunt sweep, ff_hot worst), so 100 ohm stands for the rectifier
.param rout_rect=100
.param t_ramp=200n
.param t_count=2u

* rectifier output through its output resistance and last hold cap
VSRC src 0 PWL(0 0 {t_ramp} {vrect})
RRECT src VRECT {rout_rect}
CHOLD VRECT 0 20p

XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump

* storage node starts at 0 V, as at first power-up
* 1 nF keeps it well below the enable threshold during the count.
CSTORE VSTORE 0 1n

.control
set num_threads=1
save v(vrect) v(clk) v(vstore) i(vsrc)
tran 0.2n 2.25u 0 1n

* full-swing cycles after the ramp
let t_start = 200n
let t_stop = t_start + 2u
let t = time
let clock = v(clk)
let supply = v(vrect)
let n = length(t)
let k = 0
let low_seen = 0
let count = 0
let first_rise = 0
let last_rise = 0
while k < n
  if t[k] >= t_start
    if t[k] <= t_stop
      if clock[k] < 0.2 * supply[k]
        let low_seen = 1
      end
      if low_seen > 0
        if clock[k] > 0.8 * supply[k]
          let low_seen = 0
          let count = count + 1
          if count = 1
            let first_rise = t[k]
          end
          let last_rise = t[k]
        end
      end
    end
  end
  let k = k + 1
end
echo "cycles = $&count"

* frequency and supply current over the last half of the count
if count > 2
  let freq_mhz = (count - 1) / (last_rise - first_rise) / 1e6
  echo "freq_mhz = $&freq_mhz"
end
meas tran irect avg i(vsrc) from=1.2u to=2.2u
meas tran vrect_avg avg v(vrect) from=1.2u to=2.2u
let irect_ua = -irect * 1e6
echo "irect_ua = $&irect_ua"
echo "vrect_v = $&vrect_avg"
.endc

.end
