arasha_core start-up after enable and after a supply ramp, with its loads as kit devices

.option num_threads=1

* gear integration, because trapezoidal ringing shows as a few percent on the load currents
.option method=gear

* each copy is the core with the devices it drives: S_top and Cs on vcmi, Co on
* the outputs, and the current sources of both input buffers on vbuf

* enable step at 0.5 us with the supply up. The DC values serve the operating point.
Vdd_en vdda_en 0 {vdd}
Ven en_source 0 DC {vdd} PULSE(0 {vdd} 0.5u 200p 200p 1 2)
Ren en_source en_en 1k
Req_en vdda_en eq_en 1k
Vcore_en vdda_en vdda_core_en 0
Xcore_en topn_en topp_en outp_en outn_en outp_en outn_en eq_en en_en vcmi_en vbuf_en vdda_core_en 0 arasha_core
Xstop_p_en topp_en eq_en vcmi_en 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xstop_n_en topn_en eq_en vcmi_en 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xcs_p_en topp_en 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
Xcs_n_en topn_en 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
Xco_p_en outp_en 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
Xco_n_en outn_en 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
Vbuf_en bufp_en 0 0
Xbuf_p_en bufp_en vbuf_en vdda_en vdda_en sky130_fd_pr__pfet_01v8 L=1 W=720 nf=60 ad=104.4 as=107.88 pd=737.4 ps=761.98
Xbuf_n_en 0 vbuf_en vdda_en vdda_en sky130_fd_pr__pfet_01v8 L=1 W=720 nf=60 ad=104.4 as=107.88 pd=737.4 ps=761.98

* supply ramp from zero over 10 us with en high
Vdd_ramp vdda_ramp 0 DC {vdd} PWL(0 0 10u {vdd})
Ren_ramp vdda_ramp en_ramp 1k
Req_ramp vdda_ramp eq_ramp 1k
Vcore_ramp vdda_ramp vdda_core_ramp 0
Xcore_ramp topn_ramp topp_ramp outp_ramp outn_ramp outp_ramp outn_ramp eq_ramp en_ramp vcmi_ramp vbuf_ramp vdda_core_ramp 0 arasha_core
Xstop_p_ramp topp_ramp eq_ramp vcmi_ramp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xstop_n_ramp topn_ramp eq_ramp vcmi_ramp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xcs_p_ramp topp_ramp 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
Xcs_n_ramp topn_ramp 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
Xco_p_ramp outp_ramp 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
Xco_n_ramp outn_ramp 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
Vbuf_ramp bufp_ramp 0 0
Xbuf_p_ramp bufp_ramp vbuf_ramp vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8 L=1 W=720 nf=60 ad=104.4 as=107.88 pd=737.4 ps=761.98
Xbuf_n_ramp 0 vbuf_ramp vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8 L=1 W=720 nf=60 ad=104.4 as=107.88 pd=737.4 ps=761.98

* copy of the reference resistor, for its value at the corner
Vr rcopy 0 1
Xrcopy 0 rcopy 0 sky130_fd_pr__res_high_po W=0.35 L=2.9 mult=1 m=1

.control
set num_threads=1
define relerr(x, y) 100 * abs(x - y) / abs(y)
define larger(x, y) (x + y + abs(x - y)) / 2

* biased operating point, both copies powered and enabled
op
let rref = -1 / i(vr)
let idesign = 25u * (3.85k / rref)^2
let iref_en = v(xcore_en.xbias.rs) / rref
let iref_ramp = v(xcore_ramp.xbias.rs) / rref
if (iref_en lt 0.5 * idesign) or (iref_en gt 1.5 * idesign) or (iref_ramp lt 0.5 * idesign) or (iref_ramp gt 1.5 * idesign)
  echo "error: operating point not biased, reference at $&iref_en A, design $&idesign A"
  quit 1
end
set opplot = $curplot
let op_iref = iref_en
let op_vbp = v(xcore_en.vbp)
let op_vbuf = v(vbuf_en)
let op_vcasp = v(xcore_en.vcasp)
let op_vcasn = v(xcore_en.vcasn)
let op_vcmi = v(vcmi_en)
let op_vcmo = v(xcore_en.vcmo)
let op_i_vcore = i(vcore_en)
let op_i_vbuf = i(vbuf_en)

save v(vdda_en) v(vdda_ramp) v(en_en)
+ v(xcore_en.xbias.rs) v(xcore_en.vbp) v(vbuf_en) v(xcore_en.vcasp) v(xcore_en.vcasn) v(vcmi_en) v(xcore_en.vcmo)
+ i(vcore_en) i(vbuf_en)
+ v(xcore_ramp.xbias.rs) v(xcore_ramp.vbp) v(vbuf_ramp) v(xcore_ramp.vcasp) v(xcore_ramp.vcasn) v(vcmi_ramp) v(xcore_ramp.vcmo)
+ i(vcore_ramp) i(vbuf_ramp)
tran 10n 20u 0 10n

* the run must start disabled and unpowered
if (v(xcore_en.vbp)[0] lt 0.95 * v(vdda_en)[0]) or (v(en_en)[0] gt 0.05 * v(vdda_en)[0]) or (v(vdda_ramp)[0] gt 0.01)
  echo "error: transient did not start from the powered-down state"
  quit 1
end

* uniform 10 ns grid, so a time is an index. Each error is the worst from 1 us to
* 10 us after its event, against the operating point, so a late start fails too
linearize
let t_en0 = 50
let t_en1 = 150
let t_en10 = 1050
let t_ramp0 = 1000
let t_ramp1 = 1100
let t_ramp10 = 2000
let index = vector(length(time))
let rs_en = v(xcore_en.xbias.rs)
let rs_ramp = v(xcore_ramp.xbias.rs)

* a trace that cannot be read keeps the last trace's values, so every trace must be in the run.
* The reference traces are checked through rs_en and rs_ramp, because signoff renames an inner
* net of the drawn core (xbias.rs) only where its name is written out in full
let traces = 0
foreach copy en ramp
  set name = rs_{$copy}
  if length($name) = length(index)
    let traces = traces + 1
  end
  foreach node vbp vcasp vcasn vcmo
    set name = xcore_{$copy}.{$node}
    if length(v($name)) = length(index)
      let traces = traces + 1
    end
  end
  foreach node vbuf vcmi
    set name = {$node}_{$copy}
    if length(v($name)) = length(index)
      let traces = traces + 1
    end
  end
  foreach source vcore vbuf
    set name = {$source}_{$copy}
    if length(i($name)) = length(index)
      let traces = traces + 1
    end
  end
end

foreach copy en ramp
  let trace = rs_{$copy} / {$opplot}.rref
  let worst1 = vecmax(relerr(trace[t_{$copy}1,t_{$copy}10], {$opplot}.op_iref))
  let worst10 = relerr(trace[t_{$copy}10], {$opplot}.op_iref)
  let last = vecmax(index * (relerr(trace, {$opplot}.op_iref) gt 5))
  foreach node vbp vcasp vcasn vcmo
    let trace = v(xcore_{$copy}.{$node})
    let reference = {$opplot}.op_{$node}
    let worst1 = larger(worst1, vecmax(relerr(trace[t_{$copy}1,t_{$copy}10], reference)))
    let worst10 = larger(worst10, relerr(trace[t_{$copy}10], reference))
    let last = larger(last, vecmax(index * (relerr(trace, reference) gt 5)))
  end
  foreach node vbuf vcmi
    let trace = v({$node}_{$copy})
    let reference = {$opplot}.op_{$node}
    let worst1 = larger(worst1, vecmax(relerr(trace[t_{$copy}1,t_{$copy}10], reference)))
    let worst10 = larger(worst10, relerr(trace[t_{$copy}10], reference))
    let last = larger(last, vecmax(index * (relerr(trace, reference) gt 5)))
  end
  foreach source vcore vbuf
    let trace = i({$source}_{$copy})
    let reference = {$opplot}.op_i_{$source}
    let worst1 = larger(worst1, vecmax(relerr(trace[t_{$copy}1,t_{$copy}10], reference)))
    let worst10 = larger(worst10, relerr(trace[t_{$copy}10], reference))
    let last = larger(last, vecmax(index * (relerr(trace, reference) gt 5)))
  end
  set error_{$copy} = $&worst1
  set final_{$copy} = $&worst10
  let settle = larger(last + 1 - t_{$copy}0, 0) * 10
  set settle_{$copy} = $&settle
end

if traces = 18
  echo "enable_error_pct = $error_en"
  echo "ramp_error_pct = $error_ramp"
  echo "enable_final_error_pct = $final_en"
  echo "ramp_final_error_pct = $final_ramp"
  echo "enable_settle_ns = $settle_en"
  echo "ramp_settle_ns = $settle_ramp"
else
  echo "found $&traces of 18 traces: no figure"
end
.endc

.end
