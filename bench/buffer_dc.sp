arasha buffer: dc sweep over the input range, source headroom and gain
.option num_threads=1
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en 0 {vdd}
* the core biases the buffers, with its inputs at vcmi and its outputs equalized
xcore vcmi vcmi cop con cop con vdda en vcmi vbuf vdda vssa arasha_core
vin in 0 0.3
xbuf in out vbuf vdda vssa arasha_buffer
* the other buffer shares vbuf
xbufn inn outn vbuf vdda vssa arasha_buffer
vinn inn 0 0.3
.control
op
let vsup = v(vdda)
let iref = -vdda#branch
if (v(vbuf) > 0.2) & (v(vbuf) < vsup - 0.5)
  echo "operating point: vbuf $&v(vbuf) V"
else
  echo "not biased: vbuf $&v(vbuf) V"
  quit 1
end
* the input range, 0.3 V plus and minus 0.275 V
dc vin 0.025 0.575 0.005
let gain = deriv(v(out))
let head = v(vdda) - v(out)
let cs_vsd_min_v = vecmin(head)
let gain_min = vecmin(gain)
echo "cs_vsd_min_v = $&cs_vsd_min_v"
echo "gain_min = $&gain_min"
.endc
.end
