settle measures: two copies with known edges and held samples
.option num_threads=1
.param tsample=112.85n tchannel=60.05n lag=84.375n held_a=0.30 held_b=0.28 idle=0.5 bias=1.0
* the level of copy b's ph2 at the operating point, and a loop with no dc solution when nodc is 1
.param phb2_start=0 nodc=0

vdda vdda 0 1.8
rdda vdda 0 600

.subckt core vss
vbp vbp vss {bias}
.ends

.subckt copy vss
xcore vss core
voutp outp vss 0.65
voutn outn vss 0.55
.ends
xa 0 copy
xb 0 copy

* phases of the co-simulated generator, low at the operating point: ph1 falls through 0.9 V
* every 25 ns, the fifth time at tsample, and ph3 the third time at tchannel, copy b's later by lag
vpha1 pha1 0 pulse(0 1.8 {tsample-110.15n} 100p 100p 10n 25n)
vpha3 pha3 0 pulse(0 1.8 {tchannel-58.15n} 100p 100p 8n 25n)
vphb1 phb1 0 pulse(0 1.8 {tsample-110.15n} 100p 100p 10n 25n)
vphb3 phb3 0 pulse(0 1.8 {tchannel+lag-58.15n} 100p 100p 8n 25n)
vpha2 pha2 0 0
vpha4 pha4 0 0
vphb2 phb2 0 pwl(0 {phb2_start} 1n {phb2_start} 1.1n 0)
vphb4 phb4 0 0

* differential held sample 6 ns to 10 ns after each copy's channel opens, idle elsewhere
.subckt held plus minus params: topen=60n value=0.3 idle=0.5
vminus minus 0 0.3
vplus plus minus pwl(0 {idle} {topen+6n} {idle} {topen+6.1n} {value} {topen+10n} {value} {topen+10.1n} {idle})
.ends
xha a1p a1n held topen={tchannel} value={held_a} idle={idle}
xhb b1p b1n held topen={tchannel+lag} value={held_b} idle={idle}

* no dc solution: the source pulls its own node low while the node is high and high while it is low
bnodc nodc_drive 0 v = {nodc}*(v(nodc_node) < 0.9 ? 1.8 : 0)
rnodc nodc_drive nodc_node 1k
cnodc nodc_node 0 1p

.control
MEASURES
.endc
.end
