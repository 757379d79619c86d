arasha model ramp: a slow staircase through the whole SHA
.option num_threads=1 reltol=1e-4 method=gear
.include spice/arasha.spice
.include bench/cosim/arasha_phases_cosim.spice
.param tclk=3.125n

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pulse(0 {vdd} 1.5n 100p 100p 1 2)
rrst rsts rst_n 1k
ven ens 0 {vdd}
ren ens en 1k

* one period each channel at mid-scale, then six levels from -0.55 V to 0.55 V
* differential, each held for one period of each channel. a level moves in
* mid-hold, 15 ns into a period, while S_in is open, so every sample sees a settled input
vinp sinp 0 pwl(0n 0.3 43.5n 0.3 44.5n 0.025
+ 93.5n 0.025 94.5n 0.135 143.5n 0.135 144.5n 0.245
+ 193.5n 0.245 194.5n 0.355 243.5n 0.355 244.5n 0.465
+ 293.5n 0.465 294.5n 0.575)
vinn sinn 0 pwl(0n 0.3 43.5n 0.3 44.5n 0.575
+ 93.5n 0.575 94.5n 0.465 143.5n 0.465 144.5n 0.355
+ 193.5n 0.355 194.5n 0.245 243.5n 0.245 244.5n 0.135
+ 293.5n 0.135 294.5n 0.025)
rinp sinp inp 50
rinn sinn inn 50

xphases clk rst_n en ph1 ph2 ph3 ph4 vddd vssd arasha_phases_cosim
xdut inp inn ph1 ph2 ph3 ph4 en out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd arasha_sha

xc1p out1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc1n out1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2p out2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2n out2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
cch1 ch1 vssd 50f
cch2 ch2 vssd 50f

.control
* with optran deselected a failed operating point stops the run instead of becoming a transient one
optran 1 1 1 0 10u 0
save v(out1p) v(out1n) v(out2p) v(out2n) v(sinp) v(sinn) v(ph1) v(ph2) v(ph3) v(ph4)
+ v(xdut.eq) v(xdut.xfrontend.xswitches.gin_p) v(xdut.xfrontend.xswitches.gfb_p) v(xdut.xfrontend.xswitches.gch1_p) v(vdda)
+ v(xdut.xcore.vbp) v(xdut.outp) v(xdut.outn) vdda#branch
tran 100p 362n 0 100p

* the icarus counter runs for one analysis, so the biased state is read from the first point:
* reference gate and opamp outputs in range, vdda drawing current, every phase low under reset
let vsup = 0
let vbp0 = 0
let vcm0 = 0
let idd0 = 0
let phase0 = 10
let vsup = v(vdda)[0]
let vbp0 = v(xdut.xcore.vbp)[0]
let vcm0 = (v(xdut.outp)[0] + v(xdut.outn)[0])/2
let idd0 = -vdda#branch[0]
let phase0 = v(ph1)[0] + v(ph2)[0] + v(ph3)[0] + v(ph4)[0]
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0) & (idd0 > 1m) & (phase0 < 0.1*vsup)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A, phases $&phase0 V"
  quit 1
end
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let input = v(sinp) - v(sinn)

* each period's sample, read from its channel's load mid-way through the next period,
* against the input at the end of its sampling phase
let tp0 = 0
meas tran tp0 when v(ph3)=0.9 rise=1
echo "# period channel input_v held_v" > ramp.txt
let k = 0
while k < 14
  let tsample = 0
  let held = 10
  let level = 10
  let tstart = tp0 + k*25n
  meas tran tsample when v(ph1)=0.9 fall=1 td=$&tstart
  let tread = tp0 + k*25n + 32.8125n
  if k - 2*floor(k/2) = 0
    let channel = 1
    meas tran held find d1 at=$&tread
  else
    let channel = 2
    meas tran held find d2 at=$&tread
  end
  meas tran level find input at=$&tsample
  if (tp0 = 0) | (tsample < tstart) | (tsample > tstart + 12n) | (held > 9) | (level > 9)
    echo "period $&k: no sampling edge, held sample or input level"
    quit 1
  end
  echo "$&k $&channel $&level $&held" >> ramp.txt
  let k = k + 1
end

* precharge lag, S_top opening to S_pre opening, and the settling time of a hold,
* S_fb closing to the channel switch opening, in the third period (channel 1)
let half_supply = 0.5*v(vdda)[0]
let tstart = tp0 + 50n
let tend = tp0 + 75n
let t_top = 0
let t_pre = 0
let t_fb = 0
let t_ch = 0
meas tran t_top when v(xdut.eq)=$&half_supply fall=1 td=$&tstart
meas tran t_pre when v(xdut.xfrontend.xswitches.gin_p)=$&half_supply fall=1 td=$&tstart
meas tran t_fb when v(xdut.xfrontend.xswitches.gfb_p)=$&half_supply rise=1 td=$&t_pre
meas tran t_ch when v(xdut.xfrontend.xswitches.gch1_p)=$&half_supply fall=1 td=$&t_fb
if (t_top > tstart) & (t_pre > t_top) & (t_fb > t_pre) & (t_ch > t_fb) & (t_ch < tend)
  let precharge_lag_s = t_pre - t_top
  let hold_time_s = t_ch - t_fb
  echo "precharge_lag_s = $&precharge_lag_s"
  echo "hold_time_s = $&hold_time_s"
else
  echo "phase edges out of order in the third period"
  quit 1
end
.endc
.end
