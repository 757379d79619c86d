arasha tone: 64 coherent samples of 9.375 MHz at 40 MS/s, demultiplexed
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
op
* the run must start biased: reference gate and opamp outputs in range
let vsup = v(vdda)
let vbp0 = v(xdut.xcore.vbp)
let vcm0 = (v(xdut.outp) + v(xdut.outn))/2
let idd0 = -vdda#branch
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0) & (idd0 > 1m)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A"
  quit 1
end

save v(out1p) v(out1n) v(out2p) v(out2n) v(xdut.ph3) v(vdda) v(vddd)
+ vdda#branch vddd#branch
tran 100p 1.78u 0 100p
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)

* first period of channel 1
meas tran tp0 when v(xdut.ph3)=0.9 rise=1
let tfirst = tp0 + 150n
let rec = vector(64)
let k = 0
while k < 64
  * each channel is read mid-way through the other channel's period
  let tk = tfirst + k*25n + 32.8125n
  if k - 2*floor(k/2) = 0
    meas tran s find d1 at=$&tk
  else
    meas tran s find d2 at=$&tk
  end
  let rec[k] = s
  let k = k + 1
end
echo "# arasha tone record, differential volts, one sample a line" > tone_record.txt
let k = 0
while k < 64
  let val = rec[k]
  echo "$&val" >> tone_record.txt
  let k = k + 1
end

* charge that the channel 1 switch leaves on its load as it opens, mid-record (1 pF load)
meas tran tch when v(xdut.ph3)=0.9 fall=16
let tbefore = tch
let tafter = tch + 2n
meas tran vbefore find v(out1p) at=$&tbefore
meas tran vafter find v(out1p) at=$&tafter
let ch_charge_fc = (vafter - vbefore)*1e3
echo "ch_charge_fc = $&ch_charge_fc"

* supply power over the record
let tend = tfirst + 64*25n
let pwr = -(vdda#branch*v(vdda) + vddd#branch*v(vddd))
meas tran pavg avg pwr from=$&tfirst to=$&tend
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
.endc
.end
