arasha_bias start-up after enable and after a supply ramp

.option num_threads=1

* gear integration, because trapezoidal ringing shows as a few percent on the load currents
.option method=gear

* stand-ins for the opamp, cmfb and buffer cells, same device sizes
.subckt slice en vdda vddd
Xdut en vbp vcasp vcasn vbuf vcmi vcmo vdda 0 arasha_bias
Xstop_p topp vddd vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xstop_n topn vddd vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xcs_p topp xp sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
Xcs_n topn xn sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
Vtail vdda vdda_op 0
Xop topp topn outp outn vddd vcmfb vbp vcasp vcasn vdda_op 0 arasha_opamp
Xcm outp outn vcmo vcmfb vbp vdda 0 arasha_cmfb
Xco_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
Xco_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
Vin in_source 0 0.3
Rin_p in_source inp 50
Rin_n in_source inn 50
Vsource vdda vdda_b1 0
Xb1 inp xp vbuf vdda_b1 0 arasha_buffer
Xb2 inn xn vbuf vdda 0 arasha_buffer
.ends

* enable step at 0.5 us with the supply up. The DC values serve the operating point.
Vdd_en vdda_en 0 {vdd}
Ven en_source 0 DC {vdd} PULSE(0 {vdd} 0.5u 200p 200p 1 2)
Ren en_source en_en 1k
Xen en_en vdda_en vdda_en slice

* supply ramp from zero over 10 us with en high
Vdd_ramp vdda_ramp 0 DC {vdd} PWL(0 0 10u {vdd})
Ren_ramp vdda_ramp en_ramp 1k
Xramp en_ramp vdda_ramp vdda_ramp slice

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
let iref_en = v(xen.xdut.rs) / rref
let iref_ramp = v(xramp.xdut.rs) / rref
if (iref_en lt 0.5 * idesign) or (iref_en gt 1.5 * idesign) or (iref_ramp lt 0.5 * idesign) or (iref_ramp gt 1.5 * idesign)
  echo "error: operating point not biased, reference at $&iref_en A, design $&idesign A"
  quit 1
end
set opplot = $curplot
let op_iref = iref_en
let op_vbp = v(xen.vbp)
let op_vbuf = v(xen.vbuf)
let op_vcasp = v(xen.vcasp)
let op_vcasn = v(xen.vcasn)
let op_vcmi = v(xen.vcmi)
let op_vcmo = v(xen.vcmo)
let op_itail = i(v.xen.vtail)
let op_ibuf = i(v.xen.vsource)

save v(vdda_en) v(vdda_ramp) v(en_en)
+ v(xen.xdut.rs) v(xen.vbp) v(xen.vbuf) v(xen.vcasp) v(xen.vcasn) v(xen.vcmi) v(xen.vcmo)
+ i(v.xen.vtail) i(v.xen.vsource)
+ v(xramp.xdut.rs) v(xramp.vbp) v(xramp.vbuf) v(xramp.vcasp) v(xramp.vcasn) v(xramp.vcmi) v(xramp.vcmo)
+ i(v.xramp.vtail) i(v.xramp.vsource)
tran 10n 20u 0 10n

* the run must start disabled and unpowered
if (v(xen.vbp)[0] lt 0.95 * v(vdda_en)[0]) or (v(en_en)[0] gt 0.05 * v(vdda_en)[0]) or (v(vdda_ramp)[0] gt 0.01)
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

foreach copy en ramp
  let trace = v(x{$copy}.xdut.rs) / {$opplot}.rref
  let worst1 = vecmax(relerr(trace[t_{$copy}1,t_{$copy}10], {$opplot}.op_iref))
  let worst10 = relerr(trace[t_{$copy}10], {$opplot}.op_iref)
  let last = vecmax(index * (relerr(trace, {$opplot}.op_iref) gt 5))
  foreach node vbp vbuf vcasp vcasn vcmi vcmo
    let trace = v(x{$copy}.{$node})
    let worst1 = larger(worst1, vecmax(relerr(trace[t_{$copy}1,t_{$copy}10], {$opplot}.op_{$node})))
    let worst10 = larger(worst10, relerr(trace[t_{$copy}10], {$opplot}.op_{$node}))
    let last = larger(last, vecmax(index * (relerr(trace, {$opplot}.op_{$node}) gt 5)))
  end
  let trace = i(v.x{$copy}.vtail)
  let worst1 = larger(worst1, vecmax(relerr(trace[t_{$copy}1,t_{$copy}10], {$opplot}.op_itail)))
  let worst10 = larger(worst10, relerr(trace[t_{$copy}10], {$opplot}.op_itail))
  let last = larger(last, vecmax(index * (relerr(trace, {$opplot}.op_itail) gt 5)))
  let trace = i(v.x{$copy}.vsource)
  let worst1 = larger(worst1, vecmax(relerr(trace[t_{$copy}1,t_{$copy}10], {$opplot}.op_ibuf)))
  let worst10 = larger(worst10, relerr(trace[t_{$copy}10], {$opplot}.op_ibuf))
  let last = larger(last, vecmax(index * (relerr(trace, {$opplot}.op_ibuf) gt 5)))
  set error_{$copy} = $&worst1
  set final_{$copy} = $&worst10
  let settle = larger(last + 1 - t_{$copy}0, 0) * 10
  set settle_{$copy} = $&settle
end

echo "enable_error_pct = $error_en"
echo "ramp_error_pct = $error_ramp"
echo "enable_final_error_pct = $final_en"
echo "ramp_final_error_pct = $final_ramp"
echo "enable_settle_ns = $settle_en"
echo "ramp_settle_ns = $settle_ramp"
.endc

.end
