v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=on dir=in}
L 4 -120 -40 -100 -40 {}
T {on} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=on_b dir=in}
L 4 -120 -20 -100 -20 {}
T {on_b} -95 -24 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=gate dir=out}
L 4 100 -40 120 -40 {}
T {gate} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=track dir=inout}
L 4 100 40 120 40 {}
T {track} 95 36 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vddd dir=inout}
L 4 -120 20 -100 20 {}
T {vddd} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vssd dir=inout}
L 4 -120 40 -100 40 {}
T {vssd} -95 36 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 105 -75 0 0 0.2 0.2 {}
