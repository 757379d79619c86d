arasha power: supply power of the whole SHA over a full-scale tone, the phase generator at transistor level
.option num_threads=1 reltol=1e-4 method=gear
.include spice/arasha_core.spice
.include spice/arasha.spice
.param fin=9.375e6 amp=0.275 vcmin=0.3 tclk=3.125n

* supplies, each through its own source so its current can be read
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* 320 MHz bench clock and controls, 100 ps edges through their source resistances
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pulse(0 {vdd} 1.5n 100p 100p 1 2)
rrst rsts rst_n 1k
ven ens 0 {vdd}
ren ens en 1k

* 1.1 Vpp differential tone, 50 ohm each side
vinp sinp 0 dc {vcmin} sin({vcmin} {amp} {fin})
vinn sinn 0 dc {vcmin} sin({vcmin} {-amp} {fin})
rinp sinp inp 50
rinn sinn inn 50

xdut inp inn clk rst_n en out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd arasha

* sub-adc sampling capacitors and their clock inputs
xc1p out1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc1n out1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2p out2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2n out2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
cch1 ch1 vssd 50f
cch2 ch2 vssd 50f

.control
* with optran deselected a failed operating point stops the run instead of becoming a transient one
optran 1 1 1 0 10u 0
save v(vdda) v(vddd) vdda#branch vddd#branch v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4)
+ v(xdut.xsha.xcore.vbp) v(xdut.xsha.outp) v(xdut.xsha.outn)
tran 100p 260n 0 100p

* the run must start biased: reference gate and opamp outputs in range, vdda drawing current,
* every phase low under reset
let vsup = 0
let vbp0 = 0
let vcm0 = 0
let idd0 = 0
let phase0 = 10
let vsup = v(vdda)[0]
let vbp0 = v(xdut.xsha.xcore.vbp)[0]
let vcm0 = (v(xdut.xsha.outp)[0] + v(xdut.xsha.outn)[0])/2
let idd0 = -vdda#branch[0]
let phase0 = v(xdut.ph1)[0] + v(xdut.ph2)[0] + v(xdut.ph3)[0] + v(xdut.ph4)[0]
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0) & (idd0 > 1m) & (phase0 < 0.1*vsup)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A, phases $&phase0 V"
  quit 1
end

* eight sample periods from the third, by which the supply power has settled to 0.2 %
let tp0 = 0
meas tran tp0 when v(xdut.ph3)=0.9 rise=1
let tstart = tp0 + 50n
let tend = tstart + 8*25n
let tlast = time[length(time) - 1]
let pdda = -vdda#branch*v(vdda)
let pddd = -vddd#branch*v(vddd)
let adda = -1
let addd = -1
meas tran adda avg pdda from=$&tstart to=$&tend
meas tran addd avg pddd from=$&tstart to=$&tend
if (tp0 > 0) & (tend <= tlast) & (adda > 0) & (addd > 0)
  let vdda_mw = adda*1e3
  let vddd_mw = addd*1e3
  let power_mw = vdda_mw + vddd_mw
  echo "power from $&tstart s to $&tend s"
  echo "vdda_mw = $&vdda_mw"
  echo "vddd_mw = $&vddd_mw"
  echo "power_mw = $&power_mw"
else
  echo "channel 1 did not turn, the run ended at $&tlast s before $&tend s, or a supply drew nothing: no figure"
end
.endc
.end
