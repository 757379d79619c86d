arasha loop: hold-loop and common-mode loop gain, broken at the opamp outputs
.option num_threads=1
.include spice/arasha_core.spice
.include bench/hold.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* one copy each for voltage and current injection, differential (d) and common mode (c)
xd1 ad1p ad1n bd1p bd1n vdda vssa vddd vssd holdloop
vd1p bd1p ad1p dc 0 ac 1
vd1n bd1n ad1n dc 0 ac -1
xd2 ad2p ad2n bd2p bd2n vdda vssa vddd vssd holdloop
vd2p bd2p ad2p 0
vd2n bd2n ad2n 0
id2p vssa ad2p dc 0 ac 1
id2n vssa ad2n dc 0 ac -1
xc1 ac1p ac1n bc1p bc1n vdda vssa vddd vssd holdloop
vc1p bc1p ac1p dc 0 ac 1
vc1n bc1n ac1n dc 0 ac 1
xc2 ac2p ac2n bc2p bc2n vdda vssa vddd vssd holdloop
vc2p bc2p ac2p 0
vc2n bc2n ac2n 0
ic2p vssa ac2p dc 0 ac 1
ic2n vssa ac2n dc 0 ac 1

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

* begin measure conduction
* s_fb and s_ch1 must conduct, or the bench would measure an open loop. Each value starts
* where it fails the check, because a value that ngspice cannot read keeps its old one
let drift = 1
let drift = max(abs(v(xd1.xenv.vop)), abs(v(xd1.xenv.von)))
if drift > 0.02
  echo "output nodes $&drift V away from vssa: no figure"
  quit 1
end
foreach switch xmfb_p xmfb_n xmch1_p xmch1_n
  let overdrive = 0
  let overdrive = @m.xd1.xenv.xswitches.{$switch}.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xd1.xenv.xswitches.{$switch}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let ron = 1/@m.xd1.xenv.xswitches.{$switch}.msky130_fd_pr__nfet_01v8_lvt[gds]
  echo "$switch: overdrive $&overdrive V, on-resistance $&ron ohm"
  if overdrive < 0.1
    echo "$switch does not conduct: no figure"
    quit 1
  end
end
* end measure conduction

ac dec 40 1e4 1e10

* return ratio from a unit voltage injection (vb1 on the far side, iv1 through the
* source) and a unit current injection into the near side (vb2 on the far side)
define returnratio(vb1, iv1, vb2) (vb1 - vb1*vb1 + vb2*iv1)/(vb1*vb1 - vb2*iv1)
let td = returnratio((v(bd1p) - v(bd1n))/2, (i(vd1p) - i(vd1n))/2, (v(bd2p) - v(bd2n))/2)
let tc = returnratio((v(bc1p) + v(bc1n))/2, (i(vc1p) + i(vc1n))/2, (v(bc2p) + v(bc2n))/2)

let tddb = db(td)
let tdph = 180/pi*cph(td)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac dc_gain_db find tddb at=1e4
meas ac dm_ugf_hz when tddb=0 fall=1
meas ac dm_phase find tdph at=dm_ugf_hz
meas ac cm_dc_gain_db find tcdb at=1e4
meas ac cm_ugf_hz when tcdb=0 fall=1
meas ac cm_phase find tcph at=cm_ugf_hz
let ugf_mhz = dm_ugf_hz/1e6
let cm_ugf_mhz = cm_ugf_hz/1e6
let pm_deg = 180 + dm_phase
let cm_pm_deg = 180 + cm_phase
echo "ugf_mhz = $&ugf_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"

* both return ratios for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tddb tdph tcdb tcph
.endc
.end
