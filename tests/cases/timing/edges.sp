timing measures: switch gates, bootstrap nodes and clocks with known edges and spikes
.option num_threads=1
* crossing times of the edges that the figures read
.param t_eq=36.4n t_in_p=36.65n t_in_n=36.7n t_release_in=36.8n
.param t_fb_1=24.0n t_ch1_p=23.7n t_ch1_n=23.72n t_clock_1=23.55n
.param t_fb_2=49.0n t_ch2_p=48.8n t_ch2_n=48.75n t_clock_2=48.55n
.param t_plate_p1=24.1n t_plate_n1=24.2n t_plate_p2=49.3n t_plate_n2=49.1n
* gate levels on the 1.45 V (p) and 0.55 V (n) sides, and the start state
.param high_p=2.6 high_n=1.6 ch2_n_high=1.6 top=1.8 gate_start=0
* peaks of two early controls, lows of two bottom-plate links and peaks of two far terminals
.param early1=1.8 early4=1.8 low_fb_p=0.9 low_ch2_n=0.9 far_xp=1.0 far_out2n=1.0
* supply current inside the power window, on top of 1 mA
.param inside=0

vddd vddd 0 1.8
rddd vddd 0 1.8k
iearly vddd 0 pulse(0 5m 0.5n 10p 10p 1n 100n)
iinside vddd 0 pulse(0 {inside} 10n 10p 10p 10n 100n)

vbufp bufp 0 1.45
vbufn bufn 0 0.55
vvop vop 0 1.0
vvon von 0 1.0
vxp xp 0 pwl(0 1.0 9.9n 1.0 10n {far_xp} 10.2n {far_xp} 10.3n 1.0)
vxn xn 0 1.0
vout1p out1p 0 1.0
vout1n out1n 0 1.0
vout2p out2p 0 1.0
vout2n out2n 0 pwl(0 1.0 9.9n 1.0 10n {far_out2n} 10.2n {far_out2n} 10.3n 1.0)

* second fall of eq at t_eq, channel clocks falling at t_clock_1 and t_clock_2
veq eq 0 pwl(0 1.8 11.35n 1.8 11.45n 0 27.0n 0 27.1n 1.8 {t_eq-50p} 1.8 {t_eq+50p} 0)
vch1 ch1 0 pwl(0 0 2.0n 0 2.1n 1.8 {t_clock_1-50p} 1.8 {t_clock_1+50p} 0)
vch2 ch2 0 pwl(0 0 27.0n 0 27.1n 1.8 {t_clock_2-50p} 1.8 {t_clock_2+50p} 0)

.subckt boot vss params: top=1.8
vtop top vss {top}
vbot bot vss 0.9
vpg pg vss 0.9
.ends
* the bottom plate of a feedback bootstrap falls by 100 mV at each release
.subckt boot_fb vss params: first=24.1n second=49.3n
vtop top vss 1.8
vbot bot vss pwl(0 0.9 {first-50p} 0.9 {first+50p} 0.8 30n 0.8 30.1n 0.9 {second-50p} 0.9 {second+50p} 0.8)
vpg pg vss 0.9
.ends

.subckt switches vss
xboot_in_p vss boot top={top}
xboot_in_n vss boot
xboot_fb_p vss boot_fb first={t_plate_p1} second={t_plate_p2}
xboot_fb_n vss boot_fb first={t_plate_n1} second={t_plate_n2}
xboot_ch1_p vss boot
xboot_ch1_n vss boot
xboot_ch2_p vss boot
xboot_ch2_n vss boot

vgin_p gin_p vss pwl(0 {gate_start} 27.05n 0 27.15n {high_p} {t_in_p-50p} {high_p} {t_in_p+50p} 0)
vgin_n gin_n vss pwl(0 0 27.05n 0 27.15n {high_n} {t_in_n-50p} {high_n} {t_in_n+50p} 0)
vgfb_p gfb_p vss pwl(0 0 14.65n 0 14.75n {high_p} {t_fb_1-50p} {high_p} {t_fb_1+50p} 0
+ 39.65n 0 39.75n {high_p} 49.0n {high_p} 49.1n 0)
vgfb_n gfb_n vss pwl(0 0 14.65n 0 14.75n {high_n} 24.0n {high_n} 24.1n 0
+ 39.65n 0 39.75n {high_n} {t_fb_2-50p} {high_n} {t_fb_2+50p} 0)
vgch1_p gch1_p vss pwl(0 0 2.15n 0 2.25n {high_p} {t_ch1_p-50p} {high_p} {t_ch1_p+50p} 0)
vgch1_n gch1_n vss pwl(0 0 2.15n 0 2.25n {high_n} {t_ch1_n-50p} {high_n} {t_ch1_n+50p} 0)
vgch2_p gch2_p vss pwl(0 0 27.15n 0 27.25n {high_p} {t_ch2_p-50p} {high_p} {t_ch2_p+50p} 0)
vgch2_n gch2_n vss pwl(0 0 27.15n 0 27.25n {ch2_n_high} {t_ch2_n-50p} {ch2_n_high} {t_ch2_n+50p} 0)

* late controls span the high time of their gates, and early controls are low around it
von1 on1 vss pwl(0 0 26.9n 0 27.0n 1.8 36.85n 1.8 36.95n 0)
von2 on2 vss pwl(0 0 14.4n 0 14.5n 1.8 24.25n 1.8 24.35n 0 39.4n 0 39.5n 1.8 49.2n 1.8 49.3n 0)
von3 on3 vss pwl(0 0 1.9n 0 2.0n 1.8 23.85n 1.8 23.95n 0)
von4 on4 vss pwl(0 0 26.9n 0 27.0n 1.8 48.9n 1.8 49.0n 0)
von1_b on1_b vss pwl(0 1.8 26.8n 1.8 26.9n 0 {t_release_in-50p} 0 {t_release_in+50p} 1.8
+ 44.9n 1.8 45.0n {early1} 45.2n {early1} 45.3n 1.8)
von2_b on2_b vss pwl(0 1.8 14.3n 1.8 14.4n 0 24.35n 0 24.45n 1.8 39.3n 1.8 39.4n 0 49.3n 0 49.4n 1.8)
von3_b on3_b vss pwl(0 1.8 1.8n 1.8 1.9n 0 23.95n 0 24.05n 1.8)
von4_b on4_b vss pwl(0 1.8 9.9n 1.8 10.0n {early4} 10.2n {early4} 10.3n 1.8 26.8n 1.8 26.9n 0 49.0n 0 49.1n 1.8)

vmid_fb_p mid_fb_p vss pwl(0 0.9 25.4n 0.9 25.5n {low_fb_p} 25.7n {low_fb_p} 25.8n 0.9)
vmid_fb_n mid_fb_n vss 0.9
vmid_ch1_p mid_ch1_p vss 0.9
vmid_ch1_n mid_ch1_n vss 0.9
vmid_ch2_p mid_ch2_p vss 0.9
vmid_ch2_n mid_ch2_n vss pwl(0 0.9 9.9n 0.9 10n {low_ch2_n} 10.2n {low_ch2_n} 10.3n 0.9)
.ends
xdut 0 switches

.control
MEASURES
.endc
.end
