tone measures: phases, opamp outputs, hold nodes and held samples with known gaps and drift
.option num_threads=1
* first ph3 rise, 150 ns ahead of the record, whose periods are 25 ns
.param tp0=5.05n
* opamp outputs against vcmo inside two gaps, and the lowest hold node inside two gaps
.param dev_p=0.05 gap_p=12 dev_n=0.05 gap_n=50 low_vop=0.5 gap_vop=5 low_topn=0.3 gap_topn=40
* step of a held sample in mid-hold, channel 1 in its hold 10 and channel 2 in its hold 20
.param step1=0 step2=0
* a ph2 fall held off, a late ph1 rise and a channel gate that stays on, each in one period
* (the defaults lie beyond the run)
.param stuck_ph2=1000 late_ph1=1000 stuck_gate=1000 bias=1.0
* ph1 at the operating point, and a loop with no dc solution when nodc is 1
.param ph1_start=0 nodc=0

vdda vdda 0 1.8
rdda vdda 0 1k
vddd vddd 0 1.8
rddd vddd 0 1.8k

.subckt core vss params: bias=1.0
vbp vbp vss {bias}
vvcmo vcmo vss 0.6
.ends
.subckt switches vss params: tp0=5n stuck=1000
vgch1_p gch1_p g1 pulse(0 1.8 {tp0-50p} 100p 100p 21.6n 50n)
vstuck g1 vss pwl(0 0 {tp0+150n+50n*stuck+21n} 0 {tp0+150n+50n*stuck+21.1n} 1.8
+ {tp0+150n+50n*stuck+30n} 1.8 {tp0+150n+50n*stuck+30.1n} 0)
vgch2_p gch2_p vss pulse(0 1.8 {tp0+25n-50p} 100p 100p 21.6n 50n)
.ends

* a bump of VALUE for 1 ns, 23 ns into record period INDEX, the middle of its gap
.subckt gapbump plus minus params: tp0=5n index=0 value=0
v1 plus minus pwl(0 0 {tp0+150n+25n*index+22.5n} 0 {tp0+150n+25n*index+22.6n} {value}
+ {tp0+150n+25n*index+23.5n} {value} {tp0+150n+25n*index+23.6n} 0)
.ends

.subckt frontend vss params: tp0=5n stuck_gate=1000
xswitches vss switches tp0={tp0} stuck={stuck_gate}

* hold nodes, xp dipping below vssa while the buffers drive it, outside the gaps
xvop vop v1 gapbump tp0={tp0} index={gap_vop} value={low_vop-0.5}
vvop v1 vss 0.5
vvon von vss 0.5
vxp xp vss pulse(0.4 -0.2 {tp0+1n} 100p 100p 7n 25n)
vxn xn vss 0.4
.ends

.subckt sha vss params: tp0=5n bias=1.0 stuck_gate=1000
xcore vss core bias={bias}
xfrontend vss frontend tp0={tp0} stuck_gate={stuck_gate}

* opamp outputs 50 mV off vcmo in every gap and 300 mV off outside the gaps
voutp outp p1 pulse(0.65 0.9 {tp0+0.3n} 100p 100p 21n 25n)
xbump_p p1 vss gapbump tp0={tp0} index={gap_p} value={dev_p-0.05}
voutn outn n1 pulse(0.55 0.3 {tp0+0.3n} 100p 100p 21n 25n)
xbump_n n1 vss gapbump tp0={tp0} index={gap_n} value={0.05-dev_n}

* top plates
vtopp topp vss 0.3
xtopn topn t1 gapbump tp0={tp0} index={gap_topn} value={low_topn-0.3}
vtopn t1 vss 0.3
.ends
xdut 0 sha tp0={tp0} bias={bias} stuck_gate={stuck_gate}

* phases of the co-simulated generator: ph1 rises at the start of each period, ph2 falls
* 21.8 ns into it, ph3 and ph4 alternate
vph1 ph1 lateph1 pulse({ph1_start} 1.8 {tp0-50p} 100p 100p 9.2n 25n)
vlate lateph1 0 pwl(0 0 {tp0+150n+25n*late_ph1+24.5n} 0 {tp0+150n+25n*late_ph1+24.6n} -1.8
+ {tp0+150n+25n*late_ph1+30.5n} -1.8 {tp0+150n+25n*late_ph1+30.6n} 0)
vph2 ph2 stuckph2 pulse(0 1.8 {tp0+12.45n} 100p 100p 9.2n 25n)
vstuck stuckph2 0 pwl(0 0 {tp0+150n+25n*stuck_ph2+21n} 0 {tp0+150n+25n*stuck_ph2+21.1n} 1.8
+ {tp0+150n+25n*stuck_ph2+26n} 1.8 {tp0+150n+25n*stuck_ph2+26.1n} 0)
vph3 ph3 0 pulse(0 1.8 {tp0-50p} 100p 100p 21.8n 50n)
vph4 ph4 0 pulse(0 1.8 {tp0+24.95n} 100p 100p 21.8n 50n)

* no dc solution: the source pulls its own node low while the node is high and high while it is low
bnodc nodc_drive 0 v = {nodc}*(v(nodc_node) < 0.9 ? 1.8 : 0)
rnodc nodc_drive nodc_node 1k
cnodc nodc_node 0 1p

* held samples, with a new level 5 ns into each turn of the channel, a 1 mV tail between its
* gate falling and the 2 ns mark, and one step in mid-hold
.subckt channel plus minus params: turn=5n hold=10 step=0
vcm minus 0 0.6
vtrack plus a pulse(-0.4 0.4 {turn+5n} 100p 100p 49.9n 100n)
vtail a b pulse(0 1m {turn+22.45n} 100p 100p 32.4n 50n)
vstep b minus pwl(0 0 {turn+150n+50n*hold+35n} 0 {turn+150n+50n*hold+35.1n} {step}
+ {turn+150n+50n*hold+37n} {step} {turn+150n+50n*hold+37.1n} 0)
.ends
xchannel1 out1p out1n channel turn={tp0} hold=10 step={step1}
xchannel2 out2p out2n channel turn={tp0+25n} hold=20 step={step2}

.control
MEASURES
.endc
.end
