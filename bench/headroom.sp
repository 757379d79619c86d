arasha headroom: |vds| above |vdsat| of the opamp and cmfb devices at the end of sampling
.option num_threads=1
.include bench/hold.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* loops closed: the opamp outputs drive the cmfb and co. The core's three cells are
* wired here as in arasha_core, because vdsat can be read only from the schematic's
* devices, and the extracted core is renumbered.
xenv outp outn outp outn topp topn eq en vcmi vbuf vdda vssa vddd vssd holdenv
xopamp topn topp outp outn eqamp vcmfb vbp vcasp vcasn vdda vssa arasha_opamp
xcmfb outp outn vcmo vcmfb vbp vdda vssa arasha_cmfb
xbias en vbp vcasp vcasn vbuf vcmi vcmo vdda vssa arasha_bias

* m10 is held on, so that the operating point is the end of sampling with the outputs
* equalized, which without mismatch is the hold point itself. With mismatch a static hold
* point is open at dc, because co and cs carry no dc, and the opamp rails on its offset.
veq eqdrive vssd dc {vdd}
req eqdrive eqamp 1k

.control
op
let vsup = v(vdda)
let vbp0 = v(vbp)
let vcm0 = (v(outp) + v(outn))/2
let vod0 = abs(v(outp) - v(outn))
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0) & (vod0 < 0.005)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V, apart by $&vod0 V"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V, apart by $&vod0 V"
  quit 1
end

* the top plates hang on vcmi through inductors, which a failed operating point
* replaced by its transient fallback leaves apart
let vtop0 = max(abs(v(topp) - v(vcmi)), abs(v(topn) - v(vcmi)))
if vtop0 > 1e-3
  echo "top plates $&vtop0 V off vcmi: not a dc operating point"
  quit 1
end

* signal path of the opamp and the cmfb pairs
let headroom_min_v = 10
let devices = 0
set worst = none
* a parameter that cannot be read keeps the last device's value, so each starts at -1
foreach device xopamp.xmt.msky130_fd_pr__pfet_01v8 xopamp.xm1.msky130_fd_pr__pfet_01v8 xopamp.xm2.msky130_fd_pr__pfet_01v8 xopamp.xm3.msky130_fd_pr__pfet_01v8_lvt xopamp.xm4.msky130_fd_pr__pfet_01v8_lvt xopamp.xm5.msky130_fd_pr__nfet_01v8_lvt xopamp.xm6.msky130_fd_pr__nfet_01v8_lvt xopamp.xm7.msky130_fd_pr__nfet_01v8_lvt xopamp.xm8.msky130_fd_pr__nfet_01v8_lvt xcmfb.xma1.msky130_fd_pr__pfet_01v8_lvt xcmfb.xma2.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmb1.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmb2.msky130_fd_pr__pfet_01v8_lvt
  let vds = -1
  let vdsat = -1
  let vds = abs(@m.{$device}[vds])
  let vdsat = abs(@m.{$device}[vdsat])
  if (vds < 0) | (vdsat < 0)
    echo "$device: not found"
  else
    let devices = devices + 1
    let margin = vds - vdsat
    echo "$device: vds $&vds V, vdsat $&vdsat V, margin $&margin V"
    if margin < headroom_min_v
      let headroom_min_v = margin
      set worst = $device
    end
  end
end
if devices = 13
  echo "smallest margin at $worst"
  echo "headroom_min_v = $&headroom_min_v"
else
  echo "found $&devices of 13 devices: no figure"
end
.endc
.end
