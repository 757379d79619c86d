switches measures: resistors that follow the level in place of the switches, and known channel charge
.option num_threads=1
* resistance of each switch in ohm at level 1.0 V and its change per volt of level
.param in_p=100 in_n=90 in_slope=40 pre_p=80 pre_n=85 pre_slope=20
.param fb_p=150 fb_n=160 fb_slope=-30 ch_p=200 ch_n=190 ch_slope=50
* channel charge in fC at level 1.0 V and its change per volt of level
.param charge_p=2 charge_n=-3 charge_slope_p=-1 charge_slope_n=2
.param gate=2.9 gate_low=2.9 top=1.8

vddd vddd 0 1.8
vssd vssd 0 0
vssa vssa 0 0

vlp levelp 0 pwl(0 0.55 26n 0.55 26.1n 0.775 51n 0.775 51.1n 1.0 76n 1.0 76.1n 1.225 101n 1.225 101.1n 1.45)
vln leveln 0 pwl(0 1.45 26n 1.45 26.1n 1.225 51n 1.225 51.1n 1.0 76n 1.0 76.1n 0.775 101n 0.775 101.1n 0.55)
vfp forcep levelp 0.2
vfn forcen leveln 0.2

.subckt resistor a b level params: r=100 slope=0
b1 a b i = v(a, b)/({r} + {slope}*(v(level) - 1))
.ends
.subckt boot vss params: top=1.8
vtop top vss {top}
.ends
* gates start low and lift to a fixed level at 1 ns
.subckt sampling vss params: gate=2.9 top=1.8
vgin_p gin_p vss pwl(0 0 1n {gate})
vgin_n gin_n vss pwl(0 0 1n {gate})
xboot_in_p vss boot top={top}
xboot_in_n vss boot
.ends
.subckt holding vss params: gate=2.9 gate_low=2.9
vgfb_p gfb_p vss pwl(0 0 1n {gate})
vgfb_n gfb_n vss pwl(0 0 1n {gate})
vgch1_p gch1_p vss pwl(0 0 1n {gate})
vgch2_n gch2_n vss pwl(0 0 1n {gate_low})
xboot_fb_p vss boot
xboot_ch1_p vss boot
xboot_ch2_p vss boot
xboot_ch1_n vss boot
xboot_ch2_n vss boot
.ends

* sampling copy
rsxp forcep sxp 2k
rsxn forcen sxn 2k
rsvp forcep svop 2k
rsvn forcen svon 2k
xrinp sxp levelp levelp resistor r={in_p} slope={in_slope}
xrinn sxn leveln leveln resistor r={in_n} slope={in_slope}
xrprep svop levelp levelp resistor r={pre_p} slope={pre_slope}
xrpren svon leveln leveln resistor r={pre_n} slope={pre_slope}
xsample vssd sampling gate={gate} top={top}

* hold copy
rhxp forcep hxp 2k
rhxn forcen hxn 2k
rh1p forcep hout1p 2k
rh2n forcen hout2n 2k
xrfbp hxp levelp levelp resistor r={fb_p} slope={fb_slope}
xrfbn hxn leveln leveln resistor r={fb_n} slope={fb_slope}
xrch1p hout1p levelp levelp resistor r={ch_p} slope={ch_slope}
xrch2n hout2n leveln leveln resistor r={ch_n} slope={ch_slope}
xhold vssd holding gate={gate} gate_low={gate_low}

* channel charge, a pulse of 0.5 ns area between the channel switch opening and the level change
vh2p hout2p 0 1.0
vh1n hout1n 0 1.0
vq2p hout2p hload2p 0
vq1n hout1n hload1n 0
vpulse pulse 0 pulse(0 1 24.1n 0.2n 0.2n 0.3n 25n)
bq2p hload2p 0 i = ({charge_p} + {charge_slope_p}*(v(levelp) - 1))*2e-6*v(pulse)
bq1n hload1n 0 i = ({charge_n} + {charge_slope_n}*(v(leveln) - 1))*2e-6*v(pulse)

.control
MEASURES
.endc
.end
