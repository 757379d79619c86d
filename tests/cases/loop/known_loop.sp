known loop: a transconductor closing a loop through a resistive and capacitive network
.option num_threads=1
.subckt loop near far control sense
gdrive 0 near control 0 1m
rnear near 0 100k
cnear near 0 0.2p
rseries far sense 2k
cfar far 0 0.5p
csense sense 0 1p
rsense sense 0 50k
.ends
* voltage injection and current injection, one copy each
xv nv fv sv sv loop
vinj1 fv nv dc 0 ac 1
xi ni fi si si loop
vinj2 fi ni 0
iinj2 0 ni dc 0 ac 1
* the same loop opened ideally at the transconductor's control input
xo no no ctl so loop
vctl ctl 0 dc 0 ac 1
.control
ac dec 10 1e5 1e10
RETURNRATIO
let t = returnratio(v(fv), i(vinj1), v(fi))
let ideal = -v(so)
let ratio = t/ideal
print mag(ratio[0]) mag(ratio[20]) mag(ratio[40]) mag(ratio[50]) ph(ratio[40])
print real(t[0]) real(ideal[0])
.endc
.end
