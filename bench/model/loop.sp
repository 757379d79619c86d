arasha model loop: loop gain of the SHA in hold at mid-scale and the sampling capacitor
.option num_threads=1
.include bench/hold.spice
.include bench/hold_levels.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* differential return ratio at mid-scale, as the loop bench takes it, from a voltage
* and then a current injection
xloop ap an bp bn vdda vssa vddd vssd holdloop level=2
vinjp bp ap dc 0 ac 0
vinjn bn an dc 0 ac 0
iinjp vssa ap dc 0 ac 0
iinjn vssa an dc 0 ac 0

* sampling capacitor alone, for its value
vcs cs vssa dc 0 ac 1
xcs cs vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1

.control
op
let vsup = v(vdda)
let vbp0 = v(xloop.xcore.vbp)
let vcm0 = (v(ap) + v(an))/2
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
  quit 1
end

* loop gain
alter vinjp acmag = 1
alter vinjn acmag = 1
alter vinjn acphase = 180
ac dec 40 1e4 1e10
set dv = $curplot
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
alter iinjn acphase = 180
ac dec 40 1e4 1e10
set di = $curplot
setplot $dv
define returnratio(vb1, iv1, vb2) (vb1 - vb1*vb1 + vb2*iv1)/(vb1*vb1 - vb2*iv1)
let td = returnratio((v(bp) - v(bn))/2, (i(vinjp) - i(vinjn))/2, ({$di}.v(bp) - {$di}.v(bn))/2)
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
