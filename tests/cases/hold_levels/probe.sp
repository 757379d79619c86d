hold levels: the nodes of a hold at three known levels
.option num_threads=1
.param probe_t0=2n probe_read=21n hold_inductance=1meg
.csparam probe_t0={probe_t0} probe_read={probe_read}
.param hold1_vop=0 hold1_von=0 hold1_gfb_p=0 hold1_gfb_n=0 hold1_gch1_p=0 hold1_gch1_n=0
.param hold1_topfb_p=0 hold1_topfb_n=0 hold1_botfb_p=0 hold1_botfb_n=0 hold1_topch1_p=0 hold1_topch1_n=0
.param hold1_botch1_p=0 hold1_botch1_n=0 hold2_vop=0 hold2_von=0 hold2_gfb_p=0 hold2_gfb_n=0
.param hold2_gch1_p=0 hold2_gch1_n=0 hold2_topfb_p=0 hold2_topfb_n=0 hold2_botfb_p=0 hold2_botfb_n=0
.param hold2_topch1_p=0 hold2_topch1_n=0 hold2_botch1_p=0 hold2_botch1_n=0 hold3_vop=0 hold3_von=0
.param hold3_gfb_p=0 hold3_gfb_n=0 hold3_gch1_p=0 hold3_gch1_n=0 hold3_topfb_p=0 hold3_topfb_n=0
.param hold3_botfb_p=0 hold3_botfb_n=0 hold3_topch1_p=0 hold3_topch1_n=0 hold3_botch1_p=0 hold3_botch1_n=0
* p side at 0.60, 0.86 and 1.12 V, n side mirrored, gates lifted by lift_k, plates at the gate and the node
.param lift1=1.7 lift2=1.7 lift3=1.7 chlift=1.65
vddd vddd 0 1.8
* the levels change at 88 ns and 138 ns, between the readings at 48, 98 and 148 ns
vvop xprobe.xfrontend.vop 0 pwl(0 0.6 88n 0.6 88.1n 0.86 138n 0.86 138.1n 1.12)
vvon xprobe.xfrontend.von 0 pwl(0 1.12 88n 1.12 88.1n 0.86 138n 0.86 138.1n 0.6)
vgfbp xprobe.xfrontend.xswitches.gfb_p 0 pwl(0 {0.6+lift1} 88n {0.6+lift1} 88.1n {0.86+lift2} 138n {0.86+lift2} 138.1n {1.12+lift3})
vgfbn xprobe.xfrontend.xswitches.gfb_n 0 pwl(0 {1.12+lift1} 88n {1.12+lift1} 88.1n {0.86+lift2} 138n {0.86+lift2} 138.1n {0.6+lift3})
vgchp xprobe.xfrontend.xswitches.gch1_p 0 pwl(0 {0.6+chlift} 88n {0.6+chlift} 88.1n {0.86+chlift} 138n {0.86+chlift} 138.1n {1.12+chlift})
vgchn xprobe.xfrontend.xswitches.gch1_n 0 pwl(0 {1.12+chlift} 88n {1.12+chlift} 88.1n {0.86+chlift} 138n {0.86+chlift} 138.1n {0.6+chlift})
vtfbp xprobe.xfrontend.xswitches.xboot_fb_p.top 0 pwl(0 {0.6+1.7} 88n {0.6+1.7} 88.1n {0.86+1.7} 138n {0.86+1.7} 138.1n {1.12+1.7})
vbfbp xprobe.xfrontend.xswitches.xboot_fb_p.bot 0 pwl(0 0.6 88n 0.6 88.1n 0.86 138n 0.86 138.1n 1.12)
vtch1p xprobe.xfrontend.xswitches.xboot_ch1_p.top 0 pwl(0 {0.6+1.65} 88n {0.6+1.65} 88.1n {0.86+1.65} 138n {0.86+1.65} 138.1n {1.12+1.65})
vbch1p xprobe.xfrontend.xswitches.xboot_ch1_p.bot 0 pwl(0 0.6 88n 0.6 88.1n 0.86 138n 0.86 138.1n 1.12)
vtfbn xprobe.xfrontend.xswitches.xboot_fb_n.top 0 pwl(0 {1.12+1.7} 88n {1.12+1.7} 88.1n {0.86+1.7} 138n {0.86+1.7} 138.1n {0.6+1.7})
vbfbn xprobe.xfrontend.xswitches.xboot_fb_n.bot 0 pwl(0 1.12 88n 1.12 88.1n 0.86 138n 0.86 138.1n 0.6)
vtch1n xprobe.xfrontend.xswitches.xboot_ch1_n.top 0 pwl(0 {1.12+1.65} 88n {1.12+1.65} 88.1n {0.86+1.65} 138n {0.86+1.65} 138.1n {0.6+1.65})
vbch1n xprobe.xfrontend.xswitches.xboot_ch1_n.bot 0 pwl(0 1.12 88n 1.12 88.1n 0.86 138n 0.86 138.1n 0.6)
* the parameters after the levels are read, as sources that the operating point prints
vread1 read1 0 {hold1_vop}
vread2 read2 0 {hold2_gfb_p}
vread3 read3 0 {hold3_botch1_n}
vread4 read4 0 {hold3_topfb_n}
vread5 read5 0 {hold_inductance}

.control
MEASURES
op
let read1 = v(read1)
let read2 = v(read2)
let read3 = v(read3)
let read4 = v(read4)
let read5 = v(read5)
echo "held1_vop = $&read1"
echo "held2_gfb_p = $&read2"
echo "held3_botch1_n = $&read3"
echo "held3_topfb_n = $&read4"
echo "hold_inductance = $&read5"
.endc
.end
