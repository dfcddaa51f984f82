v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 120 -200 120 280 {}
L 4 120 280 -120 280 {}
L 4 -120 280 -120 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
B 5 -142.5 -162.5 -137.5 -157.5 {name=iref dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=trim0 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=trim1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=trim2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=trim3 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=route_out dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=route_tune dir=in}
B 5 137.5 -162.5 142.5 -157.5 {name=tail1 dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=tail2 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=btail dir=out}
B 5 137.5 37.5 142.5 42.5 {name=ttail dir=out}
B 5 137.5 117.5 142.5 122.5 {name=itune dir=out}
B 5 137.5 177.5 142.5 182.5 {name=vcp dir=out}
B 5 137.5 217.5 142.5 222.5 {name=vcn dir=out}
B 5 137.5 257.5 142.5 262.5 {name=bcasc dir=out}
B 5 -142.5 237.5 -137.5 242.5 {name=en dir=in}
B 5 137.5 237.5 142.5 242.5 {name=en_b dir=out}
L 4 0 -220 0 -200 {}
L 4 0 280 0 300 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 120 -160 140 -160 {}
L 4 120 -100 140 -100 {}
L 4 120 -20 140 -20 {}
L 4 120 40 140 40 {}
L 4 120 120 140 120 {}
L 4 120 180 140 180 {}
L 4 120 220 140 220 {}
L 4 120 260 140 260 {}
T {vdd} 5 -195 0 0 0.2 0.2 {}
T {vss} 5 260 0 0 0.2 0.2 {}
T {iref} -115 -167 0 0 0.2 0.2 {}
T {trim0} -115 -107 0 0 0.2 0.2 {}
T {trim1} -115 -67 0 0 0.2 0.2 {}
T {trim2} -115 -27 0 0 0.2 0.2 {}
T {trim3} -115 13 0 0 0.2 0.2 {}
T {route_out} -115 73 0 0 0.2 0.2 {}
T {route_tune} -115 113 0 0 0.2 0.2 {}
T {tail1} 115 -167 0 1 0.2 0.2 {}
T {tail2} 115 -107 0 1 0.2 0.2 {}
T {btail} 115 -27 0 1 0.2 0.2 {}
T {ttail} 115 33 0 1 0.2 0.2 {}
T {itune} 115 113 0 1 0.2 0.2 {}
T {vcp} 115 173 0 1 0.2 0.2 {}
T {vcn} 115 213 0 1 0.2 0.2 {}
T {bcasc} 115 253 0 1 0.2 0.2 {}
L 4 -140 240 -120 240 {}
L 4 120 240 140 240 {}
T {en} -115 233 0 0 0.2 0.2 {}
T {en_b} 115 225 0 1 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} -60 -230 0 0 0.2 0.2 {}
