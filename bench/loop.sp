arasha loop: hold-loop and common-mode loop gain at three held levels, broken at the opamp outputs
.option num_threads=1
.include spice/arasha_core.spice
.include bench/hold.spice
.include bench/hold_levels.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* one copy, whose four injections each drive their own ac run: voltage and current, differential
* and common mode. alterparam and reset move it from level to level
xloop ap an bp bn vdda vssa vddd vssd holdloop level={loop_level}
.param loop_level=2
vinjp bp ap dc 0 ac 0
vinjn bn an dc 0 ac 0
iinjp vssa ap dc 0 ac 0
iinjn vssa an dc 0 ac 0

.control
* return ratio from a unit voltage injection (vb1 on the far side, iv1 through the
* source) and a unit current injection into the near side (vb2 on the far side)
define returnratio(vb1, iv1, vb2) (vb1 - vb1*vb1 + vb2*iv1)/(vb1*vb1 - vb2*iv1)
* figures of each level go into variables, because a vector lives in the plot that made it
foreach level 1 2 3
  alterparam loop_level = $level
  reset
  op
  let vsup = v(vdda)
  let vbp0 = v(xloop.xcore.vbp)
  let vcm0 = (v(ap) + v(an))/2
  if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0)
    echo "level $level operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
  else
    echo "not biased at level $level: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
    quit 1
  end

  * begin measure conduction
  * s_fb and s_ch1 must conduct, or the bench would measure an open loop. each value starts
  * where it fails the check, because a value that ngspice cannot read keeps its old one
  let vop_held = -10
  let vop_held = v(xloop.xenv.xsha.xfrontend.vop)
  if vop_held < 0
    echo "p output node not read at level $level: no figure"
    quit 1
  end
  set vop_{$level} = "$&vop_held"
  echo "level $level: p output node held at $&vop_held V"
  foreach switch xmfb_p xmfb_n xmch1_p xmch1_n
    let overdrive = 0
    let overdrive = @m.xloop.xenv.xsha.xfrontend.xswitches.{$switch}.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xloop.xenv.xsha.xfrontend.xswitches.{$switch}.msky130_fd_pr__nfet_01v8_lvt[vth]
    let ron = 1/@m.xloop.xenv.xsha.xfrontend.xswitches.{$switch}.msky130_fd_pr__nfet_01v8_lvt[gds]
    echo "level $level, $switch: overdrive $&overdrive V, on-resistance $&ron ohm"
    if overdrive < 0.1
      echo "$switch does not conduct at level $level: no figure"
      quit 1
    end
  end
  * end measure conduction

  * voltage and current injection, differential then common mode
  alter vinjp acmag = 1
  alter vinjn acmag = 1
  alter vinjn acphase = 180
  ac dec 40 1e4 1e10
  set dv = $curplot
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter iinjp acmag = 1
  alter iinjn acmag = 1
  alter iinjn acphase = 180
  ac dec 40 1e4 1e10
  set di = $curplot
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  alter vinjp acmag = 1
  alter vinjn acmag = 1
  alter vinjn acphase = 0
  ac dec 40 1e4 1e10
  set cv = $curplot
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter iinjp acmag = 1
  alter iinjn acmag = 1
  alter iinjn acphase = 0
  ac dec 40 1e4 1e10
  set ci = $curplot

  setplot $dv
  let td = returnratio(({$dv}.v(bp) - {$dv}.v(bn))/2, ({$dv}.i(vinjp) - {$dv}.i(vinjn))/2, ({$di}.v(bp) - {$di}.v(bn))/2)
  let tc = returnratio(({$cv}.v(bp) + {$cv}.v(bn))/2, ({$cv}.i(vinjp) + {$cv}.i(vinjn))/2, ({$ci}.v(bp) + {$ci}.v(bn))/2)
  let tddb = db(td)
  let tdph = 180/pi*cph(td)
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)
  let dm_ugf_hz = 0
  let dm_phase = 1000
  let cm_ugf_hz = 0
  let cm_phase = 1000
  meas ac dc_gain_db find tddb at=1e4
  meas ac dm_ugf_hz when tddb=0 fall=1
  meas ac dm_phase find tdph at=dm_ugf_hz
  meas ac cm_ugf_hz when tcdb=0 fall=1
  meas ac cm_phase find tcph at=cm_ugf_hz
  if (dm_ugf_hz = 0) | (cm_ugf_hz = 0)
    echo "no crossover at level $level: no figure"
    quit 1
  end
  let level_pm = 180 + dm_phase
  let level_cm_pm = 180 + cm_phase
  let level_ugf = dm_ugf_hz/1e6
  echo "level $level: pm $&level_pm deg, cm pm $&level_cm_pm deg, ugf $&level_ugf MHz, dc gain $&dc_gain_db dB"
  set pm_{$level} = "$&level_pm"
  set cm_pm_{$level} = "$&level_cm_pm"

  * mid-scale figures and both return ratios for the datasheet plot
  if $level = 2
    let cm_ugf_mhz = cm_ugf_hz/1e6
    set ugf_mhz = "$&level_ugf"
    set cm_ugf_mhz = "$&cm_ugf_mhz"
    set dc_gain_db = "$&dc_gain_db"
    set wr_singlescale
    set wr_vecnames
    wrdata loop_gain.txt tddb tdph tcdb tcph
  end
end

* begin measure worst
* the held levels must have reached the copy, and the rows take the worst level
let spread = $vop_3 - $vop_1
if spread < 0.4
  echo "p output node spans $&spread V over the levels: no figure"
  quit 1
end
define lower(first, second) 0.5*(first + second - abs(first - second))
let pm_deg = lower(lower($pm_1, $pm_2), $pm_3)
let cm_pm_deg = lower(lower($cm_pm_1, $cm_pm_2), $cm_pm_3)
echo "ugf_mhz = $ugf_mhz"
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "dc_gain_db = $dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
* end measure worst
.endc
.end
