startup measures: enable and supply-ramp copies whose bias settles at known times
.option num_threads=1

* jump is when a trace reaches its operating point, bump an error in percent for 20 ns, 5 us after
* the trace's event, and drift an error in percent over the last 1.5 us of its window
.param en_jump=0.9u ramp_jump=10.3u en_start=1.8 rs_op=0.09625
.param rs_en_jump={en_jump} rs_en_bump=0 rs_en_drift=0
.param vcasn_en_jump={en_jump} vcasn_en_bump=0 vcasn_en_drift=0
.param vcmi_en_jump={en_jump} vcmi_en_bump=0 vcmi_en_drift=0
.param i_vbuf_en_jump={en_jump} i_vbuf_en_bump=0 i_vbuf_en_drift=0
.param rs_ramp_jump={ramp_jump} rs_ramp_bump=0 rs_ramp_drift=0
.param vcasn_ramp_jump={ramp_jump} vcasn_ramp_bump=0 vcasn_ramp_drift=0
.param vcmi_ramp_jump={ramp_jump} vcmi_ramp_bump=0 vcmi_ramp_drift=0
.param i_vbuf_ramp_jump={ramp_jump} i_vbuf_ramp_bump=0 i_vbuf_ramp_drift=0

.subckt trace out ref params: start=0 op=1 jump=1u event=0.5u bump=0 drift=0
v1 out ref dc {op} pwl(0 {start} {jump-1n} {start} {jump} {op}
+ {event+5u-1n} {op} {event+5u} {op*(1+bump/100)} {event+5.02u} {op*(1+bump/100)} {event+5.02u+1n} {op}
+ {event+8.5u-1n} {op} {event+8.5u} {op*(1+drift/100)} {event+9.5u} {op*(1+drift/100)})
.ends

.subckt load plus minus params: op=1m jump=1u event=0.5u bump=0 drift=0
i1 plus minus dc {op} pwl(0 0 {jump-1n} 0 {jump} {op}
+ {event+5u-1n} {op} {event+5u} {op*(1+bump/100)} {event+5.02u} {op*(1+bump/100)} {event+5.02u+1n} {op}
+ {event+8.5u-1n} {op} {event+8.5u} {op*(1+drift/100)} {event+9.5u} {op*(1+drift/100)})
.ends

.subckt bias vss params: start=0 jump=1u event=0.5u rs_op=0.1 rs_jump=1u rs_bump=0 rs_drift=0
xrs rs vss trace start=0 op={rs_op} jump={rs_jump} event={event} bump={rs_bump} drift={rs_drift}
.ends

.subckt core vss params: start=0 jump=1u event=0.5u rs_op=0.1 rs_jump=1u rs_bump=0 rs_drift=0
+ vcasn_jump=1u vcasn_bump=0 vcasn_drift=0
xbias vss bias start={start} event={event} rs_op={rs_op} rs_jump={rs_jump} rs_bump={rs_bump} rs_drift={rs_drift}
xvbp vbp vss trace start={start} op=1.2 jump={jump} event={event}
xvcasp vcasp vss trace start={start} op=0.9 jump={jump} event={event}
xvcasn vcasn vss trace start=0 op=0.8 jump={vcasn_jump} event={event} bump={vcasn_bump} drift={vcasn_drift}
xvcmo vcmo vss trace start=0 op=0.6 jump={jump} event={event}
.ends

* enable at 0.5 us with the supply up
vdda_en vdda_en 0 1.8
ven en_en 0 dc 1.8 pwl(0 0 0.5u 0 0.5002u 1.8)
vcore_en vdda_en vdda_core_en 0
xload_core_en vdda_core_en 0 load op=2m jump={en_jump} event=0.5u
vbuf_en vdda_en vdda_buf_en 0
xload_buf_en vdda_buf_en 0 load op=3m jump={i_vbuf_en_jump} event=0.5u
+ bump={i_vbuf_en_bump} drift={i_vbuf_en_drift}
xcore_en 0 core start={en_start} event=0.5u jump={en_jump}
+ rs_op={rs_op} rs_jump={rs_en_jump} rs_bump={rs_en_bump} rs_drift={rs_en_drift}
+ vcasn_jump={vcasn_en_jump} vcasn_bump={vcasn_en_bump} vcasn_drift={vcasn_en_drift}
xvbuf_en vbuf_en 0 trace start=1.8 op=1.1 jump={en_jump} event=0.5u
xvcmi_en vcmi_en 0 trace start=0 op=0.3 jump={vcmi_en_jump} event=0.5u
+ bump={vcmi_en_bump} drift={vcmi_en_drift}

* supply ramp over 10 us with en high
vdda_ramp vdda_ramp 0 dc 1.8 pwl(0 0 10u 1.8)
vcore_ramp vdda_ramp vdda_core_ramp 0
xload_core_ramp vdda_core_ramp 0 load op=2m jump={ramp_jump} event=10u
vbuf_ramp vdda_ramp vdda_buf_ramp 0
xload_buf_ramp vdda_buf_ramp 0 load op=3m jump={i_vbuf_ramp_jump} event=10u
+ bump={i_vbuf_ramp_bump} drift={i_vbuf_ramp_drift}
xcore_ramp 0 core start=0 event=10u jump={ramp_jump}
+ rs_op={rs_op} rs_jump={rs_ramp_jump} rs_bump={rs_ramp_bump} rs_drift={rs_ramp_drift}
+ vcasn_jump={vcasn_ramp_jump} vcasn_bump={vcasn_ramp_bump} vcasn_drift={vcasn_ramp_drift}
xvbuf_ramp vbuf_ramp 0 trace start=0 op=1.1 jump={ramp_jump} event=10u
xvcmi_ramp vcmi_ramp 0 trace start=0 op=0.3 jump={vcmi_ramp_jump} event=10u
+ bump={vcmi_ramp_bump} drift={vcmi_ramp_drift}

* reference resistor at 3.85 kohm, so the design current is 25 uA
vr rcopy 0 1
rrcopy rcopy 0 3.85k

.control
MEASURES
.endc
.end
