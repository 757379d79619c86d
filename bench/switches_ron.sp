arasha_switches on-resistance and channel charge over the signal range
.option num_threads=1

* supplies
vddd vddd 0 {vdd}
vssd vssd 0 0
vssa vssa 0 0

* phases from flop-like cells, 25 ns period, state 0 at 2 ns
vp1 ph1s 0 pwl(0 {vdd}
+ 2n {vdd} 2.1n 0 11.375n 0 11.475n {vdd}
+ 27n {vdd} 27.1n 0 36.375n 0 36.475n {vdd}
+ 52n {vdd} 52.1n 0 61.375n 0 61.475n {vdd}
+ 77n {vdd} 77.1n 0 86.375n 0 86.475n {vdd}
+ 102n {vdd} 102.1n 0 111.375n 0 111.475n {vdd})
vp2 ph2s 0 pwl(0 {vdd}
+ 14.5n {vdd} 14.6n 0 23.875n 0 23.975n {vdd}
+ 39.5n {vdd} 39.6n 0 48.875n 0 48.975n {vdd}
+ 64.5n {vdd} 64.6n 0 73.875n 0 73.975n {vdd}
+ 89.5n {vdd} 89.6n 0 98.875n 0 98.975n {vdd}
+ 114.5n {vdd} 114.6n 0 123.875n 0 123.975n {vdd})
vp3 ph3s 0 pwl(0 {vdd}
+ 2n {vdd} 2.1n 0 23.875n 0 23.975n {vdd}
+ 27n {vdd} 27.1n 0 48.875n 0 48.975n {vdd}
+ 52n {vdd} 52.1n 0 73.875n 0 73.975n {vdd}
+ 77n {vdd} 77.1n 0 98.875n 0 98.975n {vdd}
+ 102n {vdd} 102.1n 0 123.875n 0 123.975n {vdd})
xc1 ph1s vssd vssd vddd vddd ph1 sky130_fd_sc_hd__inv_2
xc2 ph2s vssd vssd vddd vddd ph2 sky130_fd_sc_hd__inv_2
xc3 ph3s vssd vssd vddd vddd ph3 sky130_fd_sc_hd__inv_2
xc4 ph3s vssd vssd vddd vddd ph4 sky130_fd_sc_hd__inv_2

* one level per period, changed in state 7 while every switch is open
vlp levelp 0 pwl(0 0.55 26n 0.55 26.1n 0.775 51n 0.775 51.1n 1.0 76n 1.0 76.1n 1.225 101n 1.225 101.1n 1.45)
vln leveln 0 pwl(0 1.45 26n 1.45 26.1n 1.225 51n 1.225 51.1n 1.0 76n 1.0 76.1n 0.775 101n 0.775 101.1n 0.55)
vfp forcep levelp 0.2
vfn forcen leveln 0.2

* sampling copy, with the buffer outputs at the level and about 100 uA through S_in and S_pre
vsbp sbufp levelp 0
vsbn sbufn leveln 0
rsxp forcep sxp 2k
rsxn forcen sxn 2k
rsvp forcep svop 2k
rsvn forcen svon 2k
xsample ph1 vssd vssd vssd sbufp sbufn sxp sxn svop svon stopp stopn svcmi seq
+ sout1p sout1n sout2p sout2n sch1 sch2 vddd vssd vssa arasha_switches
xscsp sxp stopp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xscsn sxn stopn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
vscm svcmi 0 0.6

* hold copy, with vo held at the level as the loop holds it
vhbp hbufp levelp 0
vhbn hbufn leveln 0
vhvp hvop levelp 0
vhvn hvon leveln 0
rhxp forcep hxp 2k
rhxn forcen hxn 2k
rh1p forcep hout1p 2k
rh2n forcen hout2n 2k
xhold ph1 ph2 ph3 ph4 hbufp hbufn hxp hxn hvop hvon htopp htopn hvcmi heq
+ hout1p hout1n hout2p hout2n hch1 hch2 vddd vssd vssa arasha_switches
xhcsp hxp htopp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xhcsn hxn htopn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
vhcm hvcmi 0 0.6

* sub-ADC capacitors on the other two channel switches, current sensed into each
vq2p hout2p hload2p 0
vq1n hout1n hload1n 0
xl2p hload2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xl1n hload1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1

.control
set num_threads=1
save v(vddd) v(levelp) v(leveln) v(forcep) v(forcen) v(sxp) v(sxn) v(svop) v(svon) v(hxp) v(hxn) v(hout1p) v(hout2n)
+ v(xsample.gin_p) v(xsample.gin_n) v(xhold.gfb_p) v(xhold.gfb_n) v(xhold.gch1_p) v(xhold.gch2_n)
+ v(xsample.xboot_in_p.top) v(xsample.xboot_in_n.top) v(xhold.xboot_fb_p.top) v(xhold.xboot_ch1_p.top) v(xhold.xboot_ch2_p.top) v(xhold.xboot_ch1_n.top) v(xhold.xboot_ch2_n.top)
+ i(vq2p) i(vq1n)
* every source edge lies on the 25 ps grid of the largest step, and a 10 ps grid stalled at 48.875 ns
tran 25p 125n 0 25p

* every vector that the figures read must be in the run, because a measure of a missing
* vector fails and leaves the columns as they were
let vectors = 0
foreach node vddd levelp leveln sxp sxn svop svon hxp hxn hout1p hout2n xsample.gin_p xsample.gin_n xhold.gfb_p xhold.gch1_p xhold.gch2_n xsample.xboot_in_p.top xsample.xboot_in_n.top xhold.xboot_fb_p.top xhold.xboot_ch1_p.top xhold.xboot_ch2_n.top
  if length(v($node)) > 0
    let vectors = vectors + 1
  end
end
foreach source vq2p vq1n
  if length(i($source)) > 0
    let vectors = vectors + 1
  end
end

* start state: every bootstrap capacitor charged with its switch open
let vsupply = v(vddd)[0]
let idle = abs(v(xsample.xboot_in_p.top)[0] - vsupply) + abs(v(xsample.xboot_in_n.top)[0] - vsupply)
let idle = idle + abs(v(xhold.xboot_fb_p.top)[0] - vsupply) + abs(v(xhold.xboot_ch1_p.top)[0] - vsupply) + abs(v(xhold.xboot_ch2_n.top)[0] - vsupply)
let idle = idle + abs(v(xsample.gin_p)[0]) + abs(v(xhold.gch1_p)[0])

* two columns per level, p side then n side
let ron_in = vector(10)
let ron_pre = vector(10)
let ron_fb = vector(10)
let ron_ch = vector(10)
let charge = vector(10)
let boost_min = vsupply
let k = 0
foreach start 0n 25n 50n 75n 100n
  let t_sample = 11n + $start
  let t_hold = 23.5n + $start
  let t_open = 23.6n + $start
  let t_shut = 25.9n + $start

  meas tran near_p find v(levelp) at=$&t_sample
  meas tran near_n find v(leveln) at=$&t_sample
  meas tran xp_s find v(sxp) at=$&t_sample
  meas tran xn_s find v(sxn) at=$&t_sample
  meas tran vop_s find v(svop) at=$&t_sample
  meas tran von_s find v(svon) at=$&t_sample
  meas tran gin_p find v(xsample.gin_p) at=$&t_sample
  meas tran gin_n find v(xsample.gin_n) at=$&t_sample
  let ron_in[2*k] = 2k*(xp_s - near_p)/(near_p + 0.2 - xp_s)
  let ron_in[2*k+1] = 2k*(xn_s - near_n)/(near_n + 0.2 - xn_s)
  let ron_pre[2*k] = 2k*(vop_s - near_p)/(near_p + 0.2 - vop_s)
  let ron_pre[2*k+1] = 2k*(von_s - near_n)/(near_n + 0.2 - von_s)

  meas tran hold_p find v(levelp) at=$&t_hold
  meas tran hold_n find v(leveln) at=$&t_hold
  meas tran xp_h find v(hxp) at=$&t_hold
  meas tran xn_h find v(hxn) at=$&t_hold
  meas tran out1p_h find v(hout1p) at=$&t_hold
  meas tran out2n_h find v(hout2n) at=$&t_hold
  meas tran gfb_p find v(xhold.gfb_p) at=$&t_hold
  meas tran gch1_p find v(xhold.gch1_p) at=$&t_hold
  meas tran gch2_n find v(xhold.gch2_n) at=$&t_hold
  let ron_fb[2*k] = 2k*(xp_h - hold_p)/(hold_p + 0.2 - xp_h)
  let ron_fb[2*k+1] = 2k*(xn_h - hold_n)/(hold_n + 0.2 - xn_h)
  let ron_ch[2*k] = 2k*(out1p_h - hold_p)/(hold_p + 0.2 - out1p_h)
  let ron_ch[2*k+1] = 2k*(out2n_h - hold_n)/(hold_n + 0.2 - out2n_h)

  meas tran q2p integ i(vq2p) from=$&t_open to=$&t_shut
  meas tran q1n integ i(vq1n) from=$&t_open to=$&t_shut
  let charge[2*k] = 1e15*q2p
  let charge[2*k+1] = 1e15*q1n

  let overdrive = vector(5)
  let overdrive[0] = gin_p - near_p
  let overdrive[1] = gin_n - near_n
  let overdrive[2] = gfb_p - hold_p
  let overdrive[3] = gch1_p - hold_p
  let overdrive[4] = gch2_n - hold_n
  if vecmin(overdrive) < boost_min
    let boost_min = vecmin(overdrive)
  end
  let k = k + 1
end

let ron_in_max = vecmax(ron_in)
let ron_in_ratio = vecmax(ron_in)/vecmin(ron_in)
let ron_pre_max = vecmax(ron_pre)
let ron_fb_max = vecmax(ron_fb)
let ron_ch_max = vecmax(ron_ch)
let ch_charge = abs(0.5*(charge[4] + charge[5]))
let span_p = abs(charge[8] - charge[0])
let span_n = abs(charge[1] - charge[9])
let ch_charge_span = 0.5*(span_p + span_n + abs(span_p - span_n))

* a gate that did not lift means the bootstrap never came up
if (vectors = 23) and (idle < 0.1) and (boost_min > 0.6*vsupply)
  echo "ron_in_max_ohm = $&ron_in_max"
  echo "ron_pre_max_ohm = $&ron_pre_max"
  echo "ron_fb_max_ohm = $&ron_fb_max"
  echo "ron_ch_max_ohm = $&ron_ch_max"
  echo "ron_in_ratio = $&ron_in_ratio"
  echo "ch_charge_fc = $&ch_charge"
  echo "ch_charge_span_fc = $&ch_charge_span"
end
.endc
.end
