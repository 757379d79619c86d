arasha settle: a full-scale edge through mid-scale at the sampling instant, normal hold against a tenfold hold
.option num_threads=1 reltol=1e-4 method=gear
.include spice/arasha_core.spice
.include spice/arasha.spice
.include bench/cosim/arasha_phases_cosim.spice
.param vcmin=0.3 tclk=3.125n
* sampling instant of period 4, and the edge at 63 mV/ns differential through it
.param tsample=112.85n slope=63e6 span=1.1
.param tramp={span/slope}
.param t1={tsample-tramp/2} t2={tsample+tramp/2}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclka clks clka 50
* copy b: the clock stops low for 27 cycles inside the hold, after the edge of state 5
vgate gate 0 pwl(0 1 120.5n 1 120.51n 0 205.5n 0 205.51n 1)
bclkb clkbs 0 v = v(clks)*v(gate)
rclkb clkbs clkb 50
vrst rsts 0 pulse(0 {vdd} 1.5n 100p 100p 1 2)
rrst rsts rst_n 1k
ven ens 0 {vdd}
ren ens en 1k

vinp sinp 0 pwl(0 {vcmin-span/4} {t1} {vcmin-span/4} {t2} {vcmin+span/4})
vinn sinn 0 pwl(0 {vcmin+span/4} {t1} {vcmin+span/4} {t2} {vcmin-span/4})
rinp sinp inp 50
rinn sinn inn 50

* both counters run in one icarus instance
xphases clka clkb rst_n en pha1 pha2 pha3 pha4 phb1 phb2 phb3 phb4 vddd vssd arasha_phases_cosim_pair
xa inp inn pha1 pha2 pha3 pha4 en a1p a1n a2p a2n ach1 ach2 vdda vssa vddd vssd arasha_sha
xb inp inn phb1 phb2 phb3 phb4 en b1p b1n b2p b2n bch1 bch2 vdda vssa vddd vssd arasha_sha

xca1p a1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xca1n a1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xca2p a2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xca2n a2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcb1p b1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcb1n b1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcb2p b2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xcb2n b2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
cach1 ach1 vssd 50f
cach2 ach2 vssd 50f
cbch1 bch1 vssd 50f
cbch2 bch2 vssd 50f

.control
* with optran deselected a failed operating point stops the run instead of becoming a transient one
optran 1 1 1 0 10u 0
save v(a1p) v(a1n) v(b1p) v(b1n) v(pha1) v(pha2) v(pha3) v(pha4) v(phb1) v(phb2) v(phb3) v(phb4)
+ v(xa.xfrontend.vop) v(xa.xfrontend.von) v(xb.xfrontend.vop) v(xb.xfrontend.von) v(xa.xcore.vbp) v(xa.outp) v(xa.outn) v(vdda) vdda#branch
tran 100p 232n 0 100p

* the icarus counters run for one analysis, so the biased state is read from the first point:
* reference gate and opamp outputs in range, vdda drawing current, every phase of both copies low
let vsup = 0
let vbp0 = 0
let vcm0 = 0
let idd0 = 0
let phase0 = 10
let vsup = v(vdda)[0]
let vbp0 = v(xa.xcore.vbp)[0]
let vcm0 = (v(xa.outp)[0] + v(xa.outn)[0])/2
let idd0 = -vdda#branch[0]
let phase0 = v(pha1)[0] + v(pha2)[0] + v(pha3)[0] + v(pha4)[0] + v(phb1)[0] + v(phb2)[0] + v(phb3)[0] + v(phb4)[0]
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0) & (idd0 > 2m) & (phase0 < 0.1*vsup)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A, phases $&phase0 V"
  quit 1
end
let da = v(a1p) - v(a1n)
let db = v(b1p) - v(b1n)

* both copies must have sampled in period 4 and closed channel 1 where planned. The edges
* start at zero, so that an edge that is not found misses the plan
let tsa = 0
let tca = 0
let tcb = 0
meas tran tsa when v(pha1)=0.9 fall=5
meas tran tca when v(pha3)=0.9 fall=3
meas tran tcb when v(phb3)=0.9 fall=3
let lag = tcb - tca
echo "sampling edge of period 4 at $&tsa s, planned near 112.85 ns"
echo "channel 1 opened at $&tca s (normal) and $&tcb s (tenfold hold), $&lag s apart"
if (abs(lag - 84.375n) > 1n) | (abs(tsa - 112.85n) > 1.5n)
  echo "clock plan missed: no figure"
  quit 1
end
let tra = tca + 8n
let trb = tcb + 8n
meas tran va find da at=$&tra
meas tran vb find db at=$&trb
let hold_error_pct = 100*abs(va - vb)/1.0
echo "held sample $&va V, after a tenfold hold $&vb V"
echo "hold_error_pct = $&hold_error_pct"

* data of the datasheet plot, both outputs from just before the sampling edge to the normal copy's reading
* the window is cut by index, and each cut vector takes hold_time as its own scale because wrdata
* refuses vectors that are shorter than the plot's scale
let first = length(time) - mean(time ge tsa - 2n)*length(time)
let last = length(time) - mean(time gt tra)*length(time) - 1
let hold_time = time[$&first,$&last]
let hold_a = da[$&first,$&last]
let hold_b = db[$&first,$&last]
setscale hold_a hold_time
setscale hold_b hold_time
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt hold_a hold_b
.endc
.end
