v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -60 -60 -60 60 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 27.5 67.5 32.5 72.5 {name=tail dir=inout}
B 5 27.5 -72.5 32.5 -67.5 {name=vcp dir=in}
B 5 -32.5 67.5 -27.5 72.5 {name=vcn dir=in}
B 5 -62.5 67.5 -57.5 72.5 {name=en dir=in}
B 5 57.5 67.5 62.5 72.5 {name=en_b dir=in}
L 4 0 -70 0 -30 {}
L 4 0 30 0 70 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 30 15 30 70 {}
L 4 30 -70 30 -15 {}
L 4 -30 45 -30 70 {}
T {vcp} 35 -65 0 0 0.15 0.15 {}
T {vcn} -25 55 0 0 0.15 0.15 {}
T {en} -55 55 0 0 0.15 0.15 {}
T {en_b} 40 55 0 0 0.15 0.15 {}
L 4 -60 60 -60 70 {}
L 4 60 0 60 70 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 20 -50 0 0 0.2 0.2 {}
T {+} -55 -40 0 0 0.2 0.2 {}
T {-} -55 20 0 0 0.2 0.2 {}
