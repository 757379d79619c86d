arasha loop: hold-loop and common-mode loop gain, broken at the opamp outputs
.option num_threads=1
.param vcmin=0.3

* the hold configuration with its loops opened at the opamp outputs: a* opamp side,
* b* the side of the cmfb inputs and the coupling capacitors
.subckt holdloop ap an bp bn vdda vssa vddd vssd
xbufp sp bufp vbuf vdda vssa arasha_buffer
xbufn sn bufn vbuf vdda vssa arasha_buffer
vsp sps vssa {vcmin}
vsn sns vssa {vcmin}
rsp sps sp 50
rsn sns sn 50
xswitches ph1 ph2 ph3 ph4 bufp bufn xp xn vop von topp topn vcmi eq
+ out1p out1n out2p out2n ch1 ch2 vddd vssd vssa arasha_switches
* phases held in hold, with channel 1 on
rph1 ph1 vssd 1k
rph2 ph2 vddd 1k
rph3 ph3 vddd 1k
rph4 ph4 vssd 1k
ren en vddd 1k
* the core's cells, wired as in arasha_core, with the opamp outputs brought out
xopamp topn topp ap an eq vcmfb vbp vcasp vcasn vdda vssa arasha_opamp
xcmfb bp bn vcmo vcmfb vbp vdda vssa arasha_cmfb
xbias en vbp vcasp vcasn vbuf vcmi vcmo vdda vssa arasha_bias
* the top plates and the output nodes carry only the charge of the last sample, so a
* dc path of 1 Gohm stands for it in the operating point; each is transparent above 1 kHz.
* vo is held at vcmi rather than at the signal level because a static phase cannot
* bootstrap: with the gates of S_fb and S_ch at vddd this gives them an overdrive near,
* though below, their bootstrapped one
rdcp topp vcmi 1G
rdcn topn vcmi 1G
rdvp vop vcmi 1G
rdvn von vcmi 1G
xcsp topp xp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcsn topn xn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcop bp vop sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcon bn von sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
cbxp xp vssa 20f
cbxn xn vssa 20f
cbvop vop vssa 35f
cbvon von vssa 35f
cwtopp topp vssa 10f
cwtopn topn vssa 10f
xc1p out1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc1n out1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2p out2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2n out2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
cch1 ch1 vssd 50f
cch2 ch2 vssd 50f
.ends holdloop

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
let vbp0 = v(xd1.vbp)
let vcm0 = (v(ad1p) + v(ad1n))/2
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
  quit 1
end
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
meas ac dm_dc_db find tddb at=1e4
meas ac dm_ugf_hz when tddb=0 fall=1
meas ac dm_phase find tdph at=dm_ugf_hz
meas ac cm_dc_db find tcdb at=1e4
meas ac cm_ugf_hz when tcdb=0 fall=1
meas ac cm_phase find tcph at=cm_ugf_hz
let pm_deg = 180 + dm_phase
let cm_pm_deg = 180 + cm_phase
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
