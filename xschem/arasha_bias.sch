v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=vcasp}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=vcasn}
C {devices/iopin.sym} -600 -240 0 0 {name=p5 lab=vbuf}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=vcmi}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=vcmo}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -600 -80 0 0 {name=p9 lab=vssa}

T {enable inverter} -20 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vssa}
T {minimum size} 180 50 0 0 0.2 0.2 {}

T {constant-gm reference} -20 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 L=1 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vdda}
T {four 25 uA units, each the device of every load unit} -20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M4 L=1 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 180 300 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l15 lab=vn}
C {devices/lab_pin.sym} 220 300 0 0 {name=l16 lab=vdda}
T {copy of M3} 180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l17 lab=vn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l18 lab=vn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 420 300 0 0 {name=l20 lab=vssa}
T {unit finger 4/1 of every vn mirror} 380 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M2 L=1 W=64 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 lab=vn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l23 lab=rs}
C {devices/lab_pin.sym} 620 300 0 0 {name=l24 lab=vssa}
T {k = 4} 580 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R1A W=1.41 L=7.175 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l25 lab=rs}
C {devices/lab_pin.sym} 800 330 0 0 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=vssa}
T {R1A and R1B in parallel, 0.94 kohm, set 100 uA; four units halve the mismatch of the current} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R1B W=1.41 L=7.175 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l28 lab=rs}
C {devices/lab_pin.sym} 900 330 0 0 {name=l29 lab=vssa}
C {devices/lab_pin.sym} 880 300 0 0 {name=l30 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 980 300 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l34 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l35 lab=vn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 lab=enb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 lab=vssa}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l38 lab=vssa}
T {minimum-length power-down clamps} 1180 350 0 0 0.2 0.2 {}

T {start-up} -20 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l39 lab=vdda}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=enb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 lab=start}
C {devices/lab_pin.sym} 20 600 0 0 {name=l42 lab=vdda}
T {long and weak, under 1 uA once running} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l43 lab=start}
C {devices/lab_pin.sym} 180 600 0 0 {name=l44 lab=vn}
C {devices/lab_pin.sym} 220 630 0 0 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 220 600 0 0 {name=l46 lab=vssa}
T {senses the running reference} 180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 lab=start}
C {devices/lab_pin.sym} 420 630 0 0 {name=l49 lab=vssa}
C {devices/lab_pin.sym} 420 600 0 0 {name=l50 lab=vssa}
T {pulls vbp to ground, not to vn, because a path to vn gives a second operating point near 1 uA at ss and -40 C} 380 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l51 lab=start}
C {devices/lab_pin.sym} 580 600 0 0 {name=l52 lab=enb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 620 600 0 0 {name=l54 lab=vssa}

T {vbuf line, 4 units} -20 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MB1 L=1 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} -20 900 0 0 {name=l56 lab=vbuf}
C {devices/lab_pin.sym} 20 930 0 0 {name=l57 lab=vbuf}
C {devices/lab_pin.sym} 20 900 0 0 {name=l58 lab=vdda}
T {four 25 uA units, low impedance for the buffer kicks} -20 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MB2 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l59 lab=vbuf}
C {devices/lab_pin.sym} 180 900 0 0 {name=l60 lab=vn}
C {devices/lab_pin.sym} 220 930 0 0 {name=l61 lab=vssa}
C {devices/lab_pin.sym} 220 900 0 0 {name=l62 lab=vssa}
T {as M1} 180 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 380 900 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 420 930 0 0 {name=l65 lab=vbuf}
C {devices/lab_pin.sym} 420 900 0 0 {name=l66 lab=vdda}

T {replica sink mirror, 8/2 um fingers at 12.5 uA} -20 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MR1 L=1 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l67 lab=vdda}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l69 lab=vsink}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l70 lab=vdda}
T {four units, 100 uA} -20 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MR2 L=2 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l71 lab=vsink}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l72 lab=vsink}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l73 lab=vssa}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l74 lab=vssa}
T {half the density of M1, so the sinks keep their vds above vdsat at 85 C with the resistors low; L = 2 halves their mismatch} 180 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l75 lab=vsink}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l76 lab=enb}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l77 lab=vssa}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l78 lab=vssa}

T {vcmi, replica of the tail and input pair in a loop} -20 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R2A W=1.41 L=12.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l79 lab=ptop}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l80 lab=pmid}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l81 lab=vssa}
T {R2A and R2B in series, the tail vsd at 50 uA} -20 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1500 0 0 {name=R2B W=1.41 L=12.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1470 0 0 {name=l82 lab=pmid}
C {devices/lab_pin.sym} 100 1530 0 0 {name=l83 lab=ptail}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l84 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MC1 L=0.35 W=27.44 nf=4 mult=1 ad=3.9788 as=5.9682 pd=28.6 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l85 lab=ptail}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l86 lab=vcmi}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l87 lab=shift}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l88 lab=vdda}
T {input pair fingers at its density, gate on vcmi, drain on shift} 180 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MC9 L=0.15 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l90 lab=enb}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l91 lab=ptop}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l92 lab=vdda}
T {wide, a few mV in series with R2; cuts the replica path when disabled} 380 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MC2 L=2 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l93 lab=shift}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l94 lab=vsink}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l95 lab=vssa}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l96 lab=vssa}
T {sinks the replica current alone, at shift where it keeps its vds} 580 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1500 0 0 {name=MC4 L=10 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l97 lab=vssa}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l98 lab=shift}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l99 lab=vssa}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l100 lab=vssa}
T {about 2 pF of gate, the dominant pole of the loop} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=MC5 L=0.5 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l101 lab=vdda}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l102 lab=shift}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l103 lab=vcmi}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l104 lab=vssa}
T {follower, under 1 kohm out for the top-plate kicks} 980 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MC6 L=2 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l105 lab=vcmi}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l106 lab=vsink}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l107 lab=vssa}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l108 lab=vssa}
T {follower bias, 100 uA} 1180 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MC7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l109 lab=shift}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l110 lab=enb}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l112 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MC8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l113 lab=vcmi}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l114 lab=enb}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l115 lab=vssa}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l116 lab=vssa}
T {power-down clamps} 1580 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1500 0 0 {name=C1 model=cap_mim_m3_1 W=22.3 L=22.3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l117 lab=vssa}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l118 lab=vcmi}
T {4 pF decoupling, bottom plate on vcmi} 1780 1550 0 0 0.2 0.2 {}

T {vcasp, cascode replica standing on vcmo} -20 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MQ1 L=0.5 W=73.12 nf=8 mult=1 ad=10.6024 as=13.253 pd=75.44 ps=94.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l125 lab=ctop}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l126 lab=vcasp}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l127 lab=vcasp}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l128 lab=vdda}
T {pmos cascode fingers at its density, 50 uA, so the cascode source sits at ctop} -20 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MQ2 L=2 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l129 lab=vcasp}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l130 lab=vsink}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l131 lab=vssa}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l132 lab=vssa}
T {as MR2, 50 uA; in triode at ss and -40 C, where vcasp falls to 0.07 V and MQ1 runs below its density} 180 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MQ3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l133 lab=vcasp}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l134 lab=enb}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l135 lab=vssa}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l136 lab=vssa}
T {pulls vcasp low when disabled, so MQ1 sees no voltage and leaks nothing} 380 1850 0 0 0.2 0.2 {}

T {vcasn, load drop and cascode replica} -20 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MN1 L=1 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l137 lab=vdda}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l138 lab=vbp}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l139 lab=vcasn}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l140 lab=vdda}
T {two units} -20 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2100 0 0 {name=MN2 L=0.5 W=13.72 nf=4 mult=1 ad=1.9894 as=2.9841 pd=14.88 ps=22.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l141 lab=vcasn}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l142 lab=vcasn}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l143 lab=nload}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l144 lab=vssa}
T {nmos cascode fingers at its density, 50 uA} 180 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=R5 W=1.41 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l145 lab=nload}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l146 lab=vssa}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l147 lab=vssa}
T {load vds, vdsat + 0.09 V to 0.15 V} 380 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l148 lab=vcasn}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l149 lab=enb}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l150 lab=vssa}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l151 lab=vssa}

T {vcmo, output stack replica, and ctop above it} -20 2300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MO1 L=1 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l152 lab=vdda}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l153 lab=vbp}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l154 lab=ctop}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l155 lab=vdda}
T {four units, half to MQ1 and half down R3} -20 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2400 0 0 {name=R3 W=1.41 L=19.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l169 lab=ctop}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l170 lab=vcmo}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l171 lab=vssa}
T {ctop above vcmo by the cascode vsd, a drop that grows with vdsat as R1 sets it} 180 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2400 0 0 {name=MO2 L=0.5 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l156 lab=vcmo}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l157 lab=vcmo}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l158 lab=oload}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l159 lab=vssa}
T {cascode type at under a third of its density, whose falling vgs offsets the rising drop on R6 over temperature} 380 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2400 0 0 {name=R6A W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l160 lab=oload}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l161 lab=vssa}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l162 lab=vssa}
T {R6A and R6B in parallel for two units} 580 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 2400 0 0 {name=R6B W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l172 lab=oload}
C {devices/lab_pin.sym} 700 2430 0 0 {name=l173 lab=vssa}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l174 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MO3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l163 lab=vcmo}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l164 lab=enb}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l165 lab=vssa}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l166 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2400 0 0 {name=C2 model=cap_mim_m3_1 W=22.3 L=22.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l167 lab=vssa}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l168 lab=vcmo}
T {2 pF decoupling, bottom plate on vcmo} 980 2450 0 0 0.2 0.2 {}
