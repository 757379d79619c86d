power measures: supply currents with known averages inside and outside the window
.option num_threads=1
* first ph3 rise, 50 ns ahead of the window of eight 25 ns periods
.param tp0=5.05n bias=1.0 ph1_start=0 nodc=0
* a burst on each supply: its current, and its start against the window's start
.param burst_dda=0 start_dda=50n burst_ddd=4m start_ddd=50n

* 2 mA on vdda and 1 mA on vddd throughout
vdda vdda 0 1.8
rdda vdda 0 900
vddd vddd 0 1.8
rddd vddd 0 1.8k

* each burst lasts 50 ns, and one 10 mA burst on both supplies lies before the window
idda vdda 0 pwl(0 0 {tp0+50n+start_dda} 0 {tp0+50n+start_dda+10p} {burst_dda}
+ {tp0+50n+start_dda+50n} {burst_dda} {tp0+50n+start_dda+50.01n} 0)
iddd vddd 0 pwl(0 0 {tp0+50n+start_ddd} 0 {tp0+50n+start_ddd+10p} {burst_ddd}
+ {tp0+50n+start_ddd+50n} {burst_ddd} {tp0+50n+start_ddd+50.01n} 0)
iearly_dda vdda 0 pwl(0 0 20n 0 20.01n 10m 40n 10m 40.01n 0)
iearly_ddd vddd 0 pwl(0 0 20n 0 20.01n 10m 40n 10m 40.01n 0)

.subckt core vss params: bias=1.0
vbp vbp vss {bias}
.ends
.subckt sha vss params: bias=1.0
xcore vss core bias={bias}
voutp outp vss 0.65
voutn outn vss 0.55
.ends
.subckt top vss params: tp0=5n bias=1.0 ph1_start=0
xsha vss sha bias={bias}
vph1 ph1 vss pwl(0 {ph1_start} 1n {ph1_start} 1.1n 0)
vph2 ph2 vss 0
vph3 ph3 vss pulse(0 1.8 {tp0-50p} 100p 100p 20n 50n)
vph4 ph4 vss 0
.ends
xdut 0 top tp0={tp0} bias={bias} ph1_start={ph1_start}

* no dc solution: the source pulls its own node low while the node is high and high while it is low
bnodc nodc_drive 0 v = {nodc}*(v(nodc_node) < 0.9 ? 1.8 : 0)
rnodc nodc_drive nodc_node 1k
cnodc nodc_node 0 1p

.control
MEASURES
.endc
.end
