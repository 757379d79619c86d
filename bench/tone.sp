arasha tone: 64 coherent samples of 9.375 MHz at 40 MS/s, demultiplexed
.option num_threads=1 reltol=1e-4 method=gear
.include spice/arasha_core.spice
.include spice/arasha.spice
.include bench/cosim/arasha_phases_cosim.spice
.param fin=9.375e6 amp=0.275 vcmin=0.3 tclk=3.125n

* supplies, each through its own source so its current can be read
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* 320 MHz bench clock and controls, 100 ps edges through their source resistances
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pulse(0 {vdd} 1.5n 100p 100p 1 2)
rrst rsts rst_n 1k
ven ens 0 {vdd}
ren ens en 1k

* 1.1 Vpp differential tone, 50 ohm each side
vinp sinp 0 dc {vcmin} sin({vcmin} {amp} {fin})
vinn sinn 0 dc {vcmin} sin({vcmin} {-amp} {fin})
rinp sinp inp 50
rinn sinn inn 50

xphases clk rst_n en ph1 ph2 ph3 ph4 vddd vssd arasha_phases_cosim
xdut inp inn ph1 ph2 ph3 ph4 en out1p out1n out2p out2n ch1 ch2 vdda vssa vddd vssd arasha_sha

* sub-adc sampling capacitors and their clock inputs
xc1p out1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc1n out1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2p out2p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
xc2n out2n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 m=1
cch1 ch1 vssd 50f
cch2 ch2 vssd 50f

.control
* with optran deselected a failed operating point stops the run instead of becoming a transient one
optran 1 1 1 0 10u 0
save v(out1p) v(out1n) v(out2p) v(out2n) v(ph1) v(ph2) v(ph3) v(ph4) v(vdda) vdda#branch
+ v(xdut.xfrontend.xswitches.gch1_p) v(xdut.xfrontend.xswitches.gch2_p) v(xdut.xcore.vbp)
+ v(xdut.outp) v(xdut.outn) v(xdut.xcore.vcmo) v(xdut.xfrontend.vop) v(xdut.xfrontend.von) v(xdut.xfrontend.xp) v(xdut.xfrontend.xn) v(xdut.topp) v(xdut.topn)
tran 100p 1.78u 0 100p

* the icarus counter runs for one analysis, so the biased state is read from the first point:
* reference gate and opamp outputs in range, vdda drawing current, every phase low under reset
let vsup = 0
let vbp0 = 0
let vcm0 = 0
let idd0 = 0
let phase0 = 10
let vsup = v(vdda)[0]
let vbp0 = v(xdut.xcore.vbp)[0]
let vcm0 = (v(xdut.outp)[0] + v(xdut.outn)[0])/2
let idd0 = -vdda#branch[0]
let phase0 = v(ph1)[0] + v(ph2)[0] + v(ph3)[0] + v(ph4)[0]
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0) & (idd0 > 1m) & (phase0 < 0.1*vsup)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V, vdda current $&idd0 A, phases $&phase0 V"
  quit 1
end
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)

* first period of channel 1
let tp0 = 0
meas tran tp0 when v(ph3)=0.9 rise=1
let tfirst = tp0 + 150n

* every sample starts at a sentinel, because a measure that finds nothing keeps the value
* it had, and the record is written only when all 64 were read
let rec = vector(64)
let samples = 0
let k = 0
while k < 64
  * each channel is read mid-way through the other channel's period
  let tk = tfirst + k*25n + 32.8125n
  let s = 10
  if k - 2*floor(k/2) = 0
    meas tran s find d1 at=$&tk
  else
    meas tran s find d2 at=$&tk
  end
  if s < 10
    let samples = samples + 1
  end
  let rec[k] = s
  let k = k + 1
end
if (tp0 > 0) & (samples = 64)
  echo "read 64 samples from $&tfirst s"
else
  echo "channel 1 did not turn, or read $&samples of 64 samples: no record"
  quit 1
end
echo "# arasha tone record, differential volts, one sample a line" > tone_record.txt
let k = 0
while k < 64
  let val = rec[k]
  echo "$&val" >> tone_record.txt
  let k = k + 1
end

* charge that the channel 1 switch leaves on its load as it opens, mid-record (1 pF load)
let tch = 0
let vbefore = 10
let vafter = 10
meas tran tch when v(ph3)=0.9 fall=16
let tbefore = tch
let tafter = tch + 2n
meas tran vbefore find v(out1p) at=$&tbefore
meas tran vafter find v(out1p) at=$&tafter
if (tch > tfirst) & (vbefore < 10) & (vafter < 10)
  let ch_charge_fc = (vafter - vbefore)*1e3
  echo "ch_charge_fc = $&ch_charge_fc"
end

* every gap of the record, from ph2 falling to the next ph1 rising: the opamp outputs against
* vcmo, and the lowest of vop, von, xp, xn, topp and topn
define lower(a, b) 0.5*(a + b - abs(a - b))
let vcmo = v(xdut.xcore.vcmo)
let dev_p = abs(v(xdut.outp) - vcmo)
let dev_n = abs(v(xdut.outn) - vcmo)
let out_dev = 0.5*(dev_p + dev_n + abs(dev_p - dev_n))
let node_low = lower(lower(lower(v(xdut.xfrontend.vop), v(xdut.xfrontend.von)), lower(v(xdut.xfrontend.xp), v(xdut.xfrontend.xn))), lower(v(xdut.topp), v(xdut.topn)))
let gap_dev = 0
let gap_low = 10
let gaps = 0
let k = 0
while k < 64
  let tk = tfirst + k*25n
  let t_hold_end = 0
  let t_sample = 0
  let dev = -1
  let low = 10
  meas tran t_hold_end when v(ph2)=0.9 fall=1 td=$&tk
  meas tran t_sample when v(ph1)=0.9 rise=1 td=$&t_hold_end
  if (t_hold_end > tk) & (t_hold_end < tk + 25n) & (t_sample > t_hold_end) & (t_sample < t_hold_end + 5n)
    meas tran dev max out_dev from=$&t_hold_end to=$&t_sample
    meas tran low min node_low from=$&t_hold_end to=$&t_sample
    if (dev >= 0) & (low < 10)
      let gaps = gaps + 1
      let gap_dev = 0.5*(gap_dev + dev + abs(gap_dev - dev))
      let gap_low = lower(gap_low, low)
    end
  end
  let k = k + 1
end

* held sample on cl, each channel from 2 ns after its gate falls through half supply to its next
* turn, over every hold of the record whose next turn lies inside the run
let half_supply = 0.5*v(vdda)[0]
let drift = 0
let holds = 0
let windows = 0
set turns = ( ph3 ph4 )
foreach channel 1 2
  set turn = $turns[$channel]
  let j = 0
  while j < 32
    let tk = tfirst + ($channel - 1)*25n + j*50n
    if tk + 52n < 1.78u
      let windows = windows + 1
      let t_open = 0
      let t_next = 0
      let held = 10
      let high = -10
      let low = 10
      meas tran t_open when v(xdut.xfrontend.xswitches.gch{$channel}_p)=$&half_supply fall=1 td=$&tk
      let t_start = t_open + 2n
      meas tran t_next when v($turn)=0.9 rise=1 td=$&t_start
      if (t_open > tk + 15n) & (t_open < tk + 25n) & (t_next > t_start) & (t_next < tk + 52n)
        meas tran held find d{$channel} at=$&t_start
        meas tran high max d{$channel} from=$&t_start to=$&t_next
        meas tran low min d{$channel} from=$&t_start to=$&t_next
        if (held < 10) & (high > -10) & (low < 10)
          let holds = holds + 1
          let step = 0.5*(high - held + held - low + abs(high + low - 2*held))
          let drift = 0.5*(drift + step + abs(drift - step))
        end
      end
    end
    let j = j + 1
  end
end
if (gaps = 64)
  let gap_out_dev_max_v = gap_dev
  let gap_node_min_v = gap_low
  echo "gap_out_dev_max_v = $&gap_out_dev_max_v"
  echo "gap_node_min_v = $&gap_node_min_v"
else
  echo "found $&gaps of 64 gaps"
end
if (holds = windows) & (holds > 60)
  let held_drift_max_mv = drift*1e3
  echo "held_drift_max_mv = $&held_drift_max_mv"
else
  echo "found $&holds of $&windows holds"
end
.endc
.end
