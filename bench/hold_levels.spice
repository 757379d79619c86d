* the levels that a hold leaves on the output nodes, the s_fb and s_ch1 gates and their
* bootstrap plates, from a transient of the sha around the core with its real bootstraps.
* after a first period of channel 2, three channel 1 periods sample the p side at the
* bottom of its range, mid-scale and the top, each read late in its hold, and the values
* become the hold*_ parameters of bench/hold.spice. channel 2 periods between them let
* the channel 1 bootstrap recharge as it does in the sha. needs bench/hold.spice and the
* supplies vdda, vddd, vssa and vssd.
.param probe_t0=2n probe_read=21n probe_swing=0.275
.csparam probe_t0={probe_t0} probe_read={probe_read}

xprobe pap pan pap pan ptopp ptopn peq pen pvcmi pvbuf pinp pinn pph1 pph2 pph3 pph4 vdda vssa vddd vssd holdsha
xprobecore ptopn ptopp pap pan pap pan peq pen pvcmi pvbuf vdda vssa arasha_core
rprobeen pen vddd 1k

* inputs at the bottom, middle and top, each moved in mid-hold of a channel 1 period
vprobep pinps 0 pwl(0 {0.3 - probe_swing} {probe_t0 + 40n} {0.3 - probe_swing} {probe_t0 + 40.5n} 0.3
+ {probe_t0 + 90n} 0.3 {probe_t0 + 90.5n} {0.3 + probe_swing})
vproben pinns 0 pwl(0 {0.3 + probe_swing} {probe_t0 + 40n} {0.3 + probe_swing} {probe_t0 + 40.5n} 0.3
+ {probe_t0 + 90n} 0.3 {probe_t0 + 90.5n} {0.3 - probe_swing})
rprobep pinps pinp 50
rproben pinns pinn 50

* phases of six 25 ns periods through kit inverters, channel 1 in the odd ones. each
* source is the inverse of its phase, and every edge lies on the 25 ps grid of the run
vprobe1 pph1s 0 pulse({vdd} 0 {probe_t0} 0.1n 0.1n 9.275n 25n)
vprobe2 pph2s 0 pulse({vdd} 0 {probe_t0 + 12.5n} 0.1n 0.1n 9.275n 25n)
vprobe3 pph3s 0 pulse({vdd} 0 {probe_t0 + 25n} 0.1n 0.1n 21.775n 50n)
vprobe4 pph4s 0 pulse({vdd} 0 {probe_t0} 0.1n 0.1n 21.775n 50n)
xprobeinv1 pph1s vssd vssd vddd vddd pph1 sky130_fd_sc_hd__inv_2
xprobeinv2 pph2s vssd vssd vddd vddd pph2 sky130_fd_sc_hd__inv_2
xprobeinv3 pph3s vssd vssd vddd vddd pph3 sky130_fd_sc_hd__inv_2
xprobeinv4 pph4s vssd vssd vddd vddd pph4 sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(xprobe.xfrontend.vop) v(xprobe.xfrontend.von) v(xprobe.xfrontend.xswitches.gfb_p) v(xprobe.xfrontend.xswitches.gfb_n)
+ v(xprobe.xfrontend.xswitches.gch1_p) v(xprobe.xfrontend.xswitches.gch1_n)
+ v(xprobe.xfrontend.xswitches.xboot_fb_p.top) v(xprobe.xfrontend.xswitches.xboot_fb_n.top)
+ v(xprobe.xfrontend.xswitches.xboot_fb_p.bot) v(xprobe.xfrontend.xswitches.xboot_fb_n.bot)
+ v(xprobe.xfrontend.xswitches.xboot_ch1_p.top) v(xprobe.xfrontend.xswitches.xboot_ch1_n.top)
+ v(xprobe.xfrontend.xswitches.xboot_ch1_p.bot) v(xprobe.xfrontend.xswitches.xboot_ch1_n.bot) v(vddd)
alterparam hold_inductance = 1n
reset
tran 25p 150n 0 25p

* a value that cannot be read keeps the last one, so each starts at -10, and the
* bootstrap must have lifted every gate by at least half a supply
set probe_names = ( vop von gfb_p gfb_n gch1_p gch1_n topfb_p topfb_n botfb_p botfb_n topch1_p topch1_n botch1_p botch1_n )
set probe_nodes = ( vop von gfb_p gfb_n gch1_p gch1_n xboot_fb_p.top xboot_fb_n.top xboot_fb_p.bot xboot_fb_n.bot xboot_ch1_p.top xboot_ch1_n.top xboot_ch1_p.bot xboot_ch1_n.bot )
let probe_supply = v(vddd)[0]
let probe_read_count = 0
let probe_lifted = 0
let probe_values = vector(14)
foreach probe_k 1 2 3
  let probe_t = probe_t0 + 25n + 50n*($probe_k - 1) + probe_read
  foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    set probe_name = $probe_names[$index]
    set probe_node = $probe_nodes[$index]
    if $index > 2
      set probe_node = xswitches.$probe_node
    end
    let probe_value = -10
    meas tran probe_value find v(xprobe.xfrontend.$probe_node) at=$&probe_t
    if probe_value > -10
      let probe_read_count = probe_read_count + 1
    end
    let probe_values[$index - 1] = probe_value
    alterparam hold{$probe_k}_{$probe_name} = $&probe_value
  end
  let probe_lifts = vector(4)
  let probe_lifts[0] = probe_values[2] - probe_values[0]
  let probe_lifts[1] = probe_values[3] - probe_values[1]
  let probe_lifts[2] = probe_values[4] - probe_values[0]
  let probe_lifts[3] = probe_values[5] - probe_values[1]
  let probe_lift = vecmin(probe_lifts)
  let probe_vop = probe_values[0]
  let probe_von = probe_values[1]
  echo "hold level $probe_k: vop $&probe_vop V, von $&probe_von V, least gate lift $&probe_lift V"
  if probe_lift > 0.5*probe_supply
    let probe_lifted = probe_lifted + 1
  end
end

* 14 nodes at 3 levels
if (probe_read_count = 42) & (probe_lifted = 3)
  echo "hold levels read"
  alterparam hold_inductance = 1meg
  reset
else
  echo "hold levels not read, or a gate not lifted: no figure"
  quit 1
end
.endc
