v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vdd dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=vss dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=inp dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=out dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=tail dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=en dir=in}
L 4 -150 -20 -130 -20 {}
T {vdd} -125 -26 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {vss} -125 -6 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
T {inp} -125 14 0 0 0.2 0.2 {}
L 4 150 -20 130 -20 {}
T {out} 125 -26 0 1 0.2 0.2 {}
L 4 150 0 130 0 {}
T {tail} 125 -6 0 1 0.2 0.2 {}
L 4 150 20 130 20 {}
T {en} 125 14 0 1 0.2 0.2 {}
B 4 -130 -40 130 40 {}
T {@symname} -130 -80 0 0 0.2 0.2 {}
T {@name} -130 -60 0 0 0.2 0.2 {}
