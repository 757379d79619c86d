loop worst level: margins and held output nodes of three levels
.option num_threads=1
.param vop1=0.58 vop2=0.86 vop3=1.12 pm1=83 pm2=84 pm3=85 cm1=72 cm2=73 cm3=74
.csparam vop1={vop1} vop2={vop2} vop3={vop3} pm1={pm1} pm2={pm2} pm3={pm3} cm1={cm1} cm2={cm2} cm3={cm3}
r1 a 0 1k
v1 a 0 1

.control
op
set vop_1 = "$&vop1"
set vop_2 = "$&vop2"
set vop_3 = "$&vop3"
set pm_1 = "$&pm1"
set pm_2 = "$&pm2"
set pm_3 = "$&pm3"
set cm_pm_1 = "$&cm1"
set cm_pm_2 = "$&cm2"
set cm_pm_3 = "$&cm3"
set ugf_mhz = 140
set cm_ugf_mhz = 139
set dc_gain_db = 42
MEASURES
.endc
.end
