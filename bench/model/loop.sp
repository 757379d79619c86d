arasha model loop: loop gain of the SHA in hold and the sampling capacitor
.option num_threads=1
.include bench/hold.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* differential return ratio, as the loop bench takes it
xd1 ad1p ad1n bd1p bd1n vdda vssa vddd vssd holdloop
vd1p bd1p ad1p dc 0 ac 1
vd1n bd1n ad1n dc 0 ac -1
xd2 ad2p ad2n bd2p bd2n vdda vssa vddd vssd holdloop
vd2p bd2p ad2p 0
vd2n bd2n ad2n 0
id2p vssa ad2p dc 0 ac 1
id2n vssa ad2n dc 0 ac -1

* sampling capacitor alone, for its value
vcs cs vssa dc 0 ac 1
xcs cs vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1

.control
op
let vsup = v(vdda)
let vbp0 = v(xd1.xcore.vbp)
let vcm0 = (v(ad1p) + v(ad1n))/2
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
  quit 1
end

* loop gain
ac dec 40 1e4 1e10
define returnratio(vb1, iv1, vb2) (vb1 - vb1*vb1 + vb2*iv1)/(vb1*vb1 - vb2*iv1)
let td = returnratio((v(bd1p) - v(bd1n))/2, (i(vd1p) - i(vd1n))/2, (v(bd2p) - v(bd2n))/2)
let tddb = db(td)
meas ac loop_gain_db find tddb at=1e4
meas ac loop_ugf_hz when tddb=0 fall=1
let cs_f = abs(i(vcs))/(2*pi*frequency)
meas ac cs_farad find cs_f at=1e6
echo "loop_gain_db = $&loop_gain_db"
echo "loop_ugf_hz = $&loop_ugf_hz"
echo "cs_farad = $&cs_farad"
.endc
.end
