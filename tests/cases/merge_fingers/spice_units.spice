* areas written with SPICE suffixes
.subckt cell a b g vdd
X0 a g b vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5k pd=2m as=250m ps=3000u w=8 l=0.35
X1 b g a vdd sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=3 as=1500 ps=2 w=8 l=0.35
.ends
