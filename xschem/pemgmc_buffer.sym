v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vdd dir=inout}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vss dir=inout}
B 5 -152.5 7.5 -147.5 12.5 {name=inp dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=inn dir=in}
B 5 147.5 -32.5 152.5 -27.5 {name=out dir=out}
B 5 147.5 -12.5 152.5 -7.5 {name=tail dir=inout}
B 5 147.5 7.5 152.5 12.5 {name=casc dir=inout}
B 5 147.5 27.5 152.5 32.5 {name=en dir=in}
B 5 147.5 47.5 152.5 52.5 {name=en_b dir=in}
L 4 -150 -30 -130 -30 {}
T {vdd} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
T {vss} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
T {inp} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {inn} -125 24 0 0 0.2 0.2 {}
L 4 150 -30 130 -30 {}
T {out} 125 -36 0 1 0.2 0.2 {}
L 4 150 -10 130 -10 {}
T {tail} 125 -16 0 1 0.2 0.2 {}
L 4 150 10 130 10 {}
T {casc} 125 4 0 1 0.2 0.2 {}
L 4 130 30 150 30 {}
T {en} 125 24 0 1 0.2 0.2 {}
L 4 130 50 150 50 {}
T {en_b} 125 44 0 1 0.2 0.2 {}
B 4 -130 -50 130 60 {}
T {@symname} -130 -90 0 0 0.2 0.2 {}
T {@name} -130 -70 0 0 0.2 0.2 {}
