v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=on}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=on_b}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=track}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vddd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vssd}

C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mcharge L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l1 lab=top}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 220 30 2 0 {name=l3 lab=vddd}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=top}
T {1u: recharges cboot in the off time} 180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=Mpass L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 460 30 2 0 {name=l7 lab=gate}
C {devices/lab_pin.sym} 460 0 2 0 {name=l8 lab=top}
T {4u: lifts the gate in about 0.2 ns} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 0 0 0 {name=Mtrack L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 2 0 {name=l9 lab=bot}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 700 30 2 0 {name=l11 lab=track}
C {devices/lab_pin.sym} 700 0 2 0 {name=l12 lab=vssd}
T {2u: track must be cut off before on_b rises} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mreset L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 2 0 {name=l13 lab=bot}
C {devices/lab_pin.sym} 900 0 0 0 {name=l14 lab=on_b}
C {devices/lab_pin.sym} 940 30 2 0 {name=l15 lab=vssd}
C {devices/lab_pin.sym} 940 0 2 0 {name=l16 lab=vssd}
T {1u: the plate falls no faster than the gate can follow} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 0 0 0 {name=Mfollow L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 2 0 {name=l17 lab=pg}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 1180 30 2 0 {name=l19 lab=bot}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l20 lab=vssd}
T {weak, long: mrelease must win} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mstart L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=on}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l23 lab=bot}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l24 lab=vssd}
T {minimum: opens mpass} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=Mrelease L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 2 0 {name=l25 lab=vddd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l26 lab=on}
C {devices/lab_pin.sym} 1660 30 2 0 {name=l27 lab=pg}
C {devices/lab_pin.sym} 1660 0 2 0 {name=l28 lab=vddd}
T {3u: shuts mpass before the top plate is dragged} 1620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=Mdrain L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 2 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l30 lab=vddd}
C {devices/lab_pin.sym} 1900 30 2 0 {name=l31 lab=on}
C {devices/lab_pin.sym} 1900 0 2 0 {name=l32 lab=vssd}
T {2u cascode: source sits at vddd while on} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 0 0 0 {name=Cboot model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 2 0 {name=l33 lab=top}
C {devices/lab_pin.sym} 2360 30 2 0 {name=l34 lab=bot}
T {0.5 pF for a half-size switch} 2340 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 0 0 0 {name=Cw1 value=50f}
C {devices/lab_pin.sym} 2520 -30 2 0 {name=l35 lab=bot}
C {devices/lab_pin.sym} 2520 30 2 0 {name=l36 lab=vssd}
T {mim bottom plate} 2500 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 0 0 0 {name=Cw2 value=3f}
C {devices/lab_pin.sym} 2640 -30 2 0 {name=l37 lab=top}
C {devices/lab_pin.sym} 2640 30 2 0 {name=l38 lab=vssd}
T {wire} 2620 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 2760 0 0 0 {name=Cw3 value=2f}
C {devices/lab_pin.sym} 2760 -30 2 0 {name=l39 lab=pg}
C {devices/lab_pin.sym} 2760 30 2 0 {name=l40 lab=vssd}
