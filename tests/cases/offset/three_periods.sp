offset measures: three periods per channel with known held values
.option num_threads=1
.param turn=5.05n idle=0.05 bias=1.0
.param first1=1.0m second1=2.0m third1=6.0m first2=0.5m second2=1.0m third2=1.5m
* the level of ph4 at the operating point, and a loop with no dc solution when nodc is 1
.param ph4_start=0 nodc=0

vdda vdda 0 1.8
rdda vdda 0 1k

.subckt sha vss params: bias=1.0
xcore vss core bias={bias}
voutp outp vss 0.65
voutn outn vss 0.55
.ends
.subckt core vss params: bias=1.0
vbp vbp vss {bias}
.ends
xdut 0 sha bias={bias}

* phases of the co-simulated generator: ph3 rises through 0.9 V at turn and every 50 ns after
vph1 ph1 0 0
vph2 ph2 0 0
vph3 ph3 0 pulse(0 1.8 {turn-50p} 100p 100p 20n 50n)
vph4 ph4 0 pwl(0 {ph4_start} 1n {ph4_start} 1.1n 0)

* no dc solution: the source pulls its own node low while the node is high and high while it is low
bnodc nodc_drive 0 v = {nodc}*(v(nodc_node) < 0.9 ? 1.8 : 0)
rnodc nodc_drive nodc_node 1k
cnodc nodc_node 0 1p

* one window of 4 ns around each reading, idle elsewhere
.subckt window plus minus params: t=0 step=0
v1 plus minus pwl(0 0 {t-2n} 0 {t-1.9n} {step} {t+2n} {step} {t+2.1n} 0)
.ends

vout1n out1n 0 0.6
vidle1 i1a out1n {idle}
xw11 i1b i1a window t={turn+32.8125n} step={first1-idle}
xw12 i1c i1b window t={turn+82.8125n} step={second1-idle}
xw13 out1p i1c window t={turn+132.8125n} step={third1-idle}

vout2n out2n 0 0.6
vidle2 i2a out2n {idle}
xw21 i2b i2a window t={turn+57.8125n} step={first2-idle}
xw22 i2c i2b window t={turn+107.8125n} step={second2-idle}
xw23 out2p i2c window t={turn+157.8125n} step={third2-idle}

.control
MEASURES
.endc
.end
