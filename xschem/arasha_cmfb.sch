v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -400 -40 0 0 {name=p3 lab=vcmo}
C {devices/iopin.sym} -400 0 0 0 {name=p4 lab=vcmfb}
C {devices/iopin.sym} -400 40 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 80 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=vssa}
T {tails} 0 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MTA L=1 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two bias units, 50 uA} 60 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=ta}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MTB L=1 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l7 lab=tb}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l8 lab=vdda}
T {sensing pairs} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 L=0.35 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, short: gates near 0.6 V, and the pairs add pole at the loads' gate} 60 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=ta}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=outp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=na}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MA2 L=0.35 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=ta}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=vcmo}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=vcmfb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MB1 L=0.35 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=tb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 lab=na}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MB2 L=0.35 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l21 lab=tb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=vcmo}
C {devices/lab_pin.sym} 920 30 0 0 {name=l23 lab=vcmfb}
C {devices/lab_pin.sym} 920 0 0 0 {name=l24 lab=vdda}
T {diodes} 0 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MDA L=0.35 W=6.86 nf=2 mult=1 ad=0.9947 as=1.9894 pd=7.44 ps=14.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {dummy side, matches MDB so both pairs see one drain level} 60 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=na}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=na}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MDB L=0.35 W=6.86 nf=2 mult=1 ad=0.9947 as=1.9894 pd=7.44 ps=14.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {two sevenths of each opamp load, so 50 uA here sets 175 uA there} 360 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l29 lab=vcmfb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=vcmfb}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 lab=vssa}
