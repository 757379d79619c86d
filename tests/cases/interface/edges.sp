interface measure: clock, S_top gate and ch1 edges of known delay
.option num_threads=1
.param tclk=3.125n cd=0.5n tf=0.2n ph=0.3n ap0=0.6n ap1=0.6n ap2=0.6n ap3=0.6n ap4=0.6n ap5=0.6n ap6=0.6n ap7=0.6n ap8=0.6n ap9=0.6n ap10=0.6n ap11=0.6n ap12=0.6n ap13=0.6n ap14=0.6n ap15=0.6n
.csparam tclk={tclk} ph={ph}
vclk clk 0 pulse(0 1.8 1n 100p 100p 1.4625n 3.125n)
* ph3 rises ph after the clock edge at 1.05 ns that starts period 0
vph3 xdut.ph3 0 pulse(0 1.8 {1.05n + ph - 10p} 20p 20p 21.875n 50n)
* eq falls ap_k after the clock edge that enters step 3 of period k and rises 9 ns later
veq xdut.xsha.eq 0 pwl(0 1.8
+ {1.05n + 9.375n + 25n*0 + ap0 - 10p} 1.8 {1.05n + 9.375n + 25n*0 + ap0 + 10p} 0 {1.05n + 9.375n + 25n*0 + ap0 + 9n} 0 {1.05n + 9.375n + 25n*0 + ap0 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*1 + ap1 - 10p} 1.8 {1.05n + 9.375n + 25n*1 + ap1 + 10p} 0 {1.05n + 9.375n + 25n*1 + ap1 + 9n} 0 {1.05n + 9.375n + 25n*1 + ap1 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*2 + ap2 - 10p} 1.8 {1.05n + 9.375n + 25n*2 + ap2 + 10p} 0 {1.05n + 9.375n + 25n*2 + ap2 + 9n} 0 {1.05n + 9.375n + 25n*2 + ap2 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*3 + ap3 - 10p} 1.8 {1.05n + 9.375n + 25n*3 + ap3 + 10p} 0 {1.05n + 9.375n + 25n*3 + ap3 + 9n} 0 {1.05n + 9.375n + 25n*3 + ap3 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*4 + ap4 - 10p} 1.8 {1.05n + 9.375n + 25n*4 + ap4 + 10p} 0 {1.05n + 9.375n + 25n*4 + ap4 + 9n} 0 {1.05n + 9.375n + 25n*4 + ap4 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*5 + ap5 - 10p} 1.8 {1.05n + 9.375n + 25n*5 + ap5 + 10p} 0 {1.05n + 9.375n + 25n*5 + ap5 + 9n} 0 {1.05n + 9.375n + 25n*5 + ap5 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*6 + ap6 - 10p} 1.8 {1.05n + 9.375n + 25n*6 + ap6 + 10p} 0 {1.05n + 9.375n + 25n*6 + ap6 + 9n} 0 {1.05n + 9.375n + 25n*6 + ap6 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*7 + ap7 - 10p} 1.8 {1.05n + 9.375n + 25n*7 + ap7 + 10p} 0 {1.05n + 9.375n + 25n*7 + ap7 + 9n} 0 {1.05n + 9.375n + 25n*7 + ap7 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*8 + ap8 - 10p} 1.8 {1.05n + 9.375n + 25n*8 + ap8 + 10p} 0 {1.05n + 9.375n + 25n*8 + ap8 + 9n} 0 {1.05n + 9.375n + 25n*8 + ap8 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*9 + ap9 - 10p} 1.8 {1.05n + 9.375n + 25n*9 + ap9 + 10p} 0 {1.05n + 9.375n + 25n*9 + ap9 + 9n} 0 {1.05n + 9.375n + 25n*9 + ap9 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*10 + ap10 - 10p} 1.8 {1.05n + 9.375n + 25n*10 + ap10 + 10p} 0 {1.05n + 9.375n + 25n*10 + ap10 + 9n} 0 {1.05n + 9.375n + 25n*10 + ap10 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*11 + ap11 - 10p} 1.8 {1.05n + 9.375n + 25n*11 + ap11 + 10p} 0 {1.05n + 9.375n + 25n*11 + ap11 + 9n} 0 {1.05n + 9.375n + 25n*11 + ap11 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*12 + ap12 - 10p} 1.8 {1.05n + 9.375n + 25n*12 + ap12 + 10p} 0 {1.05n + 9.375n + 25n*12 + ap12 + 9n} 0 {1.05n + 9.375n + 25n*12 + ap12 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*13 + ap13 - 10p} 1.8 {1.05n + 9.375n + 25n*13 + ap13 + 10p} 0 {1.05n + 9.375n + 25n*13 + ap13 + 9n} 0 {1.05n + 9.375n + 25n*13 + ap13 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*14 + ap14 - 10p} 1.8 {1.05n + 9.375n + 25n*14 + ap14 + 10p} 0 {1.05n + 9.375n + 25n*14 + ap14 + 9n} 0 {1.05n + 9.375n + 25n*14 + ap14 + 9.02n} 1.8
+ {1.05n + 9.375n + 25n*15 + ap15 - 10p} 1.8 {1.05n + 9.375n + 25n*15 + ap15 + 10p} 0 {1.05n + 9.375n + 25n*15 + ap15 + 9n} 0 {1.05n + 9.375n + 25n*15 + ap15 + 9.02n} 1.8)
* ch1 falls cd after the clock edge that enters step 7 of channel 1, linearly over tf, and rises 28 ns later
vch1 ch1 0 pulse(1.8 0 {1.05n + 21.875n + cd - tf/2} {tf} {tf} 28n 50n)

.control
tran 10p 400n 0 10p
let vsup = 1.8
let half = 0.9
let tp0 = 1.05n + ph
let periods = 16
MEASURES
.endc
.end
