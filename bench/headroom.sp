arasha headroom: |vds| above |vdsat| of the opamp and cmfb devices in hold
.option num_threads=1
.include spice/arasha_core.spice
.include bench/hold.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* loops closed: the opamp outputs drive the cmfb and co
xh outp outn outp outn vdda vssa vddd vssd holdloop

.control
op
let vsup = v(vdda)
let vbp0 = v(xh.xcore.vbp)
let vcm0 = (v(outp) + v(outn))/2
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
  quit 1
end

* signal path of the opamp and the cmfb pairs
let headroom_min_v = 10
set worst = none
foreach device xopamp.xmt.msky130_fd_pr__pfet_01v8 xopamp.xm1.msky130_fd_pr__pfet_01v8 xopamp.xm2.msky130_fd_pr__pfet_01v8 xopamp.xm3.msky130_fd_pr__pfet_01v8_lvt xopamp.xm4.msky130_fd_pr__pfet_01v8_lvt xopamp.xm5.msky130_fd_pr__nfet_01v8_lvt xopamp.xm6.msky130_fd_pr__nfet_01v8_lvt xopamp.xm7.msky130_fd_pr__nfet_01v8_lvt xopamp.xm8.msky130_fd_pr__nfet_01v8_lvt xcmfb.xma1.msky130_fd_pr__pfet_01v8_lvt xcmfb.xma2.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmb1.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmb2.msky130_fd_pr__pfet_01v8_lvt
  let vds = abs(@m.xh.xcore.{$device}[vds])
  let vdsat = abs(@m.xh.xcore.{$device}[vdsat])
  let margin = vds - vdsat
  echo "$device: vds $&vds V, vdsat $&vdsat V, margin $&margin V"
  if margin < headroom_min_v
    let headroom_min_v = margin
    set worst = $device
  end
end
echo "smallest margin at $worst"
echo "headroom_min_v = $&headroom_min_v"
.endc
.end
