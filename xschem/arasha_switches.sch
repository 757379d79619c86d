v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -440 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ph1}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=ph2}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ph3}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=ph4}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=bufp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=bufn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=xp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=xn}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vop}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=von}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=topp}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=topn}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vcmi}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=eq}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=out1p}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=out1n}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=out2p}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=out2n}
C {devices/iopin.sym} -400 720 0 0 {name=p19 lab=ch1}
C {devices/iopin.sym} -400 760 0 0 {name=p20 lab=ch2}
C {devices/iopin.sym} -400 800 0 0 {name=p21 lab=vddd}
C {devices/iopin.sym} -400 840 0 0 {name=p22 lab=vssd}
C {devices/iopin.sym} -400 880 0 0 {name=p23 lab=vssa}

T {sampling switches, p side: S_in and S_pre share one bootstrap} 160 -120 0 0 0.3 0.3 {}
C {arasha_bootstrap_in.sym} 320 0 0 0 {name=xboot_in_p}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l101 lab=on1}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l102 lab=on1_b}
C {devices/lab_pin.sym} 440 -40 2 0 {name=l103 lab=gin_p}
C {devices/lab_pin.sym} 440 40 2 0 {name=l104 lab=bufp}
C {devices/lab_pin.sym} 200 20 0 0 {name=l105 lab=vddd}
C {devices/lab_pin.sym} 200 40 0 0 {name=l106 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 0 0 0 {name=Min_p L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 2 0 {name=l107 lab=xp}
C {devices/lab_pin.sym} 660 0 0 0 {name=l108 lab=gin_p}
C {devices/lab_pin.sym} 700 30 2 0 {name=l109 lab=bufp}
C {devices/lab_pin.sym} 700 0 2 0 {name=l110 lab=vssa}
T {S_in, 16u: under 100 ohm at ss and 85 C} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 0 0 0 {name=Mpre_p L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 2 0 {name=l111 lab=vop}
C {devices/lab_pin.sym} 900 0 0 0 {name=l112 lab=gin_p}
C {devices/lab_pin.sym} 940 30 2 0 {name=l113 lab=bufp}
C {devices/lab_pin.sym} 940 0 2 0 {name=l114 lab=vssa}
T {S_pre, as S_in} 900 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 0 0 0 {name=Cwin_p value=10f}
C {devices/lab_pin.sym} 1160 -30 2 0 {name=l115 lab=gin_p}
C {devices/lab_pin.sym} 1160 30 2 0 {name=l116 lab=vssd}
T {gate wire} 1140 60 0 0 0.2 0.2 {}

T {sampling switches, n side} 160 280 0 0 0.3 0.3 {}
C {arasha_bootstrap_in.sym} 320 400 0 0 {name=xboot_in_n}
C {devices/lab_pin.sym} 200 360 0 0 {name=l117 lab=on1}
C {devices/lab_pin.sym} 200 380 0 0 {name=l118 lab=on1_b}
C {devices/lab_pin.sym} 440 360 2 0 {name=l119 lab=gin_n}
C {devices/lab_pin.sym} 440 440 2 0 {name=l120 lab=bufn}
C {devices/lab_pin.sym} 200 420 0 0 {name=l121 lab=vddd}
C {devices/lab_pin.sym} 200 440 0 0 {name=l122 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 400 0 0 {name=Min_n L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 370 2 0 {name=l123 lab=xn}
C {devices/lab_pin.sym} 660 400 0 0 {name=l124 lab=gin_n}
C {devices/lab_pin.sym} 700 430 2 0 {name=l125 lab=bufn}
C {devices/lab_pin.sym} 700 400 2 0 {name=l126 lab=vssa}
T {S_in, as p side} 660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 400 0 0 {name=Mpre_n L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 370 2 0 {name=l127 lab=von}
C {devices/lab_pin.sym} 900 400 0 0 {name=l128 lab=gin_n}
C {devices/lab_pin.sym} 940 430 2 0 {name=l129 lab=bufn}
C {devices/lab_pin.sym} 940 400 2 0 {name=l130 lab=vssa}
T {S_pre, as S_in} 900 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 400 0 0 {name=Cwin_n value=10f}
C {devices/lab_pin.sym} 1160 370 2 0 {name=l131 lab=gin_n}
C {devices/lab_pin.sym} 1160 430 2 0 {name=l132 lab=vssd}

T {feedback switch, p side: the plate reaches vop only through the active channel gate, so it floats before it is released} 160 680 0 0 0.3 0.3 {}
C {arasha_bootstrap.sym} 320 800 0 0 {name=xboot_fb_p}
C {devices/lab_pin.sym} 200 760 0 0 {name=l133 lab=on2}
C {devices/lab_pin.sym} 200 780 0 0 {name=l134 lab=on2_b}
C {devices/lab_pin.sym} 440 760 2 0 {name=l135 lab=gfb_p}
C {devices/lab_pin.sym} 440 840 2 0 {name=l136 lab=mid_fb_p}
C {devices/lab_pin.sym} 200 820 0 0 {name=l137 lab=vddd}
C {devices/lab_pin.sym} 200 840 0 0 {name=l138 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 800 0 0 {name=Mlink1_fb_p L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 770 2 0 {name=l139 lab=mid_fb_p}
C {devices/lab_pin.sym} 660 800 0 0 {name=l140 lab=gch1_p}
C {devices/lab_pin.sym} 700 830 2 0 {name=l141 lab=vop}
C {devices/lab_pin.sym} 700 800 2 0 {name=l142 lab=vssd}
T {4u: a 2u link let the plate pull mid_fb 0.2 V below vop at turn-on} 660 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 800 0 0 {name=Mlink2_fb_p L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 770 2 0 {name=l143 lab=mid_fb_p}
C {devices/lab_pin.sym} 900 800 0 0 {name=l144 lab=gch2_p}
C {devices/lab_pin.sym} 940 830 2 0 {name=l145 lab=vop}
C {devices/lab_pin.sym} 940 800 2 0 {name=l146 lab=vssd}
T {as mlink1, for channel 2} 900 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 800 0 0 {name=Mfb_p L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 770 2 0 {name=l147 lab=xp}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l148 lab=gfb_p}
C {devices/lab_pin.sym} 1180 830 2 0 {name=l149 lab=vop}
C {devices/lab_pin.sym} 1180 800 2 0 {name=l150 lab=vssa}
T {S_fb, 8u: under 200 ohm at ss and 85 C} 1140 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 800 0 0 {name=Cwfb_p value=5f}
C {devices/lab_pin.sym} 1400 770 2 0 {name=l151 lab=gfb_p}
C {devices/lab_pin.sym} 1400 830 2 0 {name=l152 lab=vssd}
T {wire} 1380 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 800 0 0 {name=Cwmid_fb_p value=3f}
C {devices/lab_pin.sym} 1520 770 2 0 {name=l153 lab=mid_fb_p}
C {devices/lab_pin.sym} 1520 830 2 0 {name=l154 lab=vssd}

T {feedback switch, n side} 160 1080 0 0 0.3 0.3 {}
C {arasha_bootstrap.sym} 320 1200 0 0 {name=xboot_fb_n}
C {devices/lab_pin.sym} 200 1160 0 0 {name=l155 lab=on2}
C {devices/lab_pin.sym} 200 1180 0 0 {name=l156 lab=on2_b}
C {devices/lab_pin.sym} 440 1160 2 0 {name=l157 lab=gfb_n}
C {devices/lab_pin.sym} 440 1240 2 0 {name=l158 lab=mid_fb_n}
C {devices/lab_pin.sym} 200 1220 0 0 {name=l159 lab=vddd}
C {devices/lab_pin.sym} 200 1240 0 0 {name=l160 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1200 0 0 {name=Mlink1_fb_n L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 2 0 {name=l161 lab=mid_fb_n}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l162 lab=gch1_n}
C {devices/lab_pin.sym} 700 1230 2 0 {name=l163 lab=von}
C {devices/lab_pin.sym} 700 1200 2 0 {name=l164 lab=vssd}
T {as p side} 660 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1200 0 0 {name=Mlink2_fb_n L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1170 2 0 {name=l165 lab=mid_fb_n}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l166 lab=gch2_n}
C {devices/lab_pin.sym} 940 1230 2 0 {name=l167 lab=von}
C {devices/lab_pin.sym} 940 1200 2 0 {name=l168 lab=vssd}
T {as p side} 900 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 1200 0 0 {name=Mfb_n L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1170 2 0 {name=l169 lab=xn}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l170 lab=gfb_n}
C {devices/lab_pin.sym} 1180 1230 2 0 {name=l171 lab=von}
C {devices/lab_pin.sym} 1180 1200 2 0 {name=l172 lab=vssa}
T {S_fb, as p side} 1140 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1200 0 0 {name=Cwfb_n value=5f}
C {devices/lab_pin.sym} 1400 1170 2 0 {name=l173 lab=gfb_n}
C {devices/lab_pin.sym} 1400 1230 2 0 {name=l174 lab=vssd}
C {devices/capa.sym} 1520 1200 0 0 {name=Cwmid_fb_n value=3f}
C {devices/lab_pin.sym} 1520 1170 2 0 {name=l175 lab=mid_fb_n}
C {devices/lab_pin.sym} 1520 1230 2 0 {name=l176 lab=vssd}

T {channel 1 switch, p side: the plate is loaded from bufp while S_in is on and then floats} 160 1480 0 0 0.3 0.3 {}
C {arasha_bootstrap.sym} 320 1600 0 0 {name=xboot_ch1_p}
C {devices/lab_pin.sym} 200 1560 0 0 {name=l177 lab=on3}
C {devices/lab_pin.sym} 200 1580 0 0 {name=l178 lab=on3_b}
C {devices/lab_pin.sym} 440 1560 2 0 {name=l179 lab=gch1_p}
C {devices/lab_pin.sym} 440 1640 2 0 {name=l180 lab=mid_ch1_p}
C {devices/lab_pin.sym} 200 1620 0 0 {name=l181 lab=vddd}
C {devices/lab_pin.sym} 200 1640 0 0 {name=l182 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1600 0 0 {name=Mload_ch1_p L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1570 2 0 {name=l183 lab=mid_ch1_p}
C {devices/lab_pin.sym} 660 1600 0 0 {name=l184 lab=gin_p}
C {devices/lab_pin.sym} 700 1630 2 0 {name=l185 lab=bufp}
C {devices/lab_pin.sym} 700 1600 2 0 {name=l186 lab=vssd}
T {4u: open while the other channel samples} 660 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1600 0 0 {name=Mch1_p L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1570 2 0 {name=l187 lab=out1p}
C {devices/lab_pin.sym} 900 1600 0 0 {name=l188 lab=gch1_p}
C {devices/lab_pin.sym} 940 1630 2 0 {name=l189 lab=vop}
C {devices/lab_pin.sym} 940 1600 2 0 {name=l190 lab=vssa}
T {S_ch1, 8u: under 200 ohm at ss and 85 C} 900 1660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 1600 0 0 {name=Cwch1_p value=8f}
C {devices/lab_pin.sym} 1160 1570 2 0 {name=l191 lab=gch1_p}
C {devices/lab_pin.sym} 1160 1630 2 0 {name=l192 lab=vssd}
T {wire, also to mlink} 1140 1660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1600 0 0 {name=Cwmid_ch1_p value=3f}
C {devices/lab_pin.sym} 1280 1570 2 0 {name=l193 lab=mid_ch1_p}
C {devices/lab_pin.sym} 1280 1630 2 0 {name=l194 lab=vssd}

T {channel 1 switch, n side} 160 1880 0 0 0.3 0.3 {}
C {arasha_bootstrap.sym} 320 2000 0 0 {name=xboot_ch1_n}
C {devices/lab_pin.sym} 200 1960 0 0 {name=l195 lab=on3}
C {devices/lab_pin.sym} 200 1980 0 0 {name=l196 lab=on3_b}
C {devices/lab_pin.sym} 440 1960 2 0 {name=l197 lab=gch1_n}
C {devices/lab_pin.sym} 440 2040 2 0 {name=l198 lab=mid_ch1_n}
C {devices/lab_pin.sym} 200 2020 0 0 {name=l199 lab=vddd}
C {devices/lab_pin.sym} 200 2040 0 0 {name=l200 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 2000 0 0 {name=Mload_ch1_n L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1970 2 0 {name=l201 lab=mid_ch1_n}
C {devices/lab_pin.sym} 660 2000 0 0 {name=l202 lab=gin_n}
C {devices/lab_pin.sym} 700 2030 2 0 {name=l203 lab=bufn}
C {devices/lab_pin.sym} 700 2000 2 0 {name=l204 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 2000 0 0 {name=Mch1_n L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1970 2 0 {name=l205 lab=out1n}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l206 lab=gch1_n}
C {devices/lab_pin.sym} 940 2030 2 0 {name=l207 lab=von}
C {devices/lab_pin.sym} 940 2000 2 0 {name=l208 lab=vssa}
C {devices/capa.sym} 1160 2000 0 0 {name=Cwch1_n value=8f}
C {devices/lab_pin.sym} 1160 1970 2 0 {name=l209 lab=gch1_n}
C {devices/lab_pin.sym} 1160 2030 2 0 {name=l210 lab=vssd}
C {devices/capa.sym} 1280 2000 0 0 {name=Cwmid_ch1_n value=3f}
C {devices/lab_pin.sym} 1280 1970 2 0 {name=l211 lab=mid_ch1_n}
C {devices/lab_pin.sym} 1280 2030 2 0 {name=l212 lab=vssd}

T {channel 2 switch, p side} 160 2280 0 0 0.3 0.3 {}
C {arasha_bootstrap.sym} 320 2400 0 0 {name=xboot_ch2_p}
C {devices/lab_pin.sym} 200 2360 0 0 {name=l213 lab=on4}
C {devices/lab_pin.sym} 200 2380 0 0 {name=l214 lab=on4_b}
C {devices/lab_pin.sym} 440 2360 2 0 {name=l215 lab=gch2_p}
C {devices/lab_pin.sym} 440 2440 2 0 {name=l216 lab=mid_ch2_p}
C {devices/lab_pin.sym} 200 2420 0 0 {name=l217 lab=vddd}
C {devices/lab_pin.sym} 200 2440 0 0 {name=l218 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 2400 0 0 {name=Mload_ch2_p L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 2370 2 0 {name=l219 lab=mid_ch2_p}
C {devices/lab_pin.sym} 660 2400 0 0 {name=l220 lab=gin_p}
C {devices/lab_pin.sym} 700 2430 2 0 {name=l221 lab=bufp}
C {devices/lab_pin.sym} 700 2400 2 0 {name=l222 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 2400 0 0 {name=Mch2_p L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 2370 2 0 {name=l223 lab=out2p}
C {devices/lab_pin.sym} 900 2400 0 0 {name=l224 lab=gch2_p}
C {devices/lab_pin.sym} 940 2430 2 0 {name=l225 lab=vop}
C {devices/lab_pin.sym} 940 2400 2 0 {name=l226 lab=vssa}
T {S_ch2, as S_ch1} 900 2460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 2400 0 0 {name=Cwch2_p value=8f}
C {devices/lab_pin.sym} 1160 2370 2 0 {name=l227 lab=gch2_p}
C {devices/lab_pin.sym} 1160 2430 2 0 {name=l228 lab=vssd}
C {devices/capa.sym} 1280 2400 0 0 {name=Cwmid_ch2_p value=3f}
C {devices/lab_pin.sym} 1280 2370 2 0 {name=l229 lab=mid_ch2_p}
C {devices/lab_pin.sym} 1280 2430 2 0 {name=l230 lab=vssd}

T {channel 2 switch, n side} 160 2680 0 0 0.3 0.3 {}
C {arasha_bootstrap.sym} 320 2800 0 0 {name=xboot_ch2_n}
C {devices/lab_pin.sym} 200 2760 0 0 {name=l231 lab=on4}
C {devices/lab_pin.sym} 200 2780 0 0 {name=l232 lab=on4_b}
C {devices/lab_pin.sym} 440 2760 2 0 {name=l233 lab=gch2_n}
C {devices/lab_pin.sym} 440 2840 2 0 {name=l234 lab=mid_ch2_n}
C {devices/lab_pin.sym} 200 2820 0 0 {name=l235 lab=vddd}
C {devices/lab_pin.sym} 200 2840 0 0 {name=l236 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 2800 0 0 {name=Mload_ch2_n L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 2770 2 0 {name=l237 lab=mid_ch2_n}
C {devices/lab_pin.sym} 660 2800 0 0 {name=l238 lab=gin_n}
C {devices/lab_pin.sym} 700 2830 2 0 {name=l239 lab=bufn}
C {devices/lab_pin.sym} 700 2800 2 0 {name=l240 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 2800 0 0 {name=Mch2_n L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 2770 2 0 {name=l241 lab=out2n}
C {devices/lab_pin.sym} 900 2800 0 0 {name=l242 lab=gch2_n}
C {devices/lab_pin.sym} 940 2830 2 0 {name=l243 lab=von}
C {devices/lab_pin.sym} 940 2800 2 0 {name=l244 lab=vssa}
C {devices/capa.sym} 1160 2800 0 0 {name=Cwch2_n value=8f}
C {devices/lab_pin.sym} 1160 2770 2 0 {name=l245 lab=gch2_n}
C {devices/lab_pin.sym} 1160 2830 2 0 {name=l246 lab=vssd}
C {devices/capa.sym} 1280 2800 0 0 {name=Cwmid_ch2_n value=3f}
C {devices/lab_pin.sym} 1280 2770 2 0 {name=l247 lab=mid_ch2_n}
C {devices/lab_pin.sym} 1280 2830 2 0 {name=l248 lab=vssd}

T {top-plate switches and wire loads of the nets that leave the rows} 160 3400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3520 0 0 {name=Mtop_p L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3490 2 0 {name=l901 lab=topp}
C {devices/lab_pin.sym} 180 3520 0 0 {name=l902 lab=eq}
C {devices/lab_pin.sym} 220 3550 2 0 {name=l903 lab=vcmi}
C {devices/lab_pin.sym} 220 3520 2 0 {name=l904 lab=vssa}
T {S_top, 16u: about 100 ohm at vcmi, ss and -40 C} 180 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 3520 0 0 {name=Mtop_n L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 3490 2 0 {name=l905 lab=topn}
C {devices/lab_pin.sym} 420 3520 0 0 {name=l906 lab=eq}
C {devices/lab_pin.sym} 460 3550 2 0 {name=l907 lab=vcmi}
C {devices/lab_pin.sym} 460 3520 2 0 {name=l908 lab=vssa}
T {as p side} 420 3580 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 3520 0 0 {name=Cw901 value=10f}
C {devices/lab_pin.sym} 700 3490 2 0 {name=l909 lab=bufp}
C {devices/lab_pin.sym} 700 3550 2 0 {name=l910 lab=vssa}
C {devices/capa.sym} 820 3520 0 0 {name=Cw902 value=10f}
C {devices/lab_pin.sym} 820 3490 2 0 {name=l911 lab=bufn}
C {devices/lab_pin.sym} 820 3550 2 0 {name=l912 lab=vssa}
C {devices/capa.sym} 940 3520 0 0 {name=Cw903 value=5f}
C {devices/lab_pin.sym} 940 3490 2 0 {name=l913 lab=xp}
C {devices/lab_pin.sym} 940 3550 2 0 {name=l914 lab=vssa}
C {devices/capa.sym} 1060 3520 0 0 {name=Cw904 value=5f}
C {devices/lab_pin.sym} 1060 3490 2 0 {name=l915 lab=xn}
C {devices/lab_pin.sym} 1060 3550 2 0 {name=l916 lab=vssa}
C {devices/capa.sym} 1180 3520 0 0 {name=Cw905 value=10f}
C {devices/lab_pin.sym} 1180 3490 2 0 {name=l917 lab=vop}
C {devices/lab_pin.sym} 1180 3550 2 0 {name=l918 lab=vssa}
C {devices/capa.sym} 1300 3520 0 0 {name=Cw906 value=10f}
C {devices/lab_pin.sym} 1300 3490 2 0 {name=l919 lab=von}
C {devices/lab_pin.sym} 1300 3550 2 0 {name=l920 lab=vssa}
C {devices/capa.sym} 1420 3520 0 0 {name=Cw907 value=3f}
C {devices/lab_pin.sym} 1420 3490 2 0 {name=l921 lab=topp}
C {devices/lab_pin.sym} 1420 3550 2 0 {name=l922 lab=vssa}
C {devices/capa.sym} 1540 3520 0 0 {name=Cw908 value=3f}
C {devices/lab_pin.sym} 1540 3490 2 0 {name=l923 lab=topn}
C {devices/lab_pin.sym} 1540 3550 2 0 {name=l924 lab=vssa}
C {devices/capa.sym} 1660 3520 0 0 {name=Cw909 value=5f}
C {devices/lab_pin.sym} 1660 3490 2 0 {name=l925 lab=vcmi}
C {devices/lab_pin.sym} 1660 3550 2 0 {name=l926 lab=vssa}
C {devices/capa.sym} 1780 3520 0 0 {name=Cw910 value=5f}
C {devices/lab_pin.sym} 1780 3490 2 0 {name=l927 lab=out1p}
C {devices/lab_pin.sym} 1780 3550 2 0 {name=l928 lab=vssa}
C {devices/capa.sym} 1900 3520 0 0 {name=Cw911 value=5f}
C {devices/lab_pin.sym} 1900 3490 2 0 {name=l929 lab=out1n}
C {devices/lab_pin.sym} 1900 3550 2 0 {name=l930 lab=vssa}
C {devices/capa.sym} 2020 3520 0 0 {name=Cw912 value=5f}
C {devices/lab_pin.sym} 2020 3490 2 0 {name=l931 lab=out2p}
C {devices/lab_pin.sym} 2020 3550 2 0 {name=l932 lab=vssa}
C {devices/capa.sym} 2140 3520 0 0 {name=Cw913 value=5f}
C {devices/lab_pin.sym} 2140 3490 2 0 {name=l933 lab=out2n}
C {devices/lab_pin.sym} 2140 3550 2 0 {name=l934 lab=vssa}
T {signal wires, about 1 fF per 10 um} 680 3580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2320 3520 0 0 {name=Cw914 value=10f}
C {devices/lab_pin.sym} 2320 3490 2 0 {name=l935 lab=eq}
C {devices/lab_pin.sym} 2320 3550 2 0 {name=l936 lab=vssd}
C {devices/capa.sym} 2440 3520 0 0 {name=Cw915 value=5f}
C {devices/lab_pin.sym} 2440 3490 2 0 {name=l937 lab=ph1}
C {devices/lab_pin.sym} 2440 3550 2 0 {name=l938 lab=vssd}
C {devices/capa.sym} 2560 3520 0 0 {name=Cw916 value=5f}
C {devices/lab_pin.sym} 2560 3490 2 0 {name=l939 lab=ph2}
C {devices/lab_pin.sym} 2560 3550 2 0 {name=l940 lab=vssd}
C {devices/capa.sym} 2680 3520 0 0 {name=Cw917 value=5f}
C {devices/lab_pin.sym} 2680 3490 2 0 {name=l941 lab=ph3}
C {devices/lab_pin.sym} 2680 3550 2 0 {name=l942 lab=vssd}
C {devices/capa.sym} 2800 3520 0 0 {name=Cw918 value=5f}
C {devices/lab_pin.sym} 2800 3490 2 0 {name=l943 lab=ph4}
C {devices/lab_pin.sym} 2800 3550 2 0 {name=l944 lab=vssd}
C {devices/capa.sym} 2920 3520 0 0 {name=Cw919 value=5f}
C {devices/lab_pin.sym} 2920 3490 2 0 {name=l945 lab=ch1}
C {devices/lab_pin.sym} 2920 3550 2 0 {name=l946 lab=vssd}
C {devices/capa.sym} 3040 3520 0 0 {name=Cw920 value=5f}
C {devices/lab_pin.sym} 3040 3490 2 0 {name=l947 lab=ch2}
C {devices/lab_pin.sym} 3040 3550 2 0 {name=l948 lab=vssd}
C {devices/capa.sym} 3160 3520 0 0 {name=Cw921 value=8f}
C {devices/lab_pin.sym} 3160 3490 2 0 {name=l949 lab=on1}
C {devices/lab_pin.sym} 3160 3550 2 0 {name=l950 lab=vssd}
C {devices/capa.sym} 3280 3520 0 0 {name=Cw922 value=8f}
C {devices/lab_pin.sym} 3280 3490 2 0 {name=l951 lab=on1_b}
C {devices/lab_pin.sym} 3280 3550 2 0 {name=l952 lab=vssd}
C {devices/capa.sym} 3400 3520 0 0 {name=Cw923 value=8f}
C {devices/lab_pin.sym} 3400 3490 2 0 {name=l953 lab=on2}
C {devices/lab_pin.sym} 3400 3550 2 0 {name=l954 lab=vssd}
C {devices/capa.sym} 3520 3520 0 0 {name=Cw924 value=8f}
C {devices/lab_pin.sym} 3520 3490 2 0 {name=l955 lab=on2_b}
C {devices/lab_pin.sym} 3520 3550 2 0 {name=l956 lab=vssd}
C {devices/capa.sym} 3640 3520 0 0 {name=Cw925 value=8f}
C {devices/lab_pin.sym} 3640 3490 2 0 {name=l957 lab=on3}
C {devices/lab_pin.sym} 3640 3550 2 0 {name=l958 lab=vssd}
C {devices/capa.sym} 3760 3520 0 0 {name=Cw926 value=8f}
C {devices/lab_pin.sym} 3760 3490 2 0 {name=l959 lab=on3_b}
C {devices/lab_pin.sym} 3760 3550 2 0 {name=l960 lab=vssd}
C {devices/capa.sym} 3880 3520 0 0 {name=Cw927 value=8f}
C {devices/lab_pin.sym} 3880 3490 2 0 {name=l961 lab=on4}
C {devices/lab_pin.sym} 3880 3550 2 0 {name=l962 lab=vssd}
C {devices/capa.sym} 4000 3520 0 0 {name=Cw928 value=8f}
C {devices/lab_pin.sym} 4000 3490 2 0 {name=l963 lab=on4_b}
C {devices/lab_pin.sym} 4000 3550 2 0 {name=l964 lab=vssd}
T {driver lines to both sides} 2300 3580 0 0 0.2 0.2 {}

T {sample drivers: eq falls first, S_in and S_pre follow through the delay} 160 3800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3920 0 0 {name=Mp1a L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3890 2 0 {name=l1001 lab=vddd}
C {devices/lab_pin.sym} 180 3920 0 0 {name=l1002 lab=ph1}
C {devices/lab_pin.sym} 220 3950 2 0 {name=l1003 lab=ph1_b}
C {devices/lab_pin.sym} 220 3920 2 0 {name=l1004 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 200 4040 0 0 {name=Mn1a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4010 2 0 {name=l1005 lab=ph1_b}
C {devices/lab_pin.sym} 180 4040 0 0 {name=l1006 lab=ph1}
C {devices/lab_pin.sym} 220 4070 2 0 {name=l1007 lab=vssd}
C {devices/lab_pin.sym} 220 4040 2 0 {name=l1008 lab=vssd}
T {0.84/1.68: the only load on the flop} 180 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 3920 0 0 {name=Mp1e L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 3890 2 0 {name=l1009 lab=vddd}
C {devices/lab_pin.sym} 420 3920 0 0 {name=l1010 lab=ph1_b}
C {devices/lab_pin.sym} 460 3950 2 0 {name=l1011 lab=eq}
C {devices/lab_pin.sym} 460 3920 2 0 {name=l1012 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 440 4040 0 0 {name=Mn1e L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 4010 2 0 {name=l1013 lab=eq}
C {devices/lab_pin.sym} 420 4040 0 0 {name=l1014 lab=ph1_b}
C {devices/lab_pin.sym} 460 4070 2 0 {name=l1015 lab=vssd}
C {devices/lab_pin.sym} 460 4040 2 0 {name=l1016 lab=vssd}
T {4/8: two S_top gates and M10, about 80 fF} 420 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 3920 0 0 {name=Mp1d1 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 3890 2 0 {name=l1017 lab=vddd}
C {devices/lab_pin.sym} 660 3920 0 0 {name=l1018 lab=ph1_b}
C {devices/lab_pin.sym} 700 3950 2 0 {name=l1019 lab=ph1_d1}
C {devices/lab_pin.sym} 700 3920 2 0 {name=l1020 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 680 4040 0 0 {name=Mn1d1 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 4010 2 0 {name=l1021 lab=ph1_d1}
C {devices/lab_pin.sym} 660 4040 0 0 {name=l1022 lab=ph1_b}
C {devices/lab_pin.sym} 700 4070 2 0 {name=l1023 lab=vssd}
C {devices/lab_pin.sym} 700 4040 2 0 {name=l1024 lab=vssd}
T {l=0.35: S_in lets go about 170 ps after eq at ff and -40 C} 660 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 3920 0 0 {name=Mp1d2 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 3890 2 0 {name=l1025 lab=vddd}
C {devices/lab_pin.sym} 900 3920 0 0 {name=l1026 lab=ph1_d1}
C {devices/lab_pin.sym} 940 3950 2 0 {name=l1027 lab=ph1_d2}
C {devices/lab_pin.sym} 940 3920 2 0 {name=l1028 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 920 4040 0 0 {name=Mn1d2 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 4010 2 0 {name=l1029 lab=ph1_d2}
C {devices/lab_pin.sym} 900 4040 0 0 {name=l1030 lab=ph1_d1}
C {devices/lab_pin.sym} 940 4070 2 0 {name=l1031 lab=vssd}
C {devices/lab_pin.sym} 940 4040 2 0 {name=l1032 lab=vssd}
T {l=0.35: as above} 900 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3920 0 0 {name=Mp1g L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3890 2 0 {name=l1033 lab=vddd}
C {devices/lab_pin.sym} 1140 3920 0 0 {name=l1034 lab=ph1_d2}
C {devices/lab_pin.sym} 1180 3950 2 0 {name=l1035 lab=go1}
C {devices/lab_pin.sym} 1180 3920 2 0 {name=l1036 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 4040 0 0 {name=Mn1g L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4010 2 0 {name=l1037 lab=go1}
C {devices/lab_pin.sym} 1140 4040 0 0 {name=l1038 lab=ph1_d2}
C {devices/lab_pin.sym} 1180 4070 2 0 {name=l1039 lab=vssd}
C {devices/lab_pin.sym} 1180 4040 2 0 {name=l1040 lab=vssd}
T {1/2: drives the two stages below} 1140 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3920 0 0 {name=Mp1b L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3890 2 0 {name=l1041 lab=vddd}
C {devices/lab_pin.sym} 1380 3920 0 0 {name=l1042 lab=go1}
C {devices/lab_pin.sym} 1420 3950 2 0 {name=l1043 lab=on1_b}
C {devices/lab_pin.sym} 1420 3920 2 0 {name=l1044 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4040 0 0 {name=Mn1b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 4010 2 0 {name=l1045 lab=on1_b}
C {devices/lab_pin.sym} 1380 4040 0 0 {name=l1046 lab=go1}
C {devices/lab_pin.sym} 1420 4070 2 0 {name=l1047 lab=vssd}
C {devices/lab_pin.sym} 1420 4040 2 0 {name=l1048 lab=vssd}
T {2/4: bottom plates are pulled down first} 1380 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 3920 0 0 {name=Mp1q L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 3890 2 0 {name=l1049 lab=vddd}
C {devices/lab_pin.sym} 1620 3920 0 0 {name=l1050 lab=go1}
C {devices/lab_pin.sym} 1660 3950 2 0 {name=l1051 lab=go1_d}
C {devices/lab_pin.sym} 1660 3920 2 0 {name=l1052 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 4040 0 0 {name=Mn1q L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 4010 2 0 {name=l1053 lab=go1_d}
C {devices/lab_pin.sym} 1620 4040 0 0 {name=l1054 lab=go1}
C {devices/lab_pin.sym} 1660 4070 2 0 {name=l1055 lab=vssd}
C {devices/lab_pin.sym} 1660 4040 2 0 {name=l1056 lab=vssd}
T {l=0.3: gates discharge after the plates fall} 1620 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 3920 0 0 {name=Mp1on L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 3890 2 0 {name=l1057 lab=vddd}
C {devices/lab_pin.sym} 1860 3920 0 0 {name=l1058 lab=go1_d}
C {devices/lab_pin.sym} 1900 3950 2 0 {name=l1059 lab=on1}
C {devices/lab_pin.sym} 1900 3920 2 0 {name=l1060 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 4040 0 0 {name=Mn1on L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 4010 2 0 {name=l1061 lab=on1}
C {devices/lab_pin.sym} 1860 4040 0 0 {name=l1062 lab=go1_d}
C {devices/lab_pin.sym} 1900 4070 2 0 {name=l1063 lab=vssd}
C {devices/lab_pin.sym} 1900 4040 2 0 {name=l1064 lab=vssd}
T {4/8: sinks both gate discharges} 1860 4100 0 0 0.2 0.2 {}

T {hold drivers: long-channel delay so S_fb opens after the channel switch} 160 4200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4320 0 0 {name=Mp2a L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4290 2 0 {name=l1101 lab=vddd}
C {devices/lab_pin.sym} 180 4320 0 0 {name=l1102 lab=ph2}
C {devices/lab_pin.sym} 220 4350 2 0 {name=l1103 lab=ph2_b}
C {devices/lab_pin.sym} 220 4320 2 0 {name=l1104 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 200 4440 0 0 {name=Mn2a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4410 2 0 {name=l1105 lab=ph2_b}
C {devices/lab_pin.sym} 180 4440 0 0 {name=l1106 lab=ph2}
C {devices/lab_pin.sym} 220 4470 2 0 {name=l1107 lab=vssd}
C {devices/lab_pin.sym} 220 4440 2 0 {name=l1108 lab=vssd}
T {0.84/1.68: the only load on the flop} 180 4500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 4320 0 0 {name=Mp2d1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 4290 2 0 {name=l1109 lab=vddd}
C {devices/lab_pin.sym} 420 4320 0 0 {name=l1110 lab=ph2_b}
C {devices/lab_pin.sym} 460 4350 2 0 {name=l1111 lab=ph2_d1}
C {devices/lab_pin.sym} 460 4320 2 0 {name=l1112 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 440 4440 0 0 {name=Mn2d1 L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 4410 2 0 {name=l1113 lab=ph2_d1}
C {devices/lab_pin.sym} 420 4440 0 0 {name=l1114 lab=ph2_b}
C {devices/lab_pin.sym} 460 4470 2 0 {name=l1115 lab=vssd}
C {devices/lab_pin.sym} 460 4440 2 0 {name=l1116 lab=vssd}
T {slow fall only, l=1.2: delays the opening of S_fb and not its closing} 420 4500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 4320 0 0 {name=Mp2d2 L=1.2 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 4290 2 0 {name=l1117 lab=vddd}
C {devices/lab_pin.sym} 660 4320 0 0 {name=l1118 lab=ph2_d1}
C {devices/lab_pin.sym} 700 4350 2 0 {name=l1119 lab=ph2_d2}
C {devices/lab_pin.sym} 700 4320 2 0 {name=l1120 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 680 4440 0 0 {name=Mn2d2 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 4410 2 0 {name=l1121 lab=ph2_d2}
C {devices/lab_pin.sym} 660 4440 0 0 {name=l1122 lab=ph2_d1}
C {devices/lab_pin.sym} 700 4470 2 0 {name=l1123 lab=vssd}
C {devices/lab_pin.sym} 700 4440 2 0 {name=l1124 lab=vssd}
T {slow rise only, l=1.2: as above} 660 4500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 4320 0 0 {name=Mp2g L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 4290 2 0 {name=l1125 lab=vddd}
C {devices/lab_pin.sym} 900 4320 0 0 {name=l1126 lab=ph2_d2}
C {devices/lab_pin.sym} 940 4350 2 0 {name=l1127 lab=go2}
C {devices/lab_pin.sym} 940 4320 2 0 {name=l1128 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 920 4440 0 0 {name=Mn2g L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 4410 2 0 {name=l1129 lab=go2}
C {devices/lab_pin.sym} 900 4440 0 0 {name=l1130 lab=ph2_d2}
C {devices/lab_pin.sym} 940 4470 2 0 {name=l1131 lab=vssd}
C {devices/lab_pin.sym} 940 4440 2 0 {name=l1132 lab=vssd}
T {1/2: sharpens the slow edge} 900 4500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 4320 0 0 {name=Mp2b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4290 2 0 {name=l1133 lab=vddd}
C {devices/lab_pin.sym} 1140 4320 0 0 {name=l1134 lab=go2}
C {devices/lab_pin.sym} 1180 4350 2 0 {name=l1135 lab=on2_b}
C {devices/lab_pin.sym} 1180 4320 2 0 {name=l1136 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 4440 0 0 {name=Mn2b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4410 2 0 {name=l1137 lab=on2_b}
C {devices/lab_pin.sym} 1140 4440 0 0 {name=l1138 lab=go2}
C {devices/lab_pin.sym} 1180 4470 2 0 {name=l1139 lab=vssd}
C {devices/lab_pin.sym} 1180 4440 2 0 {name=l1140 lab=vssd}
T {1/2: two reset gates} 1140 4500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4320 0 0 {name=Mp2q L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 4290 2 0 {name=l1141 lab=vddd}
C {devices/lab_pin.sym} 1380 4320 0 0 {name=l1142 lab=go2}
C {devices/lab_pin.sym} 1420 4350 2 0 {name=l1143 lab=go2_d}
C {devices/lab_pin.sym} 1420 4320 2 0 {name=l1144 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4440 0 0 {name=Mn2q L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 4410 2 0 {name=l1145 lab=go2_d}
C {devices/lab_pin.sym} 1380 4440 0 0 {name=l1146 lab=go2}
C {devices/lab_pin.sym} 1420 4470 2 0 {name=l1147 lab=vssd}
C {devices/lab_pin.sym} 1420 4440 2 0 {name=l1148 lab=vssd}
T {l=0.5: gates discharge after the plates fall} 1380 4500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 4320 0 0 {name=Mp2on L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 4290 2 0 {name=l1149 lab=vddd}
C {devices/lab_pin.sym} 1620 4320 0 0 {name=l1150 lab=go2_d}
C {devices/lab_pin.sym} 1660 4350 2 0 {name=l1151 lab=on2}
C {devices/lab_pin.sym} 1660 4320 2 0 {name=l1152 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 4440 0 0 {name=Mn2on L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 4410 2 0 {name=l1153 lab=on2}
C {devices/lab_pin.sym} 1620 4440 0 0 {name=l1154 lab=go2_d}
C {devices/lab_pin.sym} 1660 4470 2 0 {name=l1155 lab=vssd}
C {devices/lab_pin.sym} 1660 4440 2 0 {name=l1156 lab=vssd}
T {2/4: half-size switches} 1620 4500 0 0 0.2 0.2 {}

T {channel 1 drivers: ch1 falls before the channel switch opens} 160 4600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4720 0 0 {name=Mp3a L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4690 2 0 {name=l1201 lab=vddd}
C {devices/lab_pin.sym} 180 4720 0 0 {name=l1202 lab=ph3}
C {devices/lab_pin.sym} 220 4750 2 0 {name=l1203 lab=ph3_b}
C {devices/lab_pin.sym} 220 4720 2 0 {name=l1204 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 200 4840 0 0 {name=Mn3a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4810 2 0 {name=l1205 lab=ph3_b}
C {devices/lab_pin.sym} 180 4840 0 0 {name=l1206 lab=ph3}
C {devices/lab_pin.sym} 220 4870 2 0 {name=l1207 lab=vssd}
C {devices/lab_pin.sym} 220 4840 2 0 {name=l1208 lab=vssd}
T {0.84/1.68: the only load on the flop} 180 4900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 4720 0 0 {name=Mp3g L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 4690 2 0 {name=l1209 lab=vddd}
C {devices/lab_pin.sym} 420 4720 0 0 {name=l1210 lab=ph3_b}
C {devices/lab_pin.sym} 460 4750 2 0 {name=l1211 lab=go3}
C {devices/lab_pin.sym} 460 4720 2 0 {name=l1212 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 440 4840 0 0 {name=Mn3g L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 4810 2 0 {name=l1213 lab=go3}
C {devices/lab_pin.sym} 420 4840 0 0 {name=l1214 lab=ph3_b}
C {devices/lab_pin.sym} 460 4870 2 0 {name=l1215 lab=vssd}
C {devices/lab_pin.sym} 460 4840 2 0 {name=l1216 lab=vssd}
T {1/2: drives the two stages below} 420 4900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 4720 0 0 {name=Mp3b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 4690 2 0 {name=l1217 lab=vddd}
C {devices/lab_pin.sym} 660 4720 0 0 {name=l1218 lab=go3}
C {devices/lab_pin.sym} 700 4750 2 0 {name=l1219 lab=on3_b}
C {devices/lab_pin.sym} 700 4720 2 0 {name=l1220 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 680 4840 0 0 {name=Mn3b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 4810 2 0 {name=l1221 lab=on3_b}
C {devices/lab_pin.sym} 660 4840 0 0 {name=l1222 lab=go3}
C {devices/lab_pin.sym} 700 4870 2 0 {name=l1223 lab=vssd}
C {devices/lab_pin.sym} 700 4840 2 0 {name=l1224 lab=vssd}
T {1/2: the plates fall and open the switch} 660 4900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 4720 0 0 {name=Mp3q L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 4690 2 0 {name=l1225 lab=vddd}
C {devices/lab_pin.sym} 900 4720 0 0 {name=l1226 lab=go3}
C {devices/lab_pin.sym} 940 4750 2 0 {name=l1227 lab=go3_d}
C {devices/lab_pin.sym} 940 4720 2 0 {name=l1228 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 920 4840 0 0 {name=Mn3q L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 4810 2 0 {name=l1229 lab=go3_d}
C {devices/lab_pin.sym} 900 4840 0 0 {name=l1230 lab=go3}
C {devices/lab_pin.sym} 940 4870 2 0 {name=l1231 lab=vssd}
C {devices/lab_pin.sym} 940 4840 2 0 {name=l1232 lab=vssd}
T {l=0.5: gates discharge after the plates fall} 900 4900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 4720 0 0 {name=Mp3on L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4690 2 0 {name=l1233 lab=vddd}
C {devices/lab_pin.sym} 1140 4720 0 0 {name=l1234 lab=go3_d}
C {devices/lab_pin.sym} 1180 4750 2 0 {name=l1235 lab=on3}
C {devices/lab_pin.sym} 1180 4720 2 0 {name=l1236 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 4840 0 0 {name=Mn3on L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4810 2 0 {name=l1237 lab=on3}
C {devices/lab_pin.sym} 1140 4840 0 0 {name=l1238 lab=go3_d}
C {devices/lab_pin.sym} 1180 4870 2 0 {name=l1239 lab=vssd}
C {devices/lab_pin.sym} 1180 4840 2 0 {name=l1240 lab=vssd}
T {2/4: half-size switches} 1140 4900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4720 0 0 {name=Mp3ch L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 4690 2 0 {name=l1241 lab=vddd}
C {devices/lab_pin.sym} 1380 4720 0 0 {name=l1242 lab=ph3_b}
C {devices/lab_pin.sym} 1420 4750 2 0 {name=l1243 lab=ch1}
C {devices/lab_pin.sym} 1420 4720 2 0 {name=l1244 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4840 0 0 {name=Mn3ch L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 4810 2 0 {name=l1245 lab=ch1}
C {devices/lab_pin.sym} 1380 4840 0 0 {name=l1246 lab=ph3_b}
C {devices/lab_pin.sym} 1420 4870 2 0 {name=l1247 lab=vssd}
C {devices/lab_pin.sym} 1420 4840 2 0 {name=l1248 lab=vssd}
T {1/2: 50 fF sub-ADC clock load} 1380 4900 0 0 0.2 0.2 {}

T {channel 2 drivers} 160 5000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 5120 0 0 {name=Mp4a L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5090 2 0 {name=l1301 lab=vddd}
C {devices/lab_pin.sym} 180 5120 0 0 {name=l1302 lab=ph4}
C {devices/lab_pin.sym} 220 5150 2 0 {name=l1303 lab=ph4_b}
C {devices/lab_pin.sym} 220 5120 2 0 {name=l1304 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 200 5240 0 0 {name=Mn4a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5210 2 0 {name=l1305 lab=ph4_b}
C {devices/lab_pin.sym} 180 5240 0 0 {name=l1306 lab=ph4}
C {devices/lab_pin.sym} 220 5270 2 0 {name=l1307 lab=vssd}
C {devices/lab_pin.sym} 220 5240 2 0 {name=l1308 lab=vssd}
T {as channel 1} 180 5300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 5120 0 0 {name=Mp4g L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 5090 2 0 {name=l1309 lab=vddd}
C {devices/lab_pin.sym} 420 5120 0 0 {name=l1310 lab=ph4_b}
C {devices/lab_pin.sym} 460 5150 2 0 {name=l1311 lab=go4}
C {devices/lab_pin.sym} 460 5120 2 0 {name=l1312 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 440 5240 0 0 {name=Mn4g L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 5210 2 0 {name=l1313 lab=go4}
C {devices/lab_pin.sym} 420 5240 0 0 {name=l1314 lab=ph4_b}
C {devices/lab_pin.sym} 460 5270 2 0 {name=l1315 lab=vssd}
C {devices/lab_pin.sym} 460 5240 2 0 {name=l1316 lab=vssd}
T {as channel 1} 420 5300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 5120 0 0 {name=Mp4b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 5090 2 0 {name=l1317 lab=vddd}
C {devices/lab_pin.sym} 660 5120 0 0 {name=l1318 lab=go4}
C {devices/lab_pin.sym} 700 5150 2 0 {name=l1319 lab=on4_b}
C {devices/lab_pin.sym} 700 5120 2 0 {name=l1320 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 680 5240 0 0 {name=Mn4b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 5210 2 0 {name=l1321 lab=on4_b}
C {devices/lab_pin.sym} 660 5240 0 0 {name=l1322 lab=go4}
C {devices/lab_pin.sym} 700 5270 2 0 {name=l1323 lab=vssd}
C {devices/lab_pin.sym} 700 5240 2 0 {name=l1324 lab=vssd}
T {as channel 1} 660 5300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 5120 0 0 {name=Mp4q L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 5090 2 0 {name=l1325 lab=vddd}
C {devices/lab_pin.sym} 900 5120 0 0 {name=l1326 lab=go4}
C {devices/lab_pin.sym} 940 5150 2 0 {name=l1327 lab=go4_d}
C {devices/lab_pin.sym} 940 5120 2 0 {name=l1328 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 920 5240 0 0 {name=Mn4q L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 5210 2 0 {name=l1329 lab=go4_d}
C {devices/lab_pin.sym} 900 5240 0 0 {name=l1330 lab=go4}
C {devices/lab_pin.sym} 940 5270 2 0 {name=l1331 lab=vssd}
C {devices/lab_pin.sym} 940 5240 2 0 {name=l1332 lab=vssd}
T {as channel 1} 900 5300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 5120 0 0 {name=Mp4on L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 5090 2 0 {name=l1333 lab=vddd}
C {devices/lab_pin.sym} 1140 5120 0 0 {name=l1334 lab=go4_d}
C {devices/lab_pin.sym} 1180 5150 2 0 {name=l1335 lab=on4}
C {devices/lab_pin.sym} 1180 5120 2 0 {name=l1336 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 5240 0 0 {name=Mn4on L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 5210 2 0 {name=l1337 lab=on4}
C {devices/lab_pin.sym} 1140 5240 0 0 {name=l1338 lab=go4_d}
C {devices/lab_pin.sym} 1180 5270 2 0 {name=l1339 lab=vssd}
C {devices/lab_pin.sym} 1180 5240 2 0 {name=l1340 lab=vssd}
T {as channel 1} 1140 5300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 5120 0 0 {name=Mp4ch L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 5090 2 0 {name=l1341 lab=vddd}
C {devices/lab_pin.sym} 1380 5120 0 0 {name=l1342 lab=ph4_b}
C {devices/lab_pin.sym} 1420 5150 2 0 {name=l1343 lab=ch2}
C {devices/lab_pin.sym} 1420 5120 2 0 {name=l1344 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5240 0 0 {name=Mn4ch L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 5210 2 0 {name=l1345 lab=ch2}
C {devices/lab_pin.sym} 1380 5240 0 0 {name=l1346 lab=ph4_b}
C {devices/lab_pin.sym} 1420 5270 2 0 {name=l1347 lab=vssd}
C {devices/lab_pin.sym} 1420 5240 2 0 {name=l1348 lab=vssd}
T {as channel 1} 1380 5300 0 0 0.2 0.2 {}
