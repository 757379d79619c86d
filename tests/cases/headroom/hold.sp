headroom measures: level 1 devices, each at a known Vds above its Vdsat of 0.2 V
.option num_threads=1
.param bias=1.0 apart=0 offp=0 offn=0
.param mt=0.3 m1=0.3 m2=0.3 m3=0.3 m4=0.3 m5=0.3 m6=0.3 m7=0.3 m8=0.3
.param ma1=0.3 ma2=0.3 mb1=0.3 mb2=0.3

.model pmodel pmos level=1 vto=-0.4 kp=100u
.model nmodel nmos level=1 vto=0.4 kp=200u

* each device's gate 0.2 V past its threshold and its drain at the margin above 0.2 V
.subckt pfet_01v8 vss params: margin=0.3
vs s vss 1.8
vg g s -0.6
vd d s {-0.2-margin}
msky130_fd_pr__pfet_01v8 d g s s pmodel w=10u l=1u
.ends
.subckt pfet_01v8_lvt vss params: margin=0.3
vs s vss 1.8
vg g s -0.6
vd d s {-0.2-margin}
msky130_fd_pr__pfet_01v8_lvt d g s s pmodel w=10u l=1u
.ends
.subckt nfet_01v8_lvt vss params: margin=0.3
vg g vss 0.6
vd d vss {0.2+margin}
msky130_fd_pr__nfet_01v8_lvt d g vss vss nmodel w=10u l=1u
.ends

.subckt opamp vss params: mt=0.3 m1=0.3 m2=0.3 m3=0.3 m4=0.3 m5=0.3 m6=0.3 m7=0.3 m8=0.3
xmt vss pfet_01v8 margin={mt}
xm1 vss pfet_01v8 margin={m1}
xm2 vss pfet_01v8 margin={m2}
xm3 vss pfet_01v8_lvt margin={m3}
xm4 vss pfet_01v8_lvt margin={m4}
xm5 vss nfet_01v8_lvt margin={m5}
xm6 vss nfet_01v8_lvt margin={m6}
xm7 vss nfet_01v8_lvt margin={m7}
xm8 vss nfet_01v8_lvt margin={m8}
.ends
.subckt cmfb vss params: ma1=0.3 ma2=0.3 mb1=0.3 mb2=0.3
xma1 vss pfet_01v8_lvt margin={ma1}
xma2 vss pfet_01v8_lvt margin={ma2}
xmb1 vss pfet_01v8_lvt margin={mb1}
xmb2 vss pfet_01v8_lvt margin={mb2}
.ends

vdda vdda 0 1.8
vbp vbp 0 {bias}
voutp outp 0 {0.6+apart/2}
voutn outn 0 {0.6-apart/2}
vvcmi vcmi 0 0.3
vtopp topp 0 {0.3+offp}
vtopn topn 0 {0.3+offn}
xopamp 0 opamp mt={mt} m1={m1} m2={m2} m3={m3} m4={m4} m5={m5} m6={m6} m7={m7} m8={m8}
xcmfb 0 cmfb ma1={ma1} ma2={ma2} mb1={mb1} mb2={mb2}

.control
MEASURES
.endc
.end
