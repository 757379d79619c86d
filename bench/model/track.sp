arasha model track: buffers and S_in following the tone, the SHA held in sampling
.option num_threads=1 reltol=1e-4 method=gear
.include spice/arasha.spice
.param fin=9.375e6 amp=0.275 vcmin=0.3

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* ph1 and ph3 rise at 5 ns and stay high, so the bootstrap capacitors charge in the
* operating point and the SHA then tracks as in sampling, with channel 1 on
vtrack tracks 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vhold holds 0 {vdd}
xph1 tracks vssd vssd vddd vddd ph1 sky130_fd_sc_hd__inv_2
xph2 holds vssd vssd vddd vddd ph2 sky130_fd_sc_hd__inv_2
xph3 tracks vssd vssd vddd vddd ph3 sky130_fd_sc_hd__inv_2
xph4 holds vssd vssd vddd vddd ph4 sky130_fd_sc_hd__inv_2
ven ens 0 {vdd}
ren ens en 1k

* tone through 50 ohm each side
vinp sinp 0 dc {vcmin} sin({vcmin} {amp} {fin})
vinn sinn 0 dc {vcmin} sin({vcmin} {-amp} {fin})
rinp sinp inp 50
rinn sinn inn 50

* the sha of spice/arasha.spice, with its phases from the cells above
xdut inp inn ph1 ph2 ph3 ph4 en out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd arasha_sha

* sub-adc loads
xc1p out1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc1n out1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2p out2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2n out2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
cch1 ch1 vssd 50f
cch2 ch2 vssd 50f

.control
op
let vsup = v(vdda)
let vbp0 = v(xdut.xcore.vbp)
let vcm0 = (v(xdut.outp) + v(xdut.outn))/2
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
  quit 1
end

* one tone period after 20 ns of tracking
save v(xdut.xfrontend.xp) v(xdut.xfrontend.xn) v(xdut.topp) v(xdut.topn) v(sinp) v(sinn)
tran 10p 132n 25.33333n 10p
linearize
let held = v(xdut.xfrontend.xp) - v(xdut.topp) - v(xdut.xfrontend.xn) + v(xdut.topn)
let input = v(sinp) - v(sinn)
set wr_singlescale
set wr_vecnames
wrdata track.txt input held
.endc
.end
