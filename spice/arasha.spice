* arasha: precharged, capacitor-coupled sample-and-hold amplifier

* input buffers, switches with their drivers, cs and co
.subckt arasha_frontend inp inn ph1 ph2 ph3 ph4 vbuf vcmi topp topn outp outn eq
+ out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd
xbufp inp bufp vbuf vdda vssa arasha_buffer
xbufn inn bufn vbuf vdda vssa arasha_buffer
xswitches ph1 ph2 ph3 ph4 bufp bufn xp xn vop von topp topn vcmi eq
+ out1p out1n out2p out2n ch1 ch2 vddd vssd vssa arasha_switches

* sampling capacitors, bottom plate on the driven side
xcsp topp xp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcsn topn xn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1

* coupling capacitors, top plate on the opamp output
xcop outp vop sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcon outn von sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1

* bottom plates and wires, estimated
cbxp xp vssa 20f
cbxn xn vssa 20f
cbvop vop vssa 20f
cbvon von vssa 20f
cwtopp topp vssa 10f
cwtopn topn vssa 10f
cwvop vop vssa 15f
cwvon von vssa 15f
cwbufp bufp vssa 15f
cwbufn bufn vssa 15f
.ends arasha_frontend

* the sha without its phase generator, which the co-simulated benches drive.
* the p side's cs goes to the inverting input
.subckt arasha_sha inp inn ph1 ph2 ph3 ph4 en out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd
xfrontend inp inn ph1 ph2 ph3 ph4 vbuf vcmi topp topn outp outn eq
+ out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd arasha_frontend
xcore topn topp outp outn outp outn eq en vcmi vbuf vdda vssa arasha_core
.ends arasha_sha

.subckt arasha inp inn clk rst_n en out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd
xphases clk rst_n en ph1 ph2 ph3 ph4 vddd vssd arasha_phases
xsha inp inn ph1 ph2 ph3 ph4 en out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd arasha_sha
.ends arasha
