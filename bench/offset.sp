arasha offset: zero input, three periods per channel, mismatch on
.option num_threads=1 reltol=1e-4 method=gear
.include spice/arasha_core.spice
.include spice/arasha.spice
.include bench/cosim/arasha_phases_cosim.spice
.param vcmin=0.3 tclk=3.125n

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

vinp sinp 0 {vcmin}
vinn sinn 0 {vcmin}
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
save v(out1p) v(out1n) v(out2p) v(out2n) v(ph1) v(ph2) v(ph3) v(ph4) v(xdut.xcore.vbp) v(xdut.outp) v(xdut.outn)
+ v(vdda) vdda#branch
tran 100p 170n 0 100p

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

* a measure that finds nothing keeps its value, so the turn starts at zero and each sample at 10 V
let tp0 = 0
meas tran tp0 when v(ph3)=0.9 rise=1
let sum1 = 0
let sum2 = 0
let samples = 0
let k = 0
while k < 3
  let t1 = tp0 + 2*k*25n + 32.8125n
  let t2 = t1 + 25n
  let s1 = 10
  let s2 = 10
  meas tran s1 find d1 at=$&t1
  meas tran s2 find d2 at=$&t2
  if (s1 < 10) & (s2 < 10)
    let samples = samples + 1
  end
  let sum1 = sum1 + s1
  let sum2 = sum2 + s2
  let k = k + 1
end
let channel_offset_mv = 1e3*abs(sum1 - sum2)/3
echo "channel 1 mean $&sum1 V/3, channel 2 mean $&sum2 V/3"
if (tp0 > 0) & (samples = 3)
  echo "channel_offset_mv = $&channel_offset_mv"
else
  echo "channel 1 did not turn, or found $&samples of 3 sample pairs: no figure"
end
.endc
.end
