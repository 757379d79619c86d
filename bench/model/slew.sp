arasha model slew: the core in open loop with its hold load, inputs stepped 0.4 V
.option num_threads=1 reltol=1e-4 method=gear

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* inputs through 50 ohm, each output into co and a channel load
vsp ssp 0 pwl(0 0.6 2n 0.6 2.1n 0.4)
vsn ssn 0 pwl(0 0.6 2n 0.6 2.1n 0.8)
rsp ssp sinp 50
rsn ssn sinn 50
xslew sinp sinn op on op on seq sen svcmi svbuf vdda vssa arasha_core
rseq seq vssd 1k
rsen sen vddd 1k
xcop op lp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcon on ln sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xclp lp vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcln ln vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
rlp lp vssa 1meg
rln ln vssa 1meg

.control
op
let vsup = v(vdda)
let vbp0 = v(xslew.vbp)
let vcm0 = (v(op) + v(on))/2
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
  quit 1
end

tran 5p 12n
let vod = v(op) - v(on)
let rate = abs(deriv(vod))
meas tran slew_v_per_s max rate from=2n to=12n
meas tran slew_swing_v find vod at=11.9n
echo "slew_v_per_s = $&slew_v_per_s"
echo "slew_swing_v = $&slew_swing_v"
.endc
.end
