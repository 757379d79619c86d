enable measure: samples of both channels that settle after en rises
.option num_threads=1
.param vdd=1.8 s1=0.43 s2=0.431 e0=5m e1=4m e2=2m e3=1.5m e4=0.5m e5=0.2m
.param e6=0 e7=0 e8=0 e9=0 e10=0 e11=0 e12=0 e13=0 e14=0 e15=0 e16=0 e17=0 e18=0 e19=0 e20=0 e21=0 e22=0 e23=0 e24=0 e25=0 e26=0
.param vbp_start=1.8 vbp_end=0.6 en_rise=20n

vdda vdda 0 {vdd}
ven en 0 pwl(0 0 {en_rise} 0 {en_rise + 0.1n} {vdd})
vph1 xdut.ph1 0 pulse(0 {vdd} 30n 0.1n 0.1n 9.3n 25n)
vph3 xdut.ph3 0 pulse(0 {vdd} 30n 0.1n 0.1n 21.8n 50n)
vvbp xdut.xsha.xcore.vbp 0 pwl(0 {vbp_start} 200n {vbp_end})
vout1n out1n 0 0
vout2n out2n 0 0
vout1p out1p 0 pwl(0 {s1+e0} 50n {s1+e0} 99.5n {s1+e0} 100n {s1+e2} 149.5n {s1+e2} 150n {s1+e4}
+ 199.5n {s1+e4} 200n {s1+e6} 249.5n {s1+e6} 250n {s1+e8} 299.5n {s1+e8} 300n {s1+e10}
+ 349.5n {s1+e10} 350n {s1+e12} 399.5n {s1+e12} 400n {s1+e14} 449.5n {s1+e14}
+ 450n {s1+e16} 499.5n {s1+e16} 500n {s1+e18} 549.5n {s1+e18} 550n {s1+e20}
+ 599.5n {s1+e20} 600n {s1+e22} 649.5n {s1+e22} 650n {s1+e24} 699.5n {s1+e24}
+ 700n {s1+e26})
vout2p out2p 0 pwl(0 {s2+e1} 75n {s2+e1} 124.5n {s2+e1} 125n {s2+e3} 174.5n {s2+e3} 175n {s2+e5}
+ 224.5n {s2+e5} 225n {s2+e7} 274.5n {s2+e7} 275n {s2+e9} 324.5n {s2+e9} 325n {s2+e11}
+ 374.5n {s2+e11} 375n {s2+e13} 424.5n {s2+e13} 425n {s2+e15} 474.5n {s2+e15}
+ 475n {s2+e17} 524.5n {s2+e17} 525n {s2+e19} 574.5n {s2+e19} 575n {s2+e21}
+ 624.5n {s2+e21} 625n {s2+e23} 674.5n {s2+e23} 675n {s2+e25})

.control
tran 100p 720n 0 100p
MEASURES
.endc
.end
