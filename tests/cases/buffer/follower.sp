buffer measures: a follower whose output is a known quadratic of its input
.option num_threads=1
.param bias=0.9 gain=0.95 bend=0 top=1.2

* out = top + gain*(in - 0.3) + bend*(in - 0.3)^2
vdda vdda 0 1.8
vbuf vbuf 0 {bias}
vin in 0 0.3
bout out 0 v = {top} + {gain}*(v(in) - 0.3) + {bend}*(v(in) - 0.3)^2
rout out 0 1k

.control
MEASURES
.endc
.end
