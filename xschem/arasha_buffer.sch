v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -80 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 0 0 0 {name=p3 lab=vbias}
C {devices/iopin.sym} -400 40 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=vssa}
T {current source} 0 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MS L=1 W=720 nf=60 mult=1 ad=104.4 as=107.88 pd=737.4 ps=761.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sixty bias units, 1.5 mA; L=1 and low vdsat because its vsd falls to 0.35 V at the top of the swing, and its output conductance sets hd3} 60 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbias}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdda}
T {follower} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MF L=0.5 W=480 nf=60 mult=1 ad=69.6 as=71.92 pd=497.4 ps=513.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {own n-well tied to the source, so no body effect; W=480 for a low vsg that leaves the source 0.3 V at sf and -40 C} 60 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=out}
T {estimated wire loads} 0 130 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 200 0 0 {name=Cw1 value=20f}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 lab=vssa}
C {devices/capa.sym} 100 200 0 0 {name=Cw2 value=10f}
C {devices/lab_pin.sym} 100 170 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 100 230 0 0 {name=l12 lab=vssa}
C {devices/capa.sym} 200 200 0 0 {name=Cw3 value=5f}
C {devices/lab_pin.sym} 200 170 0 0 {name=l13 lab=vbias}
C {devices/lab_pin.sym} 200 230 0 0 {name=l14 lab=vssa}
C {devices/capa.sym} 300 200 0 0 {name=Cwell value=90f}
T {follower n-well to substrate} 340 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 170 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 300 230 0 0 {name=l16 lab=vssa}
