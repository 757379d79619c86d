.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.2x pd=4 as=2 ps=6 w=2 l=0.5
.ends
