arasha enable: held samples of a steady input from the rise of en until they settle
.option num_threads=1 reltol=1e-4 method=gear
.include spice/arasha_core.spice
.include spice/arasha.spice
.param vcmin=0.3 level=0.45 tclk=3.125n ten=20n
.csparam ten={ten} tclk={tclk}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pulse(0 {vdd} 1.5n 100p 100p 1 2)
rrst rsts rst_n 1k
ven ens 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
ren ens en 1k

* a steady differential input near the top of the range
vinp sinp 0 {vcmin + level/2}
vinn sinn 0 {vcmin - level/2}
rinp sinp inp 50
rinn sinn inn 50

xdut inp inn clk rst_n en out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd arasha

xc1p out1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc1n out1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2p out2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2n out2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
cch1 ch1 vssd 50f
cch2 ch2 vssd 50f

.control
save v(out1p) v(out1n) v(out2p) v(out2n) v(xdut.ph1) v(xdut.ph3) v(en) v(xdut.xsha.xcore.vbp) v(vdda)
+ v(clk) v(xdut.xsha.eq) v(ch1)
tran 100p 720n 0 100p

* begin measure enable
* the run must start disabled, with the reference off, and end biased
let vsup = v(vdda)[0]
let start_vbp = v(xdut.xsha.xcore.vbp)[0]
let end_vbp = v(xdut.xsha.xcore.vbp)[length(time) - 1]
if (start_vbp < 0.9*vsup) | (end_vbp < 0.2) | (end_vbp > vsup - 0.5)
  echo "not disabled at the start or not biased at the end: vbp $&start_vbp V, then $&end_vbp V"
  quit 1
end
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let half = vsup/2
let t_enable = 0
meas tran t_enable when v(en)=$&half rise=1

* each period's sample, read mid-way through the other channel's period. a measure
* that finds nothing keeps its value, so every value starts where it fails
let tp0 = 0
meas tran tp0 when v(xdut.ph3)=$&half rise=1
let periods = floor((time[length(time) - 1] - tp0 - 33n)/25n) + 1
let held = vector(periods)
let taken = vector(periods)
let found = 0
let k = 0
while k < periods
  let tk = tp0 + k*25n
  let tread = tk + 32.8125n
  let sample = 10
  let tsample = 0
  if k - 2*floor(k/2) = 0
    meas tran sample find d1 at=$&tread
  else
    meas tran sample find d2 at=$&tread
  end
  meas tran tsample when v(xdut.ph1)=$&half fall=1 td=$&tk
  if (sample < 10) & (tsample > tk) & (tsample < tk + 12n)
    let found = found + 1
  end
  let held[k] = sample
  let taken[k] = tsample
  let k = k + 1
end

* settled value of each channel from its last three samples, which must agree
let last = periods - 1
let settled1 = 0
let settled2 = 0
let spread = 0
let k = last - 5
while k <= last
  if k - 2*floor(k/2) = 0
    let settled1 = settled1 + held[k]/3
  else
    let settled2 = settled2 + held[k]/3
  end
  let k = k + 1
end
let k = last - 5
while k <= last
  if k - 2*floor(k/2) = 0
    let spread = spread + abs(held[k] - settled1)
  else
    let spread = spread + abs(held[k] - settled2)
  end
  let k = k + 1
end

* the first sample from which every sample lies within 1 mV of its channel's settled value
let first_valid = periods
let k = last
while k >= 0
  if k - 2*floor(k/2) = 0
    let error = abs(held[k] - settled1)
  else
    let error = abs(held[k] - settled2)
  end
  if error > 1m
    break
  end
  let first_valid = k
  let k = k - 1
end
let first_error_mv = 1e3*abs(held[0] - settled1)

if (t_enable > 0) & (tp0 > t_enable) & (found = periods) & (periods >= 12) & (spread < 0.6m) & (first_valid <= last - 6)
  let enable_first_sample_ns = 1e9*(taken[0] - t_enable)
  let enable_valid_ns = 1e9*(taken[first_valid] - t_enable)
  echo "enable_first_sample_ns = $&enable_first_sample_ns"
  echo "enable_first_error_mv = $&first_error_mv"
  echo "enable_valid_samples = $&first_valid"
  echo "enable_valid_ns = $&enable_valid_ns"
else
  echo "found $&found of $&periods samples, settled spread $&spread V, first valid sample $&first_valid: no figure"
end
* end measure enable

* begin measure interface
* over the last eight periods: the aperture delay from the clock edge that enters step 3 to
* the S_top gate (eq) falling through half supply, and for channel 1 the delay from the clock
* edge that enters step 7 to ch1 at half supply and its fall time from 90 % to 10 %. the edges
* are counted on the bench clock from the one that started the first period (tp0), so a delay
* longer than a clock period is read as it is. every value starts where it fails
let low_level = 0.1*vsup
let high_level = 0.9*vsup
let t_clock = 0
meas tran t_clock when v(clk)=$&half rise=1
let first_edge = floor((tp0 - t_clock)/tclk)
let apertures = vector(8)
let channel_delays = vector(4)
let channel_falls = vector(4)
let events = 0
let k = 0
while k < 8
  let t_edge = t_clock + (first_edge + 8*(periods - 8 + k) + 3)*tclk
  let t_eq = 0
  meas tran t_eq when v(xdut.xsha.eq)=$&half fall=1 td=$&t_edge
  if (t_clock > 0) & (t_eq > t_edge) & (t_eq < t_edge + 12.5n)
    let events = events + 1
  end
  let apertures[k] = t_eq - t_edge
  let k = k + 1
end
let k = 0
while k < 4
  let j = 2*floor((periods - 1)/2) - 2*(3 - k)
  let t_edge = t_clock + (first_edge + 8*j + 7)*tclk
  let t_half = 0
  let t_high = 0
  let t_low = 0
  meas tran t_half when v(ch1)=$&half fall=1 td=$&t_edge
  meas tran t_high when v(ch1)=$&high_level fall=1 td=$&t_edge
  meas tran t_low when v(ch1)=$&low_level fall=1 td=$&t_edge
  if (t_clock > 0) & (t_high > t_edge) & (t_half > t_high) & (t_low > t_half) & (t_low < t_edge + 12.5n)
    let events = events + 1
  end
  let channel_delays[k] = t_half - t_edge
  let channel_falls[k] = t_low - t_high
  let k = k + 1
end
if events = 12
  let aperture_ps = 1e12*mean(apertures)
  let aperture_spread_ps = 1e12*(vecmax(apertures) - vecmin(apertures))
  let ch_delay_ps = 1e12*mean(channel_delays)
  let ch_fall_ps = 1e12*mean(channel_falls)
  echo "aperture_ps = $&aperture_ps"
  echo "aperture_spread_ps = $&aperture_spread_ps"
  echo "ch_delay_ps = $&ch_delay_ps"
  echo "ch_fall_ps = $&ch_fall_ps"
else
  echo "found $&events of 12 clock and phase events: no interface figure"
end
* end measure interface
.endc
.end
