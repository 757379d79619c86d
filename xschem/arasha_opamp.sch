v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=eq}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vcmfb}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vcasp}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=vcasn}
C {devices/iopin.sym} -400 160 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vssa}
T {tail} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MT L=1 W=168 nf=14 mult=1 ad=24.36 as=27.84 pd=172.06 ps=196.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fourteen bias units of 25 uA; L=1 for output resistance} 60 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l4 lab=vdda}
T {input pair} 0 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.35 W=96.04 nf=14 mult=1 ad=13.9258 as=15.9152 pd=100.1 ps=114.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {standard vt, so vcmi sits near 0.3 V and leaves the tail its drop; 14 fingers of 6.86 um, 12.5 uA each, as the replica MC1} 60 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M2 L=0.35 W=96.04 nf=14 mult=1 ad=13.9258 as=15.9152 pd=100.1 ps=114.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l11 lab=d2}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 lab=vdda}
T {pmos cascodes} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=0.5 W=255.92 nf=28 mult=1 ad=37.1084 as=39.759 pd=264.04 ps=282.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {wide for a low vdsat at 175 uA, doubled for fs and 85 C at 1.71 V with the passives low; L=0.5 for gain; 28 fingers of 9.14 um, 6.25 uA each, as the replicas MQ1 and MC3} 60 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=vcasp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=0.5 W=255.92 nf=28 mult=1 ad=37.1084 as=39.759 pd=264.04 ps=282.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=d2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=vcasp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=outp}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vdda}
T {nmos cascodes} 0 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5 L=0.5 W=48.02 nf=14 mult=1 ad=6.9629 as=7.9576 pd=52.08 ps=59.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, vdsat 0.08 V to 0.16 V at 175 uA; 14 fingers of 3.43 um, 12.5 uA each, as the replica MN2} 60 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=vcasn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=s5}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M6 L=0.5 W=48.02 nf=14 mult=1 ad=6.9629 as=7.9576 pd=52.08 ps=59.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=vcasn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l27 lab=s6}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 lab=vssa}
T {nmos loads} 0 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M7 L=0.35 W=24 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, so the cmfb pairs keep their vsd; 3.5 times the cmfb diode} 60 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l29 lab=s5}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=vcmfb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 20 400 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M8 L=0.35 W=24 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l33 lab=s6}
C {devices/lab_pin.sym} 380 400 0 0 {name=l34 lab=vcmfb}
C {devices/lab_pin.sym} 420 430 0 0 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 420 400 0 0 {name=l36 lab=vssa}
T {output equalizer} 800 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small: outputs sit near 0.6 V with a full gate drive, and its charge is residue} 860 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 lab=eq}
C {devices/lab_pin.sym} 820 230 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l40 lab=vssa}
