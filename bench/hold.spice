* ap and an are the opamp outputs, bp and bn the cmfb inputs and the tops of co
.subckt holdloop ap an bp bn vdda vssa vddd vssd
xenv ap an bp bn topp topn eq en vcmi vbuf vdda vssa vddd vssd holdenv
xcore topn topp ap an bp bn eq en vcmi vbuf vdda vssa arasha_core
.ends holdloop

* everything around the core in hold, with the core's ports brought out
.subckt holdenv ap an bp bn topp topn eq en vcmi vbuf vdda vssa vddd vssd
.param vcmin=0.3

* input buffers at the input common mode
xbufp sp bufp vbuf vdda vssa arasha_buffer
xbufn sn bufn vbuf vdda vssa arasha_buffer
vsp sps vssa {vcmin}
vsn sns vssa {vcmin}
rsp sps sp 50
rsn sns sn 50

* switches, phases held in hold with channel 1 on
xswitches ph1 ph2 ph3 ph4 bufp bufn xp xn vop von topp topn vcmi eq
+ out1p out1n out2p out2n ch1 ch2 vddd vssd vssa arasha_switches
rph1 ph1 vssd 1k
rph2 ph2 vddd 1k
rph3 ph3 vddd 1k
rph4 ph4 vssd 1k
ren en vddd 1k

* in hold the top plates and the output nodes carry only the charge of the last
* sample. an inductor stands for it, so the operating point is exact whatever the
* leakage, and the path is open above a few hundred hz. 10 Mohm was too weak,
* because at ff and 85 C the s_fb bootstrap's reset device leaks 16 nA into vop.
* vop and von sit at vssa, where s_fb and s_ch with their gates at vddd have
* exactly the gate drive that the bootstrap gives them at a 0 V signal.
ldcp topp vcmi 1meg
ldcn topn vcmi 1meg
ldvp vop vssa 1meg
ldvn von vssa 1meg

* capacitors and loads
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
.ends holdenv
