arasha_switches edge order with the real loads
.option num_threads=1

* supplies, the flop-like cells on their own source
vddd vddd 0 {vdd}
vssd vssd 0 0
vssa vssa 0 0
vcell vcell 0 {vdd}

* phases from flop-like cells, 3.125 ns states, state 0 at 2 ns
vp1 ph1s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 11.375n 0 11.475n {vdd} 27n {vdd} 27.1n 0 36.375n 0 36.475n {vdd})
vp2 ph2s 0 pwl(0 {vdd} 14.5n {vdd} 14.6n 0 23.875n 0 23.975n {vdd} 39.5n {vdd} 39.6n 0 48.875n 0 48.975n {vdd})
vp3 ph3s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 23.875n 0 23.975n {vdd})
vp4 ph4s 0 pwl(0 {vdd} 27n {vdd} 27.1n 0 48.875n 0 48.975n {vdd})
xc1 ph1s 0 0 vcell vcell ph1 sky130_fd_sc_hd__inv_2
xc2 ph2s 0 0 vcell vcell ph2 sky130_fd_sc_hd__inv_2
xc3 ph3s 0 0 vcell vcell ph3 sky130_fd_sc_hd__inv_2
xc4 ph4s 0 0 vcell vcell ph4 sky130_fd_sc_hd__inv_2

* buffer outputs at the two ends of the range
vbp bufps 0 1.45
vbn bufns 0 0.55
rbp bufps bufp 80
rbn bufns bufn 80

* vcmi reference and its decoupling
vcm vcms 0 0.6
rcm vcms vcmi 500
xcm vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 mf=1 m=1

* sampling and coupling capacitors, opamp side held near vcmo
xcsp xp topp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xcsn xn topn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xcop vop ampp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xcon von ampn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
vcmo vcmos 0 0.65
rap vcmos ampp 200
ran vcmos ampn 200
xm10 ampp eq ampn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* channel loads and sub-ADC clock loads
xl1p out1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xl1n out1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xl2p out2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xl2n out2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mf=1 m=1
xk1 ch1 vssd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xk2 ch2 vssd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1

* channel loads hold an earlier sample at mid-scale
.ic v(out1p)=1.0 v(out1n)=1.0 v(out2p)=1.0 v(out2n)=1.0

xdut ph1 ph2 ph3 ph4 bufp bufn xp xn vop von topp topn vcmi eq out1p out1n out2p out2n ch1 ch2 vddd vssd vssa arasha_switches

.control
set num_threads=1
save v(ph1) v(ph2) v(ph3) v(ph4) v(eq) v(ch1) v(ch2) v(bufp) v(bufn) v(xp) v(xn) v(vop) v(von) v(vddd)
+ v(xdut.gin_p) v(xdut.gin_n) v(xdut.gfb_p) v(xdut.gfb_n) v(xdut.gch1_p) v(xdut.gch1_n) v(xdut.gch2_p) v(xdut.gch2_n)
+ v(xdut.xboot_in_p.top) v(xdut.xboot_in_n.top) v(xdut.xboot_fb_p.top) v(xdut.xboot_fb_n.top)
+ v(xdut.xboot_ch1_p.top) v(xdut.xboot_ch1_n.top) v(xdut.xboot_ch2_p.top) v(xdut.xboot_ch2_n.top)
+ v(xdut.xboot_in_p.bot) v(xdut.xboot_in_n.bot) v(xdut.xboot_fb_p.bot) v(xdut.xboot_fb_n.bot)
+ v(xdut.xboot_ch1_p.bot) v(xdut.xboot_ch1_n.bot) v(xdut.xboot_ch2_p.bot) v(xdut.xboot_ch2_n.bot)
+ v(xdut.xboot_in_p.pg) v(xdut.xboot_in_n.pg) v(xdut.xboot_fb_p.pg) v(xdut.xboot_fb_n.pg)
+ v(xdut.xboot_ch1_p.pg) v(xdut.xboot_ch1_n.pg) v(xdut.xboot_ch2_p.pg) v(xdut.xboot_ch2_n.pg)
+ v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on1_b) v(xdut.on2_b) v(xdut.on3_b) v(xdut.on4_b)
+ v(xdut.mid_fb_p) v(xdut.mid_fb_n) v(xdut.mid_ch1_p) v(xdut.mid_ch1_n) v(xdut.mid_ch2_p) v(xdut.mid_ch2_n)
+ v(out1p) v(out1n) v(out2p) v(out2n) i(vddd)
* every source edge lies on the 25 ps grid of the largest step, and a 10 ps grid stalled at 48.875 ns
tran 25p 52n 0 25p

* every node of the loops below must be in the run, because one that cannot be read would
* keep the last node's value there
let nodes = 0
foreach tag in_p in_n fb_p fb_n ch1_p ch1_n ch2_p ch2_n
  foreach node top bot pg
    set name = xdut.xboot_{$tag}.{$node}
    if length(v($name)) > 0
      let nodes = nodes + 1
    end
  end
  if length(v(xdut.g$tag)) > 0
    let nodes = nodes + 1
  end
end
foreach node on1 on2 on3 on4 on1_b on2_b on3_b on4_b mid_fb_p mid_fb_n mid_ch1_p mid_ch1_n mid_ch2_p mid_ch2_n
  if length(v(xdut.$node)) > 0
    let nodes = nodes + 1
  end
end
foreach node vddd bufp bufn xp xn vop von out1p out1n out2p out2n
  if length(v($node)) > 0
    let nodes = nodes + 1
  end
end

* start state: phases low, every bootstrap capacitor charged
let vsupply = v(vddd)[0]
let idle_ok = 1
foreach tag in_p in_n fb_p fb_n ch1_p ch1_n ch2_p ch2_n
  let top0 = v(xdut.xboot_{$tag}.top)[0]
  let gate0 = v(xdut.g$tag)[0]
  if (abs(top0 - vsupply) > 0.05) or (gate0 > 0.05)
    let idle_ok = 0
  end
end

* gate edges at half swing, second ph1 fall and both channel ends
let half_supply = 0.5*vsupply
meas tran t_eq when v(eq)=$&half_supply fall=2
meas tran g_in_p find v(xdut.gin_p) at=36n
meas tran g_in_n find v(xdut.gin_n) at=36n
let half_in_p = 0.5*g_in_p
let half_in_n = 0.5*g_in_n
meas tran t_in_p when v(xdut.gin_p)=$&half_in_p td=36n fall=1
meas tran t_in_n when v(xdut.gin_n)=$&half_in_n td=36n fall=1
let lead_in = 1e12*(0.5*(t_in_p + t_in_n - abs(t_in_p - t_in_n)) - t_eq)

meas tran g_fb_1 find v(xdut.gfb_p) at=23.5n
meas tran g_ch_1 find v(xdut.gch1_p) at=23.5n
let half_fb_1 = 0.5*g_fb_1
let half_ch_1 = 0.5*g_ch_1
meas tran t_fb_1 when v(xdut.gfb_p)=$&half_fb_1 td=23.5n fall=1
meas tran t_ch_1 when v(xdut.gch1_p)=$&half_ch_1 td=23.5n fall=1
meas tran t_clock_1 when v(ch1)=$&half_supply td=23.5n fall=1
meas tran g_fb_2 find v(xdut.gfb_n) at=48.5n
meas tran g_ch_2 find v(xdut.gch2_n) at=48.5n
let half_fb_2 = 0.5*g_fb_2
let half_ch_2 = 0.5*g_ch_2
meas tran t_fb_2 when v(xdut.gfb_n)=$&half_fb_2 td=48.5n fall=1
meas tran t_ch_2 when v(xdut.gch2_n)=$&half_ch_2 td=48.5n fall=1
meas tran t_clock_2 when v(ch2)=$&half_supply td=48.5n fall=1
let lead_1 = t_fb_1 - t_ch_1
let lead_2 = t_fb_2 - t_ch_2
let lead_ch = 1e12*0.5*(lead_1 + lead_2 - abs(lead_1 - lead_2))

* S_fb must not release its plate until the channel gate that links the plate to vo has fallen; the
* release is where the plate has fallen 50 mV below its level at the channel gate's half swing, taken
* on both sides at both channel ends
meas tran t_release_in when v(xdut.on1_b)=$&half_supply td=36n rise=1
let release_in = 1e12*(t_release_in - t_eq)
let release_ch = 1e6
let releases = 0
foreach channel 1 2
  let t_start = 23.5n + ($channel - 1)*25n
  foreach side p n
    let t_gate = 0
    let t_plate = 0
    meas tran g_on find v(xdut.gch{$channel}_$side) at=$&t_start
    let half_on = 0.5*g_on
    meas tran t_gate when v(xdut.gch{$channel}_$side)=$&half_on td=$&t_start fall=1
    meas tran plate find v(xdut.xboot_fb_{$side}.bot) at=$&t_gate
    let plate_edge = plate - 0.05
    meas tran t_plate when v(xdut.xboot_fb_{$side}.bot)=$&plate_edge td=$&t_gate fall=1
    if (t_gate > t_start) & (t_plate > t_gate)
      let releases = releases + 1
      let lead = 1e12*(t_plate - t_gate)
      let release_ch = 0.5*(release_ch + lead - abs(release_ch - lead))
    end
  end
end

let lead_1 = t_ch_1 - t_clock_1
let lead_2 = t_ch_2 - t_clock_2
let lead_clock = 1e12*0.5*(lead_1 + lead_2 - abs(lead_1 - lead_2))

* bootstrap must lift every gate well above its source
let boost = vector(6)
let boost[0] = g_in_p - 1.45
let boost[1] = g_in_n - 0.55
let boost[2] = g_fb_1 - 1.45
let boost[3] = g_ch_1 - 1.45
let boost[4] = g_fb_2 - 0.55
let boost[5] = g_ch_2 - 0.55
let boost_min = vecmin(boost)

* largest gate-source, gate-drain and drain-source voltages in the bootstrap circuits
define peak(record, value) 0.5*(record + abs(value) + abs(record - abs(value)))
let supply = v(vddd)
let gate_stress = 0*time
let channel_stress = 0*time
set groups = ( in fb ch1 ch2 )
foreach k 1 2 3 4
  set group = $groups[$k]
  let late = v(xdut.on$k)
  let early = v(xdut.on{$k}_b)
  foreach side p n
    let gate = v(xdut.g{$group}_$side)
    let top = v(xdut.xboot_{$group}_{$side}.top)
    let bottom = v(xdut.xboot_{$group}_{$side}.bot)
    let pass = v(xdut.xboot_{$group}_{$side}.pg)
    let gate_stress = peak(gate_stress, gate - top)
    let gate_stress = peak(gate_stress, gate - supply)
    let gate_stress = peak(gate_stress, pass - top)
    let gate_stress = peak(gate_stress, pass - gate)
    let gate_stress = peak(gate_stress, gate - bottom)
    let gate_stress = peak(gate_stress, gate - pass)
    let gate_stress = peak(gate_stress, early - bottom)
    let gate_stress = peak(gate_stress, early)
    let gate_stress = peak(gate_stress, late - pass)
    let gate_stress = peak(gate_stress, late - bottom)
    let gate_stress = peak(gate_stress, late - supply)
    let channel_stress = peak(channel_stress, top - supply)
    let channel_stress = peak(channel_stress, top - gate)
    let channel_stress = peak(channel_stress, pass - bottom)
    let channel_stress = peak(channel_stress, supply - pass)
    let channel_stress = peak(channel_stress, gate - late)
    let channel_stress = peak(channel_stress, bottom)
  end
end

* bottom-plate links: direct in the sampling circuits, through a link gated by either channel in the
* feedback circuits, and through a load device gated by the S_in gate in the channel circuits
foreach side p n
  let gate_stress = peak(gate_stress, v(xdut.gin_$side) - v(buf$side))
  let gate_stress = peak(gate_stress, v(xdut.gfb_$side) - v(vo$side))
  let gate_stress = peak(gate_stress, v(xdut.gfb_$side) - v(xdut.mid_fb_$side))
  let channel_stress = peak(channel_stress, v(xdut.xboot_in_{$side}.bot) - v(buf$side))
  let channel_stress = peak(channel_stress, v(xdut.xboot_fb_{$side}.bot) - v(xdut.mid_fb_$side))
  let channel_stress = peak(channel_stress, v(xdut.mid_fb_$side) - v(vo$side))
  foreach group ch1 ch2
    let gate = v(xdut.g{$group}_$side)
    let middle = v(xdut.mid_{$group}_$side)
    let bottom = v(xdut.xboot_{$group}_{$side}.bot)
    let gate_stress = peak(gate_stress, gate - v(vo$side))
    let gate_stress = peak(gate_stress, gate - middle)
    let gate_stress = peak(gate_stress, gate - v(xdut.mid_fb_$side))
    let gate_stress = peak(gate_stress, v(xdut.gin_$side) - middle)
    let channel_stress = peak(channel_stress, bottom - middle)
    let channel_stress = peak(channel_stress, middle - v(buf$side))
  end
end
let vgs_max = vecmax(gate_stress)
let vds_max = vecmax(channel_stress)

* switch gate against its far terminal, high only while that terminal settles after turn-on
let far_stress = 0*time
foreach side p n
  let far_stress = peak(far_stress, v(xdut.gin_$side) - v(x$side))
  let far_stress = peak(far_stress, v(xdut.gin_$side) - v(vo$side))
  let far_stress = peak(far_stress, v(xdut.gfb_$side) - v(x$side))
  let far_stress = peak(far_stress, v(xdut.gch1_$side) - v(out1$side))
  let far_stress = peak(far_stress, v(xdut.gch2_$side) - v(out2$side))
end
let far_max = vecmax(far_stress)

* supply power over one full period of both channels
meas tran supply_current avg i(vddd) from=2n to=52n
let power = -1e3*supply_current*vsupply

if (nodes = 57) and (idle_ok = 1) and (boost_min > half_supply)
  echo "ph1e_lead_ps = $&lead_in"
  echo "ch_lead_ps = $&lead_ch"
  echo "ph1e_release_lead_ps = $&release_in"
  if releases = 4
    echo "ch_release_lead_ps = $&release_ch"
  end
  echo "clock_lead_ps = $&lead_clock"
  echo "vgs_max_v = $&vgs_max"
  echo "vds_max_v = $&vds_max"
  echo "switch_vgd_max_v = $&far_max"
  echo "power_mw = $&power"
end
.endc
.end
