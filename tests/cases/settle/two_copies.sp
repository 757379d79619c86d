settle measures: two copies with known edges and held samples
.option num_threads=1
.param tsample=112.85n tchannel=60.05n lag=84.375n held_a=0.30 held_b=0.28 idle=0.5 bias=1.0

vdda vdda 0 1.8
rdda vdda 0 600

.subckt core vss
vbp vbp vss {bias}
.ends

* ph1 falls through 0.9 V every 25 ns, the fifth time at tsample, and ph3 the third time at tchannel
.subckt copy vss params: tsample=112.85n tchannel=60.05n
xcore vss core
voutp outp vss 0.65
voutn outn vss 0.55
vph1 ph1 vss pulse(1.8 0 {tsample-100n-50p} 100p 100p 10n 25n)
vph3 ph3 vss pulse(1.8 0 {tchannel-50n-50p} 100p 100p 12n 25n)
.ends
xa 0 copy tsample={tsample} tchannel={tchannel}
xb 0 copy tsample={tsample} tchannel={tchannel+lag}

* differential held sample 6 ns to 10 ns after each copy's channel opens, idle elsewhere
.subckt held plus minus params: topen=60n value=0.3 idle=0.5
vminus minus 0 0.3
vplus plus minus pwl(0 {idle} {topen+6n} {idle} {topen+6.1n} {value} {topen+10n} {value} {topen+10.1n} {idle})
.ends
xha a1p a1n held topen={tchannel} value={held_a} idle={idle}
xhb b1p b1n held topen={tchannel+lag} value={held_b} idle={idle}

.control
MEASURES
.endc
.end
