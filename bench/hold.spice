.include spice/arasha.spice

* ap and an are the opamp outputs, bp and bn the cmfb inputs and the tops of co
.subckt holdloop ap an bp bn vdda vssa vddd vssd params: level=2
xenv ap an bp bn topp topn eq en vcmi vbuf vdda vssa vddd vssd holdenv level={level}
xcore topn topp ap an bp bn eq en vcmi vbuf vdda vssa arasha_core
.ends holdloop

* held levels: the p and n output nodes, the s_fb and s_ch1 gates and their bootstrap
* plates, as a transient with the real bootstraps leaves them at the end of a hold
* (bench/hold_levels.spice). level 1 is the bottom of the p side's range, 2 mid-scale
* and 3 the top. the defaults are a mid-scale estimate at tt, for decks that run none.
* the transient that finds the levels fails at its first step with 1 MH in the circuit,
* so it runs the holds at 1 nH
.param hold_inductance=1meg
.param hold1_vop=0.98 hold1_von=0.98 hold2_vop=0.98 hold2_von=0.98 hold3_vop=0.98 hold3_von=0.98
.param hold1_gfb_p=2.78 hold1_gfb_n=2.78 hold2_gfb_p=2.78 hold2_gfb_n=2.78 hold3_gfb_p=2.78 hold3_gfb_n=2.78
.param hold1_gch1_p=2.78 hold1_gch1_n=2.78 hold2_gch1_p=2.78 hold2_gch1_n=2.78 hold3_gch1_p=2.78 hold3_gch1_n=2.78
.param hold1_topfb_p=2.78 hold1_topfb_n=2.78 hold2_topfb_p=2.78 hold2_topfb_n=2.78 hold3_topfb_p=2.78 hold3_topfb_n=2.78
.param hold1_botfb_p=0.98 hold1_botfb_n=0.98 hold2_botfb_p=0.98 hold2_botfb_n=0.98 hold3_botfb_p=0.98 hold3_botfb_n=0.98
.param hold1_topch1_p=2.78 hold1_topch1_n=2.78 hold2_topch1_p=2.78 hold2_topch1_n=2.78 hold3_topch1_p=2.78 hold3_topch1_n=2.78
.param hold1_botch1_p=0.98 hold1_botch1_n=0.98 hold2_botch1_p=0.98 hold2_botch1_n=0.98 hold3_botch1_p=0.98 hold3_botch1_n=0.98

* everything around the core in hold, with the core's ports brought out
.subckt holdenv ap an bp bn topp topn eq en vcmi vbuf vdda vssa vddd vssd params: level=2
.param vcmin=0.3
xsha ap an bp bn topp topn eq en vcmi vbuf inp inn ph1 ph2 ph3 ph4 vdda vssa vddd vssd holdsha

* inputs at the level's input, phases held in hold with channel 1 on
vsp sps vssa {vcmin + (level - 2)*0.275}
vsn sns vssa {vcmin - (level - 2)*0.275}
rsp sps inp 50
rsn sns inn 50
rph1 ph1 vssd 1k
rph2 ph2 vddd 1k
rph3 ph3 vddd 1k
rph4 ph4 vssd 1k
ren en vddd 1k

* in hold the top plates, the output nodes and the bootstrapped gates carry only charge.
* an inductor stands for each, so the operating point is exact whatever the leakage, and
* the path is open above a few hundred hz, where the bootstraps follow the signal.
* 10 Mohm was too weak for the top plates, because at ff and 85 C the s_fb bootstrap's
* reset device leaks 16 nA into vop. a dc operating point leaves cboot open, so the gates
* and plates take the levels that the transient gave them
ldcp topp vcmi {hold_inductance}
ldcn topn vcmi {hold_inductance}
lvop xsha.xfrontend.vop hvop {hold_inductance}
lvon xsha.xfrontend.von hvon {hold_inductance}
vvop hvop vssa {level == 1 ? hold1_vop : level == 2 ? hold2_vop : hold3_vop}
vvon hvon vssa {level == 1 ? hold1_von : level == 2 ? hold2_von : hold3_von}
lgfbp xsha.xfrontend.xswitches.gfb_p hgfbp {hold_inductance}
lgfbn xsha.xfrontend.xswitches.gfb_n hgfbn {hold_inductance}
vgfbp hgfbp vssa {level == 1 ? hold1_gfb_p : level == 2 ? hold2_gfb_p : hold3_gfb_p}
vgfbn hgfbn vssa {level == 1 ? hold1_gfb_n : level == 2 ? hold2_gfb_n : hold3_gfb_n}
lgchp xsha.xfrontend.xswitches.gch1_p hgchp {hold_inductance}
lgchn xsha.xfrontend.xswitches.gch1_n hgchn {hold_inductance}
vgchp hgchp vssa {level == 1 ? hold1_gch1_p : level == 2 ? hold2_gch1_p : hold3_gch1_p}
vgchn hgchn vssa {level == 1 ? hold1_gch1_n : level == 2 ? hold2_gch1_n : hold3_gch1_n}
ltfbp xsha.xfrontend.xswitches.xboot_fb_p.top htfbp {hold_inductance}
ltfbn xsha.xfrontend.xswitches.xboot_fb_n.top htfbn {hold_inductance}
vtfbp htfbp vssa {level == 1 ? hold1_topfb_p : level == 2 ? hold2_topfb_p : hold3_topfb_p}
vtfbn htfbn vssa {level == 1 ? hold1_topfb_n : level == 2 ? hold2_topfb_n : hold3_topfb_n}
lbfbp xsha.xfrontend.xswitches.xboot_fb_p.bot hbfbp {hold_inductance}
lbfbn xsha.xfrontend.xswitches.xboot_fb_n.bot hbfbn {hold_inductance}
vbfbp hbfbp vssa {level == 1 ? hold1_botfb_p : level == 2 ? hold2_botfb_p : hold3_botfb_p}
vbfbn hbfbn vssa {level == 1 ? hold1_botfb_n : level == 2 ? hold2_botfb_n : hold3_botfb_n}
ltchp xsha.xfrontend.xswitches.xboot_ch1_p.top htchp {hold_inductance}
ltchn xsha.xfrontend.xswitches.xboot_ch1_n.top htchn {hold_inductance}
vtchp htchp vssa {level == 1 ? hold1_topch1_p : level == 2 ? hold2_topch1_p : hold3_topch1_p}
vtchn htchn vssa {level == 1 ? hold1_topch1_n : level == 2 ? hold2_topch1_n : hold3_topch1_n}
lbchp xsha.xfrontend.xswitches.xboot_ch1_p.bot hbchp {hold_inductance}
lbchn xsha.xfrontend.xswitches.xboot_ch1_n.bot hbchn {hold_inductance}
vbchp hbchp vssa {level == 1 ? hold1_botch1_p : level == 2 ? hold2_botch1_p : hold3_botch1_p}
vbchn hbchn vssa {level == 1 ? hold1_botch1_n : level == 2 ? hold2_botch1_n : hold3_botch1_n}
.ends holdenv

* the sha around the core, phases and inputs from ports, with both channels' loads
.subckt holdsha ap an bp bn topp topn eq en vcmi vbuf inp inn ph1 ph2 ph3 ph4 vdda vssa vddd vssd
xfrontend inp inn ph1 ph2 ph3 ph4 vbuf vcmi topp topn bp bn eq
+ out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd arasha_frontend
xc1p out1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc1n out1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2p out2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2n out2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
cch1 ch1 vssd 50f
cch2 ch2 vssd 50f
.ends holdsha
