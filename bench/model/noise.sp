arasha model noise: output noise of the SHA in hold and of its buffers
* KLU breaks .noise, so the deck keeps the sparse solver. the operating points
* of the noise runs fail to converge without a path from every node to ground,
* so rshunt adds 1e11 ohm, whose corner lies below the noise sweep
.option num_threads=1 sparse rshunt=1e11
.include bench/hold.spice
.include bench/hold_levels.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* closed loop for noise at mid-scale, with channel 1 holding on its load
xq aqp aqn bqp bqn vdda vssa vddd vssd holdloop level=2
vqp bqp aqp dc 0 ac 1
vqn bqn aqn 0

.control
op
let vsup = v(vdda)
let vbp0 = v(xq.xcore.vbp)
let vcm0 = (v(aqp) + v(aqn))/2
if (vbp0 > 0.2) & (vbp0 < vsup - 0.5) & (vcm0 > 0.3) & (vcm0 < 1.0)
  echo "operating point: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
else
  echo "not biased: vbp $&vbp0 V, opamp output common mode $&vcm0 V"
  quit 1
end

* output noise held on the channel load, and the buffers' noise
noise v(xq.xenv.xsha.out1p, xq.xenv.xsha.out1n) vqp dec 20 1e3 1e11
let hold_noise_v = noise2.onoise_total
echo "hold_noise_v = $&hold_noise_v"

noise v(xq.xenv.xsha.xfrontend.bufp, xq.xenv.xsha.xfrontend.bufn) vqp lin 1 10e6 10e6
let buffer_noise_density = noise3.onoise_spectrum
echo "buffer_noise_density = $&buffer_noise_density"
.endc
.end
