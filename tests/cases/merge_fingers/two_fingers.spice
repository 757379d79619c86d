* two parallel fingers drawn in opposite orientations, a shorted dummy,
* a finger of another width, a capacitor, a resistor and a MIM capacitor
.subckt cell n1 n2 g vss
X0 n1 g n2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=7 pd=9 as=7 ps=9 w=2 l=0.5
X2 n2 g n1 vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0.5 ps=3 w=2 l=0.5
X3 n1 g n2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
Cw0 n1 vss 1.5e-15
X4 n1 vss vss sky130_fd_pr__res_high_po_0p35 l=2.9
X5 vss n2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends cell
